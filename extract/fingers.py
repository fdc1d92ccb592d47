#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one multi-finger device each."""

import argparse
import re
import sys
from pathlib import Path

# Magic writes every finger of a drawn MOS as a device of its own. Fingers with the same gate,
# bulk, length and finger width between the same two nets are one device with ng fingers, whose
# model (the kit's sg13_lv_* subcircuits) scales current, charge and mismatch with the total
# width. The junction areas and perimeters add up on the net that they belong to.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnum]?)$", re.I)


class FingerError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"cannot read the number {text}")
    unit = match[2].lower()
    return float(match[1]) * (1e6 if unit == "meg" else SUFFIX[unit])


def device(line):
    """Name, nets, model and parameters of one MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5 or nets[-1].lower() not in MOS_MODELS:
        return None
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:4], nets[4], params


def merged(lines):
    """The lines of one subcircuit body with its parallel fingers merged."""
    groups = {}
    order = []
    for line in lines:
        found = device(line)
        if found is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            order.append(line)
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, params["l"], params["w"],
               tuple(sorted((k, v) for k, v in params.items() if k not in AREAS and k not in ("w", "l"))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "area": {}, "params": params}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for parameter, terminal in AREAS.items():
            net = drain if terminal == "d" else source
            kind = parameter[0]
            group["area"][(net, kind)] = group["area"].get((net, kind), 0.0) + value(params.get(parameter, "0"))

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        drain, source = group["drain"], group["source"]
        params = dict(group["params"])
        count = group["count"]
        params["w"] = f"{value(params['w']) * count:.6g}"
        params["ng"] = str(count)
        for kind in ("a", "p"):
            if drain == source:
                # A shorted device (a dummy): its junctions all sit on one net, split over both ends,
                # since a zero area would make the kit's model compute its own.
                total = group["area"].get((drain, kind), 0.0)
                params[kind + "d"] = params[kind + "s"] = f"{total / 2:.6g}"
            else:
                params[kind + "d"] = f"{group['area'].get((drain, kind), 0.0):.6g}"
                params[kind + "s"] = f"{group['area'].get((source, kind), 0.0):.6g}"
        words = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {words}")
    return out


def reduce(text):
    """The netlist text with the fingers merged inside every subcircuit; other lines unchanged."""
    # Continuation lines are joined first, so that a device's parameters are on one line.
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, body = [], None
    for line in joined:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            out.append(line)
            body = []
        elif lowered.startswith(".ends") and body is not None:
            out.extend(merged(body))
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise FingerError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def count(text):
    return sum(1 for line in text.splitlines() if device(line))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.netlist).read_text()
        result = reduce(text)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(result)
    print(f"fingers: {count(text)} MOS devices, {count(result)} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
