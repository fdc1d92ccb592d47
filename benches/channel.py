#!/usr/bin/env python3
"""miclockin channel bench: the channel on transistors, then the real-number model from block runs at the same corner."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))
import fingers  # noqa: E402
import phase  # noqa: E402

# Corner conditions, which the model's block runs take too; any other deck parameter set by a row
# moves the channel away from the model's conditions, except the LED driver's, which the model takes
# (here with the channel deck's defaults)
CORNER_PARAMETERS = ("vdd", "temp")
DRIVER_PARAMETERS = {"fexc": 150e3, "ferr": 0.0, "restarts": 1.0}

# Model runs, at the channel deck's default conditions or a row's excitation
APPLIED = 30.0
SWEEP = [10.0 * step for step in range(10)]
# Frequency errors of the LED driver's modulation for the model's sweep with the error
SWEEP_ERRORS = (0.01, -0.01)
PRECISION_AMPLITUDE = 100e-9
# 24 readings fit CI and know the sigma to about 15%; make precision runs more outside CI
PRECISION_SEEDS = 24

# Noise record in excitation periods, 20 ns, 10 ms and 0.8 ms at 150 kHz
# The written part covers the model's run, 81 periods at 4 kHz and 116 at 150 kHz. The step is at
# most an eighth of a period of the spectrum's top frequency, so that the record and its linear
# interpolation carry the whole spectrum. At 4 kHz, 0.003 periods (750 ns) would drop everything
# above 667 kHz, about half the power of the typical .noise spectrum.
NOISE_STEP = 0.003
NOISE_RECORD = 1500
NOISE_WRITTEN = 120
NOISE_TOP_STEPS = 8

# Model parameters and the block run that gives each
FROM_FRONTEND = ["rf", "vmid", "tia_fn", "tia_zeta", "filter_rc"] + [f"tout_code{code}" for code in range(16)]
FROM_MIXER = ["mixer_tau_i", "mixer_tau_q", "mixer_offset"]
FROM_FOLLOWER = ["follower_gain", "follower_offset"]

# Log lines after which a run's figures are worthless: errors, a stopped transient, a library d_cosim could not load
STOPPED = re.compile(r"^\s*(error\b|error:|fatal\b)|timestep too small|aborted|cannot open shared library|"
                     r"failed to load|unable to open|undefined parameter", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", re.I | re.M)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; the sign-off tool runs this bench")
    return value


def driver(name):
    """A row's value of one of the LED driver's parameters, or the deck's default."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if not text:
        return DRIVER_PARAMETERS[name]
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"${variable} = {text} is not a number") from None
    if not math.isfinite(value) or (name == "fexc" and value <= 0) or (name == "restarts" and value not in (0, 1)):
        raise BenchError(f"${variable} = {text} is out of range")
    return value


def own_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def merged_netlist(netlist, run):
    """The sign-off tool's netlist with each drawn device's parallel fingers as one device of ng fingers."""
    # Magic writes every finger as a device of its own, which made a channel run with the drawn
    # signal path take 1.5 times as long. Merged, the extracted cells keep every capacitance.
    path = run / "cells_merged.spice"
    try:
        path.write_text(fingers.reduce(Path(netlist).read_text()))
    except (OSError, fingers.FingerError) as error:
        raise BenchError(f"merging the fingers of {netlist}: {error}") from None
    return str(path)


def deck_body(deck, cells):
    """The deck without its title and .end, with $ROOT filled in and the sign-off tool's cells left to its netlist."""
    lines = (ROOT / deck).read_text().splitlines()
    return lines[0], list(expanded(lines[1:], cells))


def expanded(lines, cells):
    # Files of the project's own are read in here, because ngspice leaves $ROOT in an included file as it is.
    for line in lines:
        included = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if included:
            cell = re.fullmatch(r"design/(\w+)\.spice", included[1])
            if not (cell and cell[1].lower() in cells):
                yield from expanded((ROOT / included[1]).read_text().splitlines(), cells)
            continue
        if re.match(r"\s*\.end\s*$", line, re.I):
            continue
        yield line.replace("$ROOT", str(ROOT))


