"""Phase of each averaged cycle against time with the LED modulation 1% fast, with and without a restart before each reading."""

import argparse
import math
import sys
from pathlib import Path

from runs import FIGURE, ROOT, fail, figure, save

sys.path.insert(0, str(ROOT / "extract"))
import phase  # noqa: E402

READINGS = ("ref", "sens")
COMMAND = "channel bench at tt, 150 kHz, ferr = 0.01, sensing = 1, restarts = 1 and 0"


def cycle_phases(run):
    """Time and phase of every averaged cycle of the reference and sensing readings of one channel run."""
    folder = run / "channel"
    try:
        time, outi, outq = phase.read_outputs(folder / "outputs.txt")
        fexc, qshift, windows, _ = phase.read_segments(folder / "segments.txt")
    except phase.PhaseError as error:
        fail(f"{folder}: {error}")
    found = {}
    for reading in READINGS:
        cycles = []
        for half, sign in (("normal", 1.0), ("inverted", -1.0), ("turned_normal", 1.0), ("turned_inverted", -1.0)):
            for start, stop in windows.get(f"{reading}_{half}", []):
                count = round((stop - start) * fexc)
                for index in range(count):
                    first = start + index / fexc
                    i = phase.window_mean(time, outi, first, first + 1 / fexc)
                    q = phase.window_mean(time, outq, first + qshift, first + qshift + 1 / fexc)
                    cycles.append((first, sign, half.startswith("turned"), i, q))
        # The output level is the mean over the reading, whose halves carry the signal with opposite signs.
        # In a turned cycle OUTI carries Q and OUTQ minus I.
        level_i = math.fsum(c[3] for c in cycles) / len(cycles)
        level_q = math.fsum(c[4] for c in cycles) / len(cycles)
        points = []
        for first, sign, turned, i, q in cycles:
            i, q = sign * (i - level_i), sign * (q - level_q)
            if turned:
                i, q = -q, i
            points.append((first, math.degrees(math.atan2(q, i))))
        found[reading] = sorted(points)
    return found


def phase_error(run):
    """The channel bench's phase_err_deg, from the command log that signoff keeps for the run."""
    log = run / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    found = [float(match.group(2)) for line in log.read_text(errors="replace").splitlines()
             if (match := FIGURE.match(line)) and match.group(1) == "phase_err_deg"]
    if len(found) != 1:
        fail(f"{log} has {len(found)} phase_err_deg lines, not one")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("restarted", help="signoff's run folder of the channel with restarts = 1")
    parser.add_argument("free", help="signoff's run folder of the channel with restarts = 0")
    parser.add_argument("--run", help="the run's name for the footer, where the runs are not this tree's")
    args = parser.parse_args()

    fig, ax = figure("Phase of each averaged cycle, LED modulation 1% fast, 30 degrees applied")
    for index, (label, run) in enumerate((("restart before each reading", args.restarted),
                                          ("one start only", args.free))):
        run = Path(run)
        error = phase_error(run)
        cycles = cycle_phases(run)
        reference = phase.wrap(math.fsum(p for _, p in cycles["ref"]) / len(cycles["ref"]))
        for reading, marker in zip(READINGS, ("o", "s")):
            times = [1e3 * t for t, _ in cycles[reading]]
            values = [phase.wrap(p - reference) for _, p in cycles[reading]]
            ax.plot(times, values, linestyle="none", marker=marker, markersize=2.5, color=f"C{index}",
                    label=f"{label}, {reading}" + (f" (error {error:+.3f} deg)" if reading == "sens" else ""))
    ax.axhline(30.0, color="0.5", linewidth=0.8, linestyle="--")
    ax.set_xlabel("Time (ms)")
    ax.set_ylabel("Cycle phase less the reference reading's mean (deg)")
    ax.set_ylim(-180, 180)
    ax.legend(loc="best", fontsize=7)
    save(fig, args.png, COMMAND, args.run)


if __name__ == "__main__":
    main()
