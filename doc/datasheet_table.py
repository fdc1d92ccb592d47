#!/usr/bin/env python3
"""Write the datasheet's table of rows from the values that `signoff run` left for each configuration."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("miclockin", "comparator", "dac", "tia", "mixer", "buffer")

# The view that each bench simulates in signoff/miclockin.toml
DRAWN = "extracted TIA, mixers, followers, comparator and DAC array, schematic bias"
VIEWS = {
    "channel": DRAWN,
    "search": DRAWN,
    "tia": DRAWN,
    "noise": DRAWN + "; .noise estimate",
    "buffer": "extracted mixers and followers, schematic bias; 10 pF on each output",
    "mixer": "extracted mixers and followers, schematic bias",
    "comparator": "extracted comparator",
    "logic": "RTL in Icarus, on the model",
    "flow": "routed layout from the stock flow",
    "hold": "extracted TIA and DAC array, schematic bias",
}
# Each configuration of one drawn leaf simulates that leaf alone from its layout
OWN_VIEWS = {("dac", "search"): "extracted DAC array, schematic elsewhere",
             ("tia", "tia"): "extracted TIA, schematic elsewhere",
             ("mixer", "channel"): "extracted mixers, schematic elsewhere",
             ("buffer", "buffer"): "extracted followers, schematic elsewhere; 10 pF on each output"}
MODEL_ROWS = {"model_agreement": "model against the channel bench's transistors",
              "model_agreement_4k": "model against the channel bench's transistors",
              "model_nonlinearity": "model", "model_precision": "model", "model_precision_4k": "model",
              "model_ferr_sweep": "model", "model_ferr_sweep_4k": "model"}


def rows_of(configuration):
    """Name, limits, unit and stretch flag of every row that the configuration and its include hold."""
    text = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        rows = tomllib.loads((ROOT / text["include"]).read_text()).get("spec", []) + rows
    return rows


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    return f"at least {row['min']:g} {unit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the folder that holds signoff's out folders, such as build/signoff")
    arguments = parser.parse_args()

    lines = ["| Configuration | Row | Limit | Figure | View | Bench |", "|---|---|---|---|---|---|"]
    for configuration in CONFIGURATIONS:
        path = Path(arguments.out) / configuration / "spec" / "values.csv"
        if not path.is_file():
            sys.exit(f"datasheet_table: {path} is missing; run signoff run signoff/{configuration}.toml first")
        values = defaultdict(list)
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values[record["row"]].append((record["where"], float(record["value"])))
        for row in rows_of(configuration):
            name = row["name"]
            bench = row.get("figure", ".").split(".")[0]
            view = MODEL_ROWS.get(name) or OWN_VIEWS.get((configuration, bench)) or VIEWS.get(bench, "")
            found = values.get(name)
            if not found:
                figure = "no value in this run"
            else:
                figure = "; ".join(f"{value:.4g} ({where})" for where, value in found)
            stretch = ", stretch" * bool(row.get("stretch"))
            lines.append(f"| {configuration} | {name}{stretch} | {limit(row)} | {figure} | {view} | {bench} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