def simulate(deck, folder, header, netlist, cells, settings=()):
    """Run one deck in its own folder and return the 'name = value' figures of its log."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_body(deck, cells)
    # The header comes last, because the last .param wins and it holds the corner's conditions.
    text = [title, f'.include "{netlist}"', *body, f'.include "{header}"', *settings,
            ".param " + " ".join(f"bench_spare{n}=0" for n in range(20)), ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}, see {folder}/run.log")
    if found := STOPPED.search(text):
        raise BenchError(f"{deck}: ngspice reported '{found.group(0).strip()}', see {folder}/run.log")
    if failed := FAILED_MEASURE.findall(text):
        raise BenchError(f"{deck}: the measure {failed[0][0] or failed[0][1]} failed, see {folder}/run.log")
    values = {}
    for line in text.splitlines():
        if match := VALUE_LINE.match(line):
            values[match[1].lower()] = match[2]
    return values


def number(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise BenchError(f"{deck} printed {name} = {values[name]}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck} printed {name} = {values[name]}")
    return value


# Transistors

def channel(run, header, netlist, cells, sensing=None):
    folder = run / "channel"
    settings = [f".param sensing={sensing}"] if sensing else []
    values = simulate("benches/channel.sp", folder, header, netlist, cells, settings)
    figures = {name: number(values, name, "channel.sp")
               for name in ("points_per_cycle", "power_uw", "vmid_offset_mv", "final_code", "residual_ua", "idac_ua")}
    # The deck states each sensing reading's applied phase in segments.txt.
    try:
        figures |= phase.extract(folder / "outputs.txt", folder / "segments.txt")
    except phase.PhaseError as error:
        raise BenchError(f"channel.sp: phase extraction: {error}") from None
    if "phase_err_deg" not in figures:
        raise BenchError("channel.sp stated no applied phase for its first sensing reading")
    return figures


def deck_parameters(deck="benches/channel.sp"):
    """Names of the parameters of a deck and of the bench files that it includes."""
    text = (ROOT / deck).read_text()
    names = {name.lower() for name in re.findall(r"(?im)^\.param\s+(\w+)\s*=", text)}
    for included in re.findall(r"(?im)^\s*\.include\s+\$ROOT/(benches/\S+)\s*$", text):
        names |= deck_parameters(included)
    return names


# Block runs for the model

def block_run(deck, folder, header, netlist, cells, fexc):
    # A deck clocked at the excitation (the mixer's offset) runs at the channel's frequency.
    settings = [f".param fexc={fexc:.12g}"] if "fexc" in deck_parameters(deck) else []
    return simulate(deck, folder, header, netlist, cells, settings)


def parameters(run, header, netlist, cells, fexc):
    found = {}
    frontend = block_run("benches/model_frontend.sp", run / "model_frontend", header, netlist, cells, fexc)
    found |= {name: number(frontend, name, "model_frontend.sp") for name in FROM_FRONTEND}
    comparator = block_run("benches/comparator.sp", run / "model_comparator", header, netlist, cells, fexc)
    found["cmp_offset"] = 1e-3 * number(comparator, "offset_mv", "comparator.sp")
    mixer = block_run("benches/mixer.sp", run / "model_mixer", header, netlist, cells, fexc)
    found |= {name: number(mixer, name, "mixer.sp") for name in FROM_MIXER}
    follower = block_run("benches/model_follower.sp", run / "model_follower", header, netlist, cells, fexc)
    found |= {name: number(follower, name, "model_follower.sp") for name in FROM_FOLLOWER}
    return found


def noise_spectrum(run, header, netlist, cells):
    # The noise bench's DAC at the code of the model's reading, 5 uA, where the noise row has full code
    folder = run / "model_noise"
    simulate("benches/noise.sp", folder, header, netlist, cells, settings=[".param code=10"])
    rows = [line.split() for line in (folder / "spectrum.txt").read_text().splitlines() if line.strip()]
    try:
        spectrum = [(float(row[0]), float(row[1])) for row in rows[1:]]
    except (IndexError, ValueError):
        raise BenchError(f"{folder}/spectrum.txt is not two columns of numbers") from None
    if len(spectrum) < 10 or any(b[0] <= a[0] for a, b in zip(spectrum, spectrum[1:])):
        raise BenchError(f"{folder}/spectrum.txt has too few or unordered frequencies")
    return spectrum


# Model

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model/miclockin.sv", ROOT / "rtl/sar_search.sv", ROOT / "rtl/quadrature.sv",
               ROOT / "benches/channel_model.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog could not compile the model: {done.stderr.strip()[:300]}")
    return folder / "model.vvp"


def model_reading(model, folder, params, applied, conditions, amplitude=None, noise=None):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = ["vvp", "-n", str(model), f"+params={params}", f"+phase={applied}",
                 f"+fexc={conditions['fexc']:.12g}", f"+ferr={conditions['ferr']:.12g}",
                 f"+restarts={int(conditions['restarts'])}"]
    if amplitude is not None:
        arguments.append(f"+amp={amplitude}")
    if noise is not None:
        arguments.append(f"+noise={noise}")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "final_code" not in done.stdout:
        raise BenchError(f"the model stopped: {(done.stdout + done.stderr).strip()[-300:]}")
    try:
        return phase.extract(folder / "outputs.txt", folder / "segments.txt", applied)
    except phase.PhaseError as error:
        raise BenchError(f"model phase extraction: {error}") from None


def noise_record(spectrum, seed, path, fexc):
    """A seeded noise current with the one-sided density of the spectrum (A/rtHz) between its end frequencies."""
    import numpy

    period = 1.0 / fexc
    step = min(NOISE_STEP * period, 1.0 / (NOISE_TOP_STEPS * spectrum[-1][0]))
    count = round(NOISE_RECORD * period / step)
    frequency = numpy.fft.rfftfreq(count, step)
    spacing = frequency[1]
    known_f = numpy.log([f for f, _ in spectrum])
    known_d = numpy.log([d for _, d in spectrum])
    inside = (frequency >= spectrum[0][0]) & (frequency <= spectrum[-1][0])
    density = numpy.zeros_like(frequency)
    density[inside] = numpy.exp(numpy.interp(numpy.log(frequency[inside]), known_f, known_d))
    # A bin of random complex amplitude (count/2) sqrt(S df) (a + jb) gives the variance S df after irfft.
    generator = numpy.random.default_rng(seed)
    bins = (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    bins *= count / 2 * density * math.sqrt(spacing)
    record = numpy.fft.irfft(bins, count)[: round(NOISE_WRITTEN * period / step)]
    with open(path, "w") as handle:
        handle.write(f"step {step:.9e}\n")
        handle.write("\n".join(f"{value:.9e}" for value in record) + "\n")
    return float(numpy.sqrt(numpy.sum(density[inside] ** 2) * spacing))


def model_figures(run, header, netlist, cells, transistor_error, conditions, seeds=PRECISION_SEEDS):
    folder = run / "model"
    found = parameters(run, header, netlist, cells, conditions["fexc"])
    params = folder / "parameters.txt"
    folder.mkdir(parents=True, exist_ok=True)
    params.write_text("# block figures of this corner, from benches/channel.py\n"
                      + "".join(f"{name} {value:.12e}\n" for name, value in found.items()))
    model = compile_model(folder)
    figures = {}

    # agreement at the transistors' 30 degrees
    reading = model_reading(model, folder / "applied30", params, APPLIED, conditions)
    figures["model_phase_err_deg"] = reading["phase_err_deg"]
    if transistor_error is not None:
        figures["model_agreement_deg"] = abs(reading["phase_err_deg"] - transistor_error)

    # phase error over 0 to 90 degrees, a figure of the deck's own 150 kHz, which CI's time leaves
    # out at other frequencies
    if conditions == DRIVER_PARAMETERS:
        errors = [model_reading(model, folder / f"applied{int(applied)}", params, applied, conditions)["phase_err_deg"]
                  for applied in SWEEP]
        figures["model_nonlinearity_deg"] = max(map(abs, errors))
        (folder / "sweep.txt").write_text("applied_deg phase_err_deg\n"
                                          + "".join(f"{a:g} {e:.6f}\n" for a, e in zip(SWEEP, errors)))

    # largest error over 0 to 90 degrees with the LED driver 1% fast and 1% slow, restarted before
    # each reading, at the run's excitation frequency
    if conditions["ferr"] == 0 and conditions["restarts"] == 1:
        rows = []
        for ferr in SWEEP_ERRORS:
            shifted = dict(conditions, ferr=ferr)
            rows += [(ferr, applied, model_reading(model, folder / f"ferr{ferr:+g}_applied{int(applied)}", params,
                                                   applied, shifted)["phase_err_deg"]) for applied in SWEEP]
        figures["model_ferr_sweep_deg"] = max(abs(error) for _, _, error in rows)
        (folder / "ferr_sweep.txt").write_text("ferr applied_deg phase_err_deg\n"
                                               + "".join(f"{f:g} {a:g} {e:.6f}\n" for f, a, e in rows))

    # sigma at 100 nA peak with the noise of this corner's .noise run
    spectrum = noise_spectrum(run, header, netlist, cells)
    results = []
    for seed in range(1, seeds + 1):
        record = folder / f"noise{seed}.txt"
        rms = noise_record(spectrum, seed, record, conditions["fexc"])
        results.append(model_reading(model, folder / f"noise{seed}", params, APPLIED, conditions,
                                     PRECISION_AMPLITUDE, record)["phase_err_deg"])
        record.unlink()
    figures["model_precision_deg"] = statistics.stdev(results)
    (folder / "precision.txt").write_text("seed phase_err_deg\n"
                                          + "".join(f"{n} {e:.6f}\n" for n, e in enumerate(results, 1)))
    figures["model_noise_rms_na"] = 1e9 * rms
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-only", action="store_true", help="block runs and model, no transistor channel")
    parser.add_argument("--transistors-only", action="store_true", help="the transistor channel alone, no model")
    parser.add_argument("--sensing", type=int, choices=(1, 2, 3),
                        help="sensing readings of the transistor run (default: the deck's 30, 60 and 90 degrees)")
    parser.add_argument("--per-finger", action="store_true",
                        help="simulate the extracted netlist as written, every finger a device of its own")
    parser.add_argument("--seeds", type=int, default=PRECISION_SEEDS,
                        help=f"noisy model readings for model_precision_deg (default {PRECISION_SEEDS})")
    arguments = parser.parse_args()
    if arguments.seeds < 2:
        parser.error("--seeds needs two readings or more for a sigma")
    if arguments.model_only and (arguments.transistors_only or arguments.sensing):
        parser.error("--model-only runs no transistor channel")
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        run = Path(environment("SIGNOFF_DIR"))
        cells = own_cells(netlist)
        if not arguments.per_finger:
            netlist = merged_netlist(netlist, run)
        taken = set(CORNER_PARAMETERS) | set(DRIVER_PARAMETERS)
        changed = sorted(name for name in deck_parameters() - taken if os.environ.get(f"SIGNOFF_{name.upper()}"))
        conditions = {name: driver(name) for name in DRIVER_PARAMETERS}
        figures = {}
        transistor_error = None
        if not arguments.model_only:
            figures |= channel(run, header, netlist, cells, arguments.sensing)
            transistor_error = figures["phase_err_deg"]
        # The model reads the base conditions and the LED driver's only, so a mismatch sample or
        # another changed condition skips it.
        if arguments.transistors_only:
            print("channel: model not run (--transistors-only)", file=sys.stderr)
        elif os.environ.get("SIGNOFF_SEED") or changed:
            print(f"channel: model not run at this point ({', '.join(changed) or 'mismatch sample'})", file=sys.stderr)
        else:
            figures |= model_figures(run, header, netlist, cells, transistor_error, conditions, arguments.seeds)
    except BenchError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
