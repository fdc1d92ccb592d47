"""Model phase error and precision against the excitation frequency, from the model parameters of a sign-off run."""

import argparse
import math
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from runs import ROOT, commit, fail, figure, save

sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FREQUENCIES = (4e3, 6e3, 10e3, 20e3, 40e3, 80e3, 150e3)
APPLIED = 30.0
AMPLITUDE = 100e-9
SEEDS = 8
AGREEMENT = 0.15
PRECISION = 0.2
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


def channel_runs(out):
    """Corner, excitation frequency and log figures of each channel run of the folder at base conditions."""
    folder = Path(out).resolve() / "spec" / "channel"
    if not folder.is_dir():
        fail(f"{out} has no channel runs ({folder} is missing)")
    found = []
    for run in sorted(folder.iterdir()):
        header, log = run / "header.spice", run / "command.log"
        if "_sample_" in run.name or not header.is_file() or not log.is_file():
            continue
        lines = header.read_text().splitlines()
        # The first line names the corner, then any at= values: "* tt fexc=4000.0"
        corner = (lines[0].lstrip("* ").split() or [""])[0] if lines else ""
        values = {match[1].lower(): match[2] for line in lines if (match := PARAMETER.match(line))}
        # Only the corner's own conditions and the excitation frequency, as the model's runs
        if corner not in CORNERS or set(values) - {"vdd", "temp", "fexc"}:
            continue
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
        found.append((corner, float(values.get("fexc", channel.DRIVER_PARAMETERS["fexc"])), run, figures))
    return found


def corner_files(runs, corner):
    """The model parameters and noise spectrum of the corner's run at the channel deck's frequency."""
    base = channel.DRIVER_PARAMETERS["fexc"]
    found = [run for other, fexc, run, _ in runs if other == corner and math.isclose(fexc, base)]
    if not found:
        fail(f"no channel run at {corner} and {base:g} Hz with base conditions")
    parameters = found[0] / "model" / "parameters.txt"
    spectrum = found[0] / "model_noise" / "spectrum.txt"
    for path in (parameters, spectrum):
        if not path.is_file():
            fail(f"{path} is missing (benches/channel.py writes it in the channel bench's run)")
    return parameters, spectrum


def reading(model, folder, parameters, fexc, amplitude=None, noise=None):
    conditions = {"fexc": fexc, "ferr": 0.0, "restarts": 1}
    try:
        return channel.model_reading(model, folder, parameters, APPLIED, conditions, amplitude, noise)["phase_err_deg"]
    except channel.BenchError as error:
        fail(f"model at {fexc:g} Hz, {folder}: {error}")


def noisy_reading(model, folder, parameters, spectrum, fexc, seed):
    record = folder / "noise.txt"
    folder.mkdir(parents=True, exist_ok=True)
    channel.noise_record(spectrum, seed, record, fexc)
    error = reading(model, folder, parameters, fexc, AMPLITUDE, record)
    record.unlink()
    return error


