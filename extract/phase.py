#!/usr/bin/env python3
"""Phase of a reference and a sensing reading from the channel's I and Q outputs."""

import argparse
import bisect
import math
import re
import sys

READINGS = ("ref", "sens", "sens2", "sens3")
REQUIRED = ("ref", "sens")
# Segments with both clocks as they are or inverted, and the same with both clocks a quarter period late
HALVES = ("normal", "inverted")
TURNED = ("turned_normal", "turned_inverted")
WINDOWS = tuple(f"{reading}_{half}" for reading in READINGS for half in HALVES + TURNED)

# Figure names of the sensing readings
FIGURE_OF = {"sens": "phase", "sens2": "phase2", "sens3": "phase3"}
COLUMNS = {"time": ("time",), "outi": ("v(outi)", "outi"), "outq": ("v(outq)", "outq")}

# Whole cycles to within this fraction of a cycle
CYCLE_TOLERANCE = 1e-6

# wrdata writes nine significant digits, so a smaller difference is no signal
ZERO_AMPLITUDE = 1e-9

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class PhaseError(Exception):
    pass


def parse_number(token, where):
    if not NUMBER.fullmatch(token):
        if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise PhaseError(f"{where}: value {token!r} is not finite")
        raise PhaseError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise PhaseError(f"{where}: value {token!r} is not finite")
    return value


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise PhaseError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PhaseError(f"{path}: not a text file") from None


def read_outputs(path):
    """Return time, I and Q columns of a wrdata file with a header line."""
    numbered = [(number, line.split()) for number, line in enumerate(read_lines(path), 1)]
    numbered = [(number, tokens) for number, tokens in numbered if tokens]
    if not numbered:
        raise PhaseError(f"{path}: empty, no header line")

    header_number, header = numbered[0]
    names = [token.lower() for token in header]
    if NUMBER.fullmatch(header[0]):
        raise PhaseError(f"{path}:{header_number}: no header line naming the columns")

    index = {}
    for key, aliases in COLUMNS.items():
        found = [position for position, name in enumerate(names) if name in aliases]
        if not found:
            raise PhaseError(f"{path}:{header_number}: header has no column {aliases[0]}")
        if len(found) > 1:
            raise PhaseError(f"{path}:{header_number}: header names {aliases[0]} twice")
        index[key] = found[0]

    time, outi, outq = [], [], []
    for number, tokens in numbered[1:]:
        where = f"{path}:{number}"
        if len(tokens) != len(header):
            raise PhaseError(f"{where}: expected {len(header)} values, found {len(tokens)}")
        values = [parse_number(token, where) for token in tokens]
        # ngspice can print two points a few femtoseconds apart with one time. Such a
        # pair spans nothing, so it adds nothing to a window's mean.
        if time and values[index["time"]] < time[-1]:
            raise PhaseError(f"{where}: time goes backwards")
        time.append(values[index["time"]])
        outi.append(values[index["outi"]])
        outq.append(values[index["outq"]])

    if len(time) < 2:
        raise PhaseError(f"{path}: fewer than two data rows")
    return time, outi, outq


def single_value(tokens, where, unit, current):
    """The number of a 'NAME VALUE' line that may come once."""
    if len(tokens) != 2:
        raise PhaseError(f"{where}: expected '{tokens[0]} {unit}'")
    if current is not None:
        raise PhaseError(f"{where}: {tokens[0]} given twice")
    return parse_number(tokens[1], where)


