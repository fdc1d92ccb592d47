#!/usr/bin/env python3
"""Share of each block in the channel's input-referred noise, and the phase sigma that its spectrum gives."""

import argparse
import bisect
import math
import re
import sys

# Splits out of their block, because the budget names them apart
# Rf's legs are XRF1 to XRF8 in the schematic. The extracted TIA numbers its devices, so there
# every rppd under the TIA counts as Rf, which takes Rz's small share in with it.
SEPARATE = {"xtia.xrf": "tia_rf"}
SEPARATE_RESISTORS = {"xtia": "tia_rf"}

MINOR_SHARE = 1e-3

# The device totals must add up to the analysis' own total within this fraction
SUM_TOLERANCE = 0.01

LINE = re.compile(r"^\s*(\S.*?)\s+=\s+(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_summary(path):
    """Return the name-to-value pairs of a 'print all' dump of one noise point."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NoiseError(f"{path}: not a text file") from None

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not a 'name = value' line")
        # generator names of the resistor model contain blanks
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {token!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {token!r} is not a noise density")
        # ngspice prints some generator names twice, the first time as zero
        if name in values and 0.0 not in (value, values[name]) and value != values[name]:
            raise NoiseError(f"{path}:{number}: {name} given twice with different values")
        values[name] = max(value, values.get(name, 0.0))
    return values


def device_totals(values):
    """Keep one entry a device: drop generator entries whose device is listed too."""
    names = {name[len("onoise_"):] for name in values if name.startswith("onoise_")}
    names.discard("spectrum")
    devices = {}
    for name in names:
        parent = name
        is_generator = False
        while "_" in parent:
            parent = parent.rsplit("_", 1)[0]
            if parent in names:
                is_generator = True
                break
        if not is_generator:
            devices[name] = values["onoise_" + name]
    return devices


def block_of(device, top):
    """Block name of a device path such as n.xdut.xtia.xm1.nsg13_lv_nmos."""
    parts = device.split(".")
    if parts[0] in ("n", "r", "c", "v", "i") and len(parts) > 1:
        parts = parts[1:]
    if parts[0] != top or len(parts) < 3:
        return "bench"
    inner = ".".join(parts[1:3]).rstrip("0123456789")
    if inner in SEPARATE:
        return SEPARATE[inner]
    if parts[-1] == "nr1" and parts[1] in SEPARATE_RESISTORS and not re.fullmatch(r"x[a-z]\w*", parts[2]):
        return SEPARATE_RESISTORS[parts[1]]
    return parts[1].removeprefix("x")


def shares(values, top):
    for key in ("inoise_spectrum", "onoise_spectrum"):
        if key not in values:
            raise NoiseError(f"no {key} in the summary")
    input_noise = values["inoise_spectrum"]
    output_noise = values["onoise_spectrum"]
    if input_noise <= 0 or output_noise <= 0:
        raise NoiseError("the summary's total noise is zero")
    gain = output_noise / input_noise

    devices = device_totals(values)
    if not devices:
        raise NoiseError("the summary lists no device")
    total = math.fsum(value * value for value in devices.values())
    if abs(math.sqrt(total) / output_noise - 1.0) > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {math.sqrt(total):.4e} V/rtHz, "
                         f"not the total {output_noise:.4e}")

    blocks = {}
    for device, value in devices.items():
        block = block_of(device, top)
        blocks[block] = blocks.get(block, 0.0) + value * value

    # Blocks under a thousandth of the noise power go together as "other"
    figures = {}
    other = 0.0
    for block in sorted(blocks, key=lambda name: -blocks[name]):
        if blocks[block] < MINOR_SHARE * total:
            other += blocks[block]
            continue
        figures[f"noise_{block}_pa_rthz"] = 1e12 * math.sqrt(blocks[block]) / gain
        figures[f"noise_{block}_share_pct"] = 100.0 * blocks[block] / total
    figures["noise_other_share_pct"] = 100.0 * other / total
    return figures


def read_spectrum(path):
    """Return frequency and input-referred density columns of a wrdata file with a header."""
    try:
        with open(path, encoding="utf-8") as handle:
            rows = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NoiseError(f"{path}: not a text file") from None
    if not rows or rows[0][0] != "frequency" or "inoise_spectrum" not in rows[0]:
        raise NoiseError(f"{path}: no header naming frequency and inoise_spectrum")
    column = rows[0].index("inoise_spectrum")
    frequency, density = [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise NoiseError(f"{path}:{number}: expected {len(rows[0])} values, found {len(row)}")
        try:
            values = [float(token) for token in row]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise NoiseError(f"{path}:{number}: values must be finite and positive")
        if frequency and values[0] <= frequency[-1]:
            raise NoiseError(f"{path}:{number}: frequency does not increase")
        frequency.append(values[0])
        density.append(values[column])
    if len(frequency) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    return frequency, density


def reading_weight(fexc, segment, settling, pattern, per_cycle, turns=""):
    """Weights in 1/s that turn the TIA input current into a reading's I and Q differences.

    The hold mixer is taken as a multiplier by its clock (1 while high, 0 while low) whose
    filter output is averaged. A normal window adds 2 clock(t) / T, an inverted one subtracts
    2 clock(t) / T, where T is the length of all normal (or inverted) windows of its kind together,
    so a sine of peak A gives (4/pi) A cos(phase). CLKQ is CLKI a quarter period later and Q's
    windows follow it. In a turned segment (T in turns) both clocks run a quarter period late, OUTI
    reads Q and OUTQ minus I, and each difference is the mean of its reading on the two paths.
    """
    turns = turns or "." * len(pattern)
    step = 1.0 / (fexc * per_cycle)
    count = segment * len(pattern) * per_cycle + per_cycle // 4
    lengths = {}
    for state, turn in zip(pattern, turns):
        lengths[state, turn] = lengths.get((state, turn), 0.0) + (segment - settling) / fexc
    parts = {(output, turn): [0.0] * count for output in "IQ" for turn in set(turns)}
    for index in range(count):
        for output, delay in (("I", 0.0), ("Q", 0.25)):
            cycles = (index + 0.5) / per_cycle - delay
            position = int(cycles // segment)
            if cycles < 0 or position >= len(pattern) or cycles % segment < settling:
                continue
            state, turn = pattern[position], turns[position]
            high = (cycles - 0.25 * (turn == "T")) % 1.0 < 0.5
            if state == "N":
                parts[output, turn][index] = 2.0 * high / lengths[state, turn]
            else:
                parts[output, turn][index] = -2.0 * (not high) / lengths[state, turn]
    if "T" not in turns:
        return step, parts["I", "."], parts["Q", "."]
    weight_i = [(plain - turned) / 2.0 for plain, turned in zip(parts["I", "."], parts["Q", "T"])]
    weight_q = [(plain + turned) / 2.0 for plain, turned in zip(parts["Q", "."], parts["I", "T"])]
    return step, weight_i, weight_q


def variance(frequency, density, step, weight):
    """Variance of the weighted sum of a noise of this one-sided spectrum, over the spectrum's band."""
    # Fourier transform on a grid eight times finer than the reading
    points = 8 * len(weight)
    resolution = 1.0 / (points * step)
    logs = [math.log(value) for value in frequency]
    log_density = [math.log(value) for value in density]
    total = 0.0
    first = max(1, math.ceil(frequency[0] / resolution))
    last = min(points // 2, math.floor(frequency[-1] / resolution))
    times = [(index + 0.5) * step for index in range(len(weight))]
    active = [(time, value) for time, value in zip(times, weight) if value]
    for bin_index in range(first, last + 1):
        at = bin_index * resolution
        omega = 2 * math.pi * at
        real = math.fsum(value * math.cos(omega * time) for time, value in active) * step
        imaginary = math.fsum(value * math.sin(omega * time) for time, value in active) * step
        position = min(max(bisect.bisect_right(frequency, at) - 1, 0), len(frequency) - 2)
        share = (math.log(at) - logs[position]) / (logs[position + 1] - logs[position])
        level = math.exp(log_density[position] * (1 - share) + log_density[position + 1] * share)
        total += level * level * (real * real + imaginary * imaginary) * resolution
    return total


def precision(frequency, density, fexc, segment, settling, pattern, peak, per_cycle=32, turns=""):
    """Phase sigma in degrees of sensing minus reference from an input-referred spectrum.

    The variance of each of a reading's differences is the spectrum weighted by the squared
    Fourier transform of its weight, over the spectrum's own band, and the phase takes the mean
    of the two, as it would at a phase drawn at random. The two readings are taken as independent.
    """
    if not pattern or set(pattern) - {"N", "I"} or "N" not in pattern or "I" not in pattern:
        raise NoiseError(f"pattern {pattern!r} must hold N and I segments only, and both")
    if turns and (len(turns) != len(pattern) or set(turns) - {"T", "."}):
        raise NoiseError(f"turns {turns!r} must give T or . for each of the {len(pattern)} segments")
    if turns and "T" in turns:
        for turn in "T.":
            kinds = {pattern[k] for k in range(len(pattern)) if turns[k] == turn}
            if kinds != {"N", "I"}:
                raise NoiseError(f"turns {turns!r} leave the {'turned' if turn == 'T' else 'plain'} "
                                 "segments without both N and I")
    if not 0 <= settling < segment:
        raise NoiseError("the settling cycles must be fewer than a segment's")
    step, weight_i, weight_q = reading_weight(fexc, segment, settling, pattern, per_cycle, turns)
    mean = (variance(frequency, density, step, weight_i) + variance(frequency, density, step, weight_q)) / 2
    reading = math.sqrt(mean) / (4 / math.pi * peak)
    return math.degrees(reading) * math.sqrt(2)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise NoiseError(message)


def main(argv=None):
    parser = Parser(prog="noise", description=__doc__)
    parser.add_argument("--contributions", required=True, help="'print all' of a one-point noise analysis")
    parser.add_argument("--top", default="xdut", help="instance name of the channel in the bench")
    parser.add_argument("--spectrum", help="wrdata of inoise_spectrum over frequency, for the precision estimate")
    parser.add_argument("--fexc", type=float, default=150e3, help="excitation frequency, Hz")
    parser.add_argument("--segment", type=int, default=4, help="cycles of one normal or inverted segment")
    parser.add_argument("--settling", type=int, default=1, help="cycles at the start of a segment left out")
    parser.add_argument("--pattern", default="NNIIIINN", help="order of normal (N) and inverted (I) segments")
    parser.add_argument("--turns", default="T..TT..T", help="segments with both clocks a quarter period late (T)")
    parser.add_argument("--peak", type=float, default=100e-9, help="peak photodiode AC current, A")
    try:
        arguments = parser.parse_args(argv)
        figures = shares(read_summary(arguments.contributions), arguments.top)
        if arguments.spectrum:
            frequency, density = read_spectrum(arguments.spectrum)
            figures["precision_estimate_deg"] = precision(frequency, density, arguments.fexc,
                                                          arguments.segment, arguments.settling,
                                                          arguments.pattern, arguments.peak,
                                                          turns=arguments.turns)
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
