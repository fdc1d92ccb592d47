#!/usr/bin/env python3
"""One ngspice deck on the sign-off tool's netlist, with the drawn cells' parallel fingers merged; prints the deck's figures."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the deck, from the project's root, such as benches/search.sp")
    parser.add_argument("--per-finger", action="store_true",
                        help="simulate the extracted netlist as written, every finger a device of its own")
    arguments = parser.parse_args()
    try:
        header = channel.environment("SIGNOFF_HEADER")
        netlist = channel.environment("SIGNOFF_NETLIST")
        run = Path(channel.environment("SIGNOFF_DIR"))
        cells = channel.own_cells(netlist)
        if not arguments.per_finger:
            netlist = channel.merged_netlist(netlist, run)
        values = channel.simulate(arguments.deck, run / Path(arguments.deck).stem, header, netlist, cells)
    except channel.BenchError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    if not values:
        print(f"deck: {arguments.deck} printed no figure", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