def read_segments(path):
    """Return fexc, the Q windows' shift, the averaging windows and the applied phases from the bench's segment file.

    Each half (ref_normal, ref_inverted, sens_normal, ...) may have many windows. The reference
    and the first sensing reading must be there; sens2 and sens3 are further sensing readings. A
    reading may also have turned halves (ref_turned_normal, ref_turned_inverted), whose segments
    run both clocks a quarter period late, and then needs both. The Q windows are the I windows
    moved by qshift cycles, because CLKQ follows CLKI, inversions and turns included, by a quarter
    period. An 'applied READING DEGREES' line gives a sensing reading's applied phase.
    """
    fexc = None
    qshift = None
    lines = []
    applied = {}
    for number, line in enumerate(read_lines(path), 1):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}:{number}"

        if tokens[0] == "fexc":
            fexc = single_value(tokens, where, "HZ", fexc)
            if fexc <= 0:
                raise PhaseError(f"{where}: fexc must be positive")

        elif tokens[0] == "qshift":
            qshift = single_value(tokens, where, "CYCLES", qshift)
            if not 0 <= qshift < 1:
                raise PhaseError(f"{where}: qshift must lie in [0, 1) cycles")

        elif tokens[0] == "applied":
            if len(tokens) != 3:
                raise PhaseError(f"{where}: expected 'applied READING DEGREES'")
            if tokens[1] not in FIGURE_OF:
                raise PhaseError(f"{where}: unknown sensing reading {tokens[1]!r}")
            if tokens[1] in applied:
                raise PhaseError(f"{where}: applied phase of {tokens[1]} given twice")
            applied[tokens[1]] = parse_number(tokens[2], where)

        elif tokens[0] in ("window", "cycles"):
            kind = tokens[0]
            if len(tokens) != 4:
                raise PhaseError(f"{where}: expected '{kind} NAME START STOP'")
            name = tokens[1]
            if name not in WINDOWS:
                raise PhaseError(f"{where}: unknown window {name!r}")
            start = parse_number(tokens[2], where)
            stop = parse_number(tokens[3], where)
            if stop <= start:
                raise PhaseError(f"{where}: window {name} stops before it starts")
            lines.append((where, name, start, stop, kind))

        else:
            raise PhaseError(f"{where}: unknown line {tokens[0]!r}")

    if fexc is None:
        raise PhaseError(f"{path}: no fexc line")
    present = {line[1] for line in lines}
    wanted = []
    for reading in READINGS:
        if reading in REQUIRED or any(f"{reading}_{other}" in present for other in HALVES + TURNED):
            wanted += [f"{reading}_{half}" for half in HALVES]
        if any(f"{reading}_{other}" in present for other in TURNED):
            wanted += [f"{reading}_{half}" for half in TURNED]
    missing = [name for name in wanted if name not in present]
    if missing:
        raise PhaseError(f"{path}: no window {', '.join(missing)}")
    unread = [reading for reading in applied if f"{reading}_normal" not in present]
    if unread:
        raise PhaseError(f"{path}: applied phase for {', '.join(unread)}, which has no windows")

    # A cycles line counts whole excitation periods from time zero, which a
    # deck can print exactly where its echo keeps only six digits of a time.
    windows = {name: [] for name in wanted}
    placed = []
    for where, name, start, stop, kind in lines:
        if kind == "cycles":
            for count in (start, stop):
                if count != round(count):
                    raise PhaseError(f"{where}: window {name} starts or stops at {count} cycles, "
                                     "not a whole number")
            start, stop = start / fexc, stop / fexc
        for other, other_start, other_stop in placed:
            if start < other_stop and other_start < stop:
                same = abs(start - other_start) < 1e-6 / fexc and abs(stop - other_stop) < 1e-6 / fexc
                if same and other == name:
                    raise PhaseError(f"{where}: window {name} given twice")
                raise PhaseError(f"{where}: window {name} overlaps a window of {other}")
        placed.append((name, start, stop))
        windows[name].append((start, stop))
    return fexc, (qshift or 0.0) / fexc, windows, applied


