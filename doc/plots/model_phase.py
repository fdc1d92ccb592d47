"""Phase error of the model against applied phase, 0 to 90 degrees, at the three corners, from the channel bench's model runs."""

import argparse
from pathlib import Path

from runs import columns, fail, figure, save

CORNERS = ("tt", "slow", "fast")
LIMIT = 0.3
COMMAND = "signoff run signoff/miclockin.toml, channel bench at tt, slow and fast"


def sweep(out, corner):
    """Applied phase and error columns that benches/channel.py wrote for one corner."""
    path = Path(out) / "spec" / "channel" / corner / "model" / "sweep.txt"
    applied, error = columns(path, ("applied_deg", "phase_err_deg"), "the channel bench writes it after the model's sweep")
    if len(applied) < 10 or applied[0] != 0 or applied[-1] != 90:
        fail(f"{path} does not cover 0 to 90 degrees")
    return applied, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("out", help="signoff's out folder holding spec/channel/CORNER/model")
    parser.add_argument("--run", help="the run's name for the footer, where the out folder is not this tree's")
    args = parser.parse_args()

    fig, ax = figure("Model phase error against applied phase, 100 kOhm channel at 150 kHz")
    worst = 0.0
    for index, corner in enumerate(CORNERS):
        applied, error = sweep(args.out, corner)
        worst = max(worst, *map(abs, error))
        ax.plot(applied, [1e3 * e for e in error], marker="o", markersize=3, color=f"C{index}", label=corner)
    ax.set_xlabel("Applied phase (deg)")
    ax.set_ylabel("Phase error (millidegree)")
    ax.set_xlim(0, 90)
    ax.legend(loc="best", fontsize=7.5, title=f"worst {1e3 * worst:.2f} mdeg; stretch row {LIMIT} deg",
              title_fontsize=7.5)
    save(fig, args.png, COMMAND, args.run)


if __name__ == "__main__":
    main()
