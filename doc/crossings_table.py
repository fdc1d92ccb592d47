#!/usr/bin/env python3
"""Table of the crossings run, from the logs that `make crossings` leaves in build/crossings."""

import re
import sys
from pathlib import Path

CROSSINGS = ["tt", "tt:vdd=1.08", "slow", "slow:temp=85", "fast", "fast:vdd=1.08", "fast:temp=-20",
             "ss_bcs", "ff_wcs"]
WHERE = {
    "tt": "typical, 1.2 V, 27 C",
    "tt:vdd=1.08": "typical, 1.08 V, 27 C",
    "slow": "ss, wcs passives, 1.08 V, -20 C",
    "slow:temp=85": "ss, wcs passives, 1.08 V, 85 C",
    "fast": "ff, bcs passives, 1.32 V, 85 C",
    "fast:vdd=1.08": "ff, bcs passives, 1.08 V, 85 C",
    "fast:temp=-20": "ff, bcs passives, 1.32 V, -20 C",
    "ss_bcs": "ss, bcs passives, 1.08 V, -20 C",
    "ff_wcs": "ff, wcs passives, 1.32 V, 85 C",
}
COLUMNS = [
    ("tia", "bandwidth_mhz", "TIA MHz", "{:.3f}"),
    ("tia", "phase_margin_deg", "TIA PM deg", "{:.1f}"),
    ("buffer", "phase_margin_deg", "follower PM deg, 10 pF on each output", "{:.1f}"),
    ("buffer", "loop_gain_db", "follower loop dB, 10 pF on each output", "{:.1f}"),
    ("comparator", "offset_mv", "comparator offset mV", "{:.2f}"),
    ("comparator", "decision_ns", "decision ns", "{:.2f}"),
    ("noise", "input_noise_pa_rthz", "noise pA/rtHz", "{:.3f}"),
    ("search", "final_code", "code at 5 uA", "{:.0f}"),
    ("search", "residual_ua", "residual uA", "{:.3f}"),
    ("search", "cmp_ripple_mv", "ripple mV", "{:.2f}"),
    ("channel", "phase_err_deg", "phase error deg", "{:.4f}"),
    ("channel", "power_uw", "power uW", "{:.1f}"),
]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")


def figures(folder, bench, crossing):
    """Name-to-values of every run line the bench's log printed, in order."""
    path = folder / f"{bench}_{crossing}.log"
    if not path.exists():
        raise SystemExit(f"crossings: no log {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith(bench + " "):
            continue
        for name, low, high in FIGURE.findall(line):
            found.setdefault(name, []).append(float(low))
            if high:
                found[name].append(float(high))
    return found


def main(folder):
    folder = Path(folder)
    heads = ["crossing"] + [head for _, _, head, _ in COLUMNS]
    print("| " + " | ".join(heads) + " |")
    print("|" + "---|" * len(heads))
    missing = 0
    for crossing in CROSSINGS:
        cells = [WHERE[crossing]]
        for bench, name, _, style in COLUMNS:
            values = figures(folder, bench, crossing).get(name)
            if not values:
                cells.append("no figure")
                missing += 1
            elif len(values) == 1:
                cells.append(style.format(values[0]))
            else:
                cells.append(" / ".join(style.format(value) for value in values))
        print("| " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