def interpolate(time, values, at):
    position = min(max(bisect.bisect_right(time, at) - 1, 0), len(time) - 2)
    t0, t1 = time[position], time[position + 1]
    v0, v1 = values[position], values[position + 1]
    if t1 == t0:
        return v1
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def window_mean(time, values, start, stop):
    """Trapezoidal mean over [start, stop], linear between samples."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    xs = [start] + time[first:last] + [stop]
    ys = [interpolate(time, values, start)] + values[first:last] + [interpolate(time, values, stop)]
    area = math.fsum((xs[k + 1] - xs[k]) * (ys[k] + ys[k + 1]) for k in range(len(xs) - 1))
    return area / (2.0 * (stop - start))


def wrap(degrees):
    wrapped = math.fmod(degrees, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def compute(time, outi, outq, fexc, qshift, windows, applied=None):
    """Return the figures as an ordered dict of name to value.

    applied maps a sensing reading (sens, sens2, sens3) to its applied phase in degrees; a
    reading with one gets an error figure.
    """
    applied = applied or {}

    # Window checks
    for name in windows:
        for start, stop in windows[name]:
            if start < time[0] or stop + qshift > time[-1]:
                raise PhaseError(
                    f"window {name} ({start:.6e} to {stop + qshift:.6e} s) lies outside the data "
                    f"({time[0]:.6e} to {time[-1]:.6e} s)")
            cycles = (stop - start) * fexc
            if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
                raise PhaseError(f"window {name} spans {cycles:.9f} cycles, not a whole number")

    # Means of each half over all its windows, weighted by their lengths
    means = {}
    for name in windows:
        length = math.fsum(stop - start for start, stop in windows[name])
        mean_i = math.fsum(window_mean(time, outi, start, stop) * (stop - start)
                           for start, stop in windows[name]) / length
        mean_q = math.fsum(window_mean(time, outq, start + qshift, stop + qshift) * (stop - start)
                           for start, stop in windows[name]) / length
        means[name] = (mean_i, mean_q)

    # Normal minus inverted
    # In a turned segment OUTI carries Q and OUTQ carries minus I, so each of I and Q is read
    # through both paths, and the two kinds of segment count alike.
    readings = {}
    for reading in [reading for reading in READINGS if f"{reading}_normal" in windows]:
        groups = [f"{reading}_"] + ([f"{reading}_turned_"] if f"{reading}_turned_normal" in windows else [])
        steps = [[means[group + "normal"][k] - means[group + "inverted"][k] for k in (0, 1)]
                 for group in groups]
        delta_i, delta_q = steps[0]
        if len(steps) == 2:
            delta_i = (delta_i - steps[1][1]) / 2.0
            delta_q = (delta_q + steps[1][0]) / 2.0
        if math.hypot(delta_i, delta_q) < ZERO_AMPLITUDE:
            raise PhaseError(f"{reading} reading has zero amplitude")
        halves = [means[group + half] for group in groups for half in ("normal", "inverted")]
        readings[reading] = {
            "phase": math.degrees(math.atan2(delta_q, delta_i)),
            "amplitude": math.hypot(delta_i, delta_q),
            "level_i": math.fsum(mean[0] for mean in halves) / len(halves),
            "level_q": math.fsum(mean[1] for mean in halves) / len(halves),
        }

    ref, sens = readings["ref"], readings["sens"]
    figures = {
        "phase_ref_deg": ref["phase"],
        "phase_sens_deg": sens["phase"],
    }
    for reading, name in FIGURE_OF.items():
        if reading in readings:
            figures[f"{name}_deg"] = wrap(readings[reading]["phase"] - ref["phase"])
            if reading in applied:
                figures[f"{name}_err_deg"] = wrap(figures[f"{name}_deg"] - applied[reading])
    figures["amplitude_mv"] = 1e3 * ref["amplitude"]

    # Half the level change from the reference reading to the sensing reading
    figures["level_drift_i_mv"] = 1e3 * (sens["level_i"] - ref["level_i"]) / 2.0
    figures["level_drift_q_mv"] = 1e3 * (sens["level_q"] - ref["level_q"]) / 2.0
    return figures


def extract(data_path, segments_path, applied=None):
    """Figures of a run; applied, when given, is the first sensing reading's phase and overrides the file's."""
    time, outi, outq = read_outputs(data_path)
    fexc, qshift, windows, phases = read_segments(segments_path)
    if applied is not None:
        phases["sens"] = applied
    return compute(time, outi, outq, fexc, qshift, windows, phases)


def format_figures(figures):
    return "".join(f"{name} = {value:.6f}\n" for name, value in figures.items())


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PhaseError(message)


def main(argv=None):
    parser = Parser(prog="phase", description=__doc__)
    parser.add_argument("--data", required=True, help="wrdata file with time, v(outi) and v(outq)")
    parser.add_argument("--segments", required=True, help="fexc and window lines from the bench")
    parser.add_argument("--applied", help="applied phase of the first sensing reading in degrees, over the file's")
    try:
        arguments = parser.parse_args(argv)
        applied = None
        if arguments.applied is not None:
            applied = parse_number(arguments.applied, "--applied")
        figures = extract(arguments.data, arguments.segments, applied)
    except PhaseError as error:
        print(f"phase: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
