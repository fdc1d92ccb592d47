"""Histogram of the extracted comparator's offset over its mismatch samples at slow, -20 C and 85 C."""

import argparse
import re
import statistics

from runs import condition, fail, figure, figures, need, runs, save

LIMIT_MV = 30.0
SAMPLE = re.compile(r"^slow_temp_(-?\d+(?:\.\d*)?)_sample_(\d+)$")
COMMAND = "signoff sim signoff/comparator.toml comparator --corner slow --at temp={-20,85}"


def offsets(out):
    """Temperature, condition and every sample's offset_mv from one mismatch run."""
    temperatures, values, where = set(), [], None
    for run in runs(out, "comparator"):
        match = SAMPLE.match(run.name)
        if not match:
            fail(f"{run} is not a mismatch sample at the slow corner")
        temperatures.add(float(match.group(1)))
        (offset,) = need(run, figures(run), "offset_mv")
        values.append(offset)
        where = condition(run)
    if len(temperatures) != 1:
        fail(f"{out} mixes temperatures {sorted(temperatures)}")
    if len(values) < 2:
        fail(f"{out} holds {len(values)} sample, too few for a sigma")
    return temperatures.pop(), where, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("outs", nargs=2,
                        help="signoff sim --out folders of the comparator bench, -20 C and 85 C")
    args = parser.parse_args()

    sets = sorted((offsets(out) for out in args.outs), key=lambda found: found[0])
    if [temperature for temperature, _, _ in sets] != [-20.0, 85.0]:
        fail(f"expected runs at -20 and 85 C, found {[temperature for temperature, _, _ in sets]}")

    # one bin per millivolt over the limits
    bins = [edge - 0.5 for edge in range(-35, 37)]
    tallest = 0
    fig, ax = figure("Comparator offset, extracted layout, slow corner, mismatch samples")
    for (temperature, where, values), colour in zip(sets, ["C0", "C3"]):
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        label = f"{where}: mean {mean:+.2f} mV, sigma {sigma:.2f} mV, {len(values)} samples"
        counts, _, _ = ax.hist(values, bins=bins, histtype="stepfilled", alpha=0.45, color=colour,
                               edgecolor=colour, label=label)
        tallest = max(tallest, max(counts))
    for limit in (-LIMIT_MV, LIMIT_MV):
        ax.axvline(limit, color="k", linestyle="--", linewidth=1.2)
    ax.plot([], [], color="k", linestyle="--", linewidth=1.2,
            label=f"limit +-{LIMIT_MV:.0f} mV (mean +-3 sigma)")
    ax.set_xlim(-36, 36)
    ax.set_ylim(0, tallest * 1.6)
    ax.set_xlabel("Offset (mV)")
    ax.set_ylabel("Samples per 1 mV bin")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.legend(loc="upper left", fontsize=7)
    save(fig, args.png, COMMAND)


if __name__ == "__main__":
    main()
