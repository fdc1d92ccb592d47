"""Input-referred current noise density against frequency at tt and 85 C, from the noise bench's spectrum."""

import argparse

from matplotlib.ticker import NullFormatter, ScalarFormatter

from runs import columns, condition, fail, figure, figures, need, runs, save

RUN = "tt_temp_85.0"
SPAN = (100.0, 1e6)
LIMIT_PA = 1.5
LIMIT_HZ = 100e3
COMMAND = "signoff sim signoff/miclockin.toml noise --corner tt --at temp=85 --samples 0"


def spectrum(path):
    """Frequency and input noise (pA/rtHz) of the wrdata file, which must cover the plotted span."""
    frequency, density = columns(path, ("frequency", "inoise_spectrum"),
                                 "the noise bench writes it after its first .noise")
    if min(density) <= 0:
        fail(f"{path} has a density of zero or less")
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        fail(f"{path} does not cover 100 Hz to 1 MHz")
    return frequency, [noise * 1e12 for noise in density]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("out", help="signoff sim --out folder of the noise bench")
    args = parser.parse_args()

    found = [run for run in runs(args.out, "noise") if run.name == RUN]
    if not found:
        fail(f"{args.out} has no noise run {RUN}")
    run = found[0]
    (at_100k,) = need(run, figures(run), "input_noise_pa_rthz")
    frequency, density = spectrum(run / "spectrum.txt")

    fig, ax = figure("Input-referred current noise, mixers held on, DAC at full code")
    ax.loglog(frequency, density, color="C0", marker=".", markersize=4,
              label=f"tt ({condition(run)})")
    ax.plot([LIMIT_HZ], [at_100k], "o", color="C0", markersize=6,
            label=f"{at_100k:.3f} pA/rtHz at 100 kHz")
    ax.plot([LIMIT_HZ / 3, LIMIT_HZ * 3], [LIMIT_PA, LIMIT_PA], color="C3", linewidth=2,
            label=f"limit {LIMIT_PA} pA/rtHz at 100 kHz")
    ax.axvline(LIMIT_HZ, color="C3", linestyle=":", linewidth=1)
    ax.set_xlim(*SPAN)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Input noise (pA/rtHz)")
    ax.set_ylim(min(density) / 1.5, max(density) * 1.5)
    bottom, top = ax.get_ylim()
    ax.set_yticks([tick for tick in (1, 2, 5, 10, 20, 50, 100) if bottom <= tick <= top])
    ax.yaxis.set_major_formatter(ScalarFormatter())
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.grid(True, which="minor", alpha=0.15)
    ax.legend(loc="upper right", fontsize=7.5)
    save(fig, args.png, COMMAND)


if __name__ == "__main__":
    main()
