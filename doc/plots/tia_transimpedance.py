"""TIA closed-loop transimpedance against frequency at tt, slow and fast, from the tia bench's tia_ac.txt."""

import argparse

from runs import columns, condition, fail, figure, figures, need, runs, save

CORNERS = ["tt", "slow", "fast"]
FEXC = 150e3
SPAN = (1e3, 100e6)
COMMAND = "signoff sim signoff/miclockin.toml tia --corner {tt,slow,fast} --samples 0"


def spectrum(path):
    """Frequency and |zt| columns of the wrdata file, which must cover the plotted span."""
    frequency, magnitude = columns(path, ("frequency", "zt"), "the tia bench writes it after its first ac analysis")
    if min(magnitude) <= 0:
        fail(f"{path} has a magnitude of zero or less")
    if frequency[0] > SPAN[0] * 1.001 or frequency[-1] < SPAN[1] * 0.999:
        fail(f"{path} does not cover 1 kHz to 100 MHz")
    return frequency, magnitude


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("outs", nargs="+", help="signoff sim --out folders of the tia bench")
    args = parser.parse_args()

    # one nominal run per corner
    found = {}
    for out in args.outs:
        for run in runs(out, "tia"):
            if run.name in CORNERS:
                if run.name in found:
                    fail(f"corner {run.name} appears in both {found[run.name]} and {run}")
                found[run.name] = run
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"no tia run at {', '.join(missing)} in {' '.join(args.outs)}")

    fig, ax = figure("TIA closed-loop transimpedance, photodiode 10 pF, DAC at full code")
    for corner, colour in zip(CORNERS, ["C0", "C3", "C2"]):
        run = found[corner]
        zt_kohm, bandwidth_mhz = need(run, figures(run), "transimpedance_kohm", "bandwidth_mhz")
        frequency, magnitude = spectrum(run / "tia_ac.txt")
        shown = [(f, z / 1e3) for f, z in zip(frequency, magnitude) if SPAN[0] <= f <= SPAN[1]]
        label = f"{corner} ({condition(run)}): {zt_kohm:.1f} kOhm, -3 dB at {bandwidth_mhz:.2f} MHz"
        ax.loglog(*zip(*shown), color=colour, label=label)

    ax.axvline(FEXC, color="0.3", linestyle="--", linewidth=1)
    ax.text(FEXC * 1.1, 2.0, "150 kHz excitation", rotation=90, fontsize=8, color="0.3", va="bottom")
    ax.set_xlim(*SPAN)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("|Zt| (kOhm)")
    ax.legend(loc="lower left", fontsize=7)
    save(fig, args.png, COMMAND)


if __name__ == "__main__":
    main()
