"""Residual DC current and final code after the search against photodiode DC at tt, one search run a level."""

import argparse
import math
import re

from runs import condition, fail, figure, figures, need, runs, save

LSB_UA = 0.5
TOP_CODE = 15
LIMIT_UA = 1.0
PARAM = re.compile(r"^\.param\s+ipd\s*=\s*(\S+)\s*$", re.IGNORECASE)
COMMAND = "signoff sim signoff/miclockin.toml search --corner tt --samples 0 --at ipd={level}"


def level(run):
    """The photodiode DC that the run simulated, in uA: the deck's last .param ipd."""
    values = [PARAM.match(line).group(1) for line in (run / "run.sp").read_text().splitlines()
              if PARAM.match(line)]
    if not values:
        fail(f"{run / 'run.sp'} sets no ipd")
    try:
        return float(values[-1]) * 1e6
    except ValueError:
        fail(f"{run / 'run.sp'} sets ipd to {values[-1]!r}, which is not a number")


def ideal(current):
    """Residual of an exact 0.5 uA DAC rounding to the nearest code."""
    return current - LSB_UA * min(TOP_CODE, math.floor(current / LSB_UA + 0.5))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("outs", nargs="+", help="signoff sim --out folders of the search bench, one a level")
    args = parser.parse_args()

    # one run a level, each at the typical corner
    points = {}
    where = None
    for out in args.outs:
        found = runs(out, "search")
        if len(found) != 1 or not found[0].name.startswith("tt_"):
            fail(f"{out} should hold one search run at tt, and holds {[run.name for run in found]}")
        run = found[0]
        current = level(run)
        residual, code, idac = need(run, figures(run), "residual_ua", "final_code", "idac_ua")
        if abs(residual + idac - current) > 1e-3:
            fail(f"{run}: residual {residual} and DAC {idac} uA do not add up to ipd {current} uA")
        key = round(current, 6)
        if key in points:
            fail(f"ipd {current} uA appears twice ({points[key][2]} and {run})")
        points[key] = (residual, code, run)
        where = condition(run)
    levels = sorted(points)
    residuals = [points[current][0] for current in levels]
    codes = [points[current][1] for current in levels]

    fig, ax = figure("Residual DC after the search and the final code against photodiode DC")

    # ideal rounding, broken at each threshold
    low, high = levels[0], levels[-1]
    steps = max(2, int((high - low) / 0.005))
    sawtooth_x, sawtooth_y = [], []
    for index in range(steps + 1):
        current = low + (high - low) * index / steps
        if sawtooth_y and ideal(current) < sawtooth_y[-1] - LSB_UA / 2:
            sawtooth_x.append(math.nan)
            sawtooth_y.append(math.nan)
        sawtooth_x.append(current)
        sawtooth_y.append(ideal(current))
    ax.plot(sawtooth_x, sawtooth_y, color="0.6", linewidth=1, label="ideal rounding (+-0.25 uA)")

    ax.plot(levels, residuals, "o", color="C0", markersize=4, label=f"residual, tt ({where})")
    for limit in (-LIMIT_UA, LIMIT_UA):
        ax.axhline(limit, color="C3", linestyle="--", linewidth=1.2)
    ax.plot([], [], color="C3", linestyle="--", linewidth=1.2, label=f"limit +-{LIMIT_UA:.0f} uA")
    ax.set_xlabel("Photodiode DC (uA)")
    ax.set_ylabel("Residual DC (uA)")
    ax.set_ylim(-1.6, 1.6)

    code_axis = ax.twinx()
    code_axis.step(levels, codes, where="mid", color="C2", linewidth=1, alpha=0.8)
    code_axis.set_ylabel("Final code", color="C2", loc="top")
    code_axis.set_ylim(-26, 17)
    code_axis.set_yticks([0, 5, 10, 15])
    code_axis.tick_params(axis="y", colors="C2")
    ax.plot([], [], color="C2", linewidth=1, label="final code (right axis)")
    ax.legend(loc="lower right", fontsize=7)

    worst = max(levels, key=lambda current: abs(points[current][0]))
    print(f"{len(levels)} levels from {low} to {high} uA; worst residual {points[worst][0]:+.4f} uA "
          f"at {worst} uA, code {points[worst][1]:.0f}")
    save(fig, args.png, COMMAND)


if __name__ == "__main__":
    main()