def read_spectrum(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        return [(float(row[0]), float(row[1])) for row in rows[1:]]
    except (IndexError, ValueError):
        fail(f"{path} is not two columns of numbers under a header")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="signoff's out folder holding spec/channel/CORNER/model/parameters.txt")
    parser.add_argument("phase_png")
    parser.add_argument("precision_png")
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"noisy readings a point (default {SEEDS})")
    parser.add_argument("--jobs", type=int, default=2, help="model runs at a time (default 2)")
    parser.add_argument("--run", help="the name of the out folder's run, for the notes; by default its path")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("--seeds needs two readings or more for a sigma")

    source = args.run or f"parameters of {args.out}"
    name = f"model of {commit()}, {source}"
    print(f"frequency: {name}")
    runs = channel_runs(args.out)
    files = {corner: corner_files(runs, corner) for corner in CORNERS}
    spectra = {corner: read_spectrum(spectrum) for corner, (_, spectrum) in files.items()}

    # The noise record's lowest bin lies at fexc/1500, which the spectrum must reach.
    lowest = min(FREQUENCIES) / channel.NOISE_RECORD
    short = [corner for corner, spectrum in spectra.items() if spectrum[0][0] > lowest]
    if short:
        print(f"frequency: the noise spectrum of {', '.join(short)} starts above {lowest:.2f} Hz, "
              "so the low frequencies miss its lowest noise")

    with tempfile.TemporaryDirectory(prefix="frequency", dir=ROOT / "build") as work:
        work = Path(work)
        model = channel.compile_model(work)
        points = [(corner, fexc) for corner in CORNERS for fexc in FREQUENCIES]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            errors = dict(zip(points, pool.map(
                lambda point: reading(model, work / f"{point[0]}_{point[1]:g}", files[point[0]][0], point[1]),
                points)))
            seeds = [(corner, fexc, seed) for corner, fexc in points for seed in range(1, args.seeds + 1)]
            noisy = list(pool.map(
                lambda case: noisy_reading(model, work / f"{case[0]}_{case[1]:g}_noise{case[2]}",
                                           files[case[0]][0], spectra[case[0]], case[1], case[2]),
                seeds))
    sigma = {point: statistics.stdev(noisy[index * args.seeds:(index + 1) * args.seeds])
             for index, point in enumerate(points)}

    transistors = [(corner, fexc, figures) for corner, fexc, _, figures in runs if "phase_err_deg" in figures]

    print("corner fexc_hz model_phase_err_deg model_precision_deg transistor_phase_err_deg")
    for corner, fexc in points:
        measured = [f"{figures['phase_err_deg']:.4f}" for other, at, figures in transistors
                    if other == corner and math.isclose(at, fexc)]
        print(f"{corner} {fexc:g} {errors[corner, fexc]:.4f} {sigma[corner, fexc]:.4f} {' '.join(measured) or '-'}")

    kilohertz = [fexc / 1e3 for fexc in FREQUENCIES]
    fig, ax = figure("Model phase error at 30 degrees against excitation frequency")
    for index, corner in enumerate(CORNERS):
        ax.plot(kilohertz, [1e3 * errors[corner, fexc] for fexc in FREQUENCIES], marker="o", markersize=3,
                color=f"C{index}", label=f"{corner}, model")
        own = [(fexc, figures) for other, fexc, figures in transistors if other == corner]
        if own:
            ax.plot([fexc / 1e3 for fexc, _ in own], [1e3 * figures["phase_err_deg"] for _, figures in own],
                    linestyle="none", marker="s", markersize=6, markerfacecolor="none", color=f"C{index}",
                    label=f"{corner}, transistors")
    ax.set_xscale("log")
    ax.set_xticks(kilohertz)
    ax.set_xticklabels([f"{value:g}" for value in kilohertz])
    ax.set_xlabel("Excitation frequency (kHz)")
    ax.set_ylabel("Phase error (millidegree)")

    # room above the curves for the legend
    bottom, top = ax.get_ylim()
    ax.set_ylim(bottom, top + 0.6 * (top - bottom))
    ax.legend(loc="best", fontsize=7.5, ncol=2,
              title=f"model_agreement row {AGREEMENT} deg; model parameters of each corner's 150 kHz run",
              title_fontsize=7.5)
    save(fig, args.phase_png, "python3 doc/plots/frequency.py", name)

    fig, ax = figure(f"Model phase sigma at 100 nA peak, {args.seeds} seeded readings a point")
    for index, corner in enumerate(CORNERS):
        ax.plot(kilohertz, [sigma[corner, fexc] for fexc in FREQUENCIES], marker="o", markersize=3,
                color=f"C{index}", label=corner)
    ax.axhline(PRECISION, color="0.4", linestyle="--", linewidth=0.8, label=f"stretch row {PRECISION} deg")
    ax.set_xscale("log")
    ax.set_xticks(kilohertz)
    ax.set_xticklabels([f"{value:g}" for value in kilohertz])
    ax.set_xlabel("Excitation frequency (kHz)")
    ax.set_ylabel("Phase sigma (deg)")
    ax.set_ylim(bottom=0)
    known = 100 / math.sqrt(2 * (args.seeds - 1))
    # Every corner and frequency takes seeds 1 to N, so the corners move together from point to point.
    title = (f"seeds 1 to {args.seeds} at every point, sigma known to {known:.0f}% at best;\n"
             "noise from each corner's .noise")
    if short:
        title += f"\n{', '.join(short)}: spectrum starts above {lowest:.2f} Hz"
    ax.legend(loc="best", fontsize=7.5, title=title, title_fontsize=7.5)
    save(fig, args.precision_png, f"python3 doc/plots/frequency.py --seeds {args.seeds}", name)


if __name__ == "__main__":
    main()
