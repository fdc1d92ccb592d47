"""Tests of the phase extraction."""

import cmath
import math
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "extract", "phase.py")
sys.path.insert(0, os.path.join(ROOT, "extract"))

import phase  # noqa: E402

FEXC = 150e3
PERIOD = 1.0 / FEXC
FIRST_READING = 47
SEGMENT = 4
SETTLING = 1
PATTERN = "NNIIIINN"
TURNS = "T..TT..T"
READING = SEGMENT * len(PATTERN)
READINGS_APART = READING + SEGMENT
SWITCH = PERIOD / 8
TAU = 2e-6
LEVEL = 0.6
AMPLITUDE = 0.04
TOLERANCE_DEG = 0.01
FIGURE = re.compile(r"^\s*\w+\s*=", re.MULTILINE)


def run_windows(segment=SEGMENT, settling=SETTLING, sensing=1, turns=TURNS, turned_names=True):
    """The bench's averaging windows in whole cycles, as (name, first, last)."""
    windows = []
    apart = segment * (len(PATTERN) + 1)
    names = ["ref", "sens", "sens2", "sens3"][: sensing + 1]
    for count, reading in enumerate(names):
        first = FIRST_READING + count * apart
        for index, state in enumerate(PATTERN):
            start = first + index * segment
            half = "normal" if state == "N" else "inverted"
            if turns[index] == "T" and turned_names:
                half = "turned_" + half
            windows.append((f"{reading}_{half}", start + settling, start + segment))
    return windows


def filter_gain():
    """Cycle mean of the hold filter for a unit sine, as a complex gain.

    A sine A sin(wt - phi) gives a mean of A |H| cos(phi - arg H) on the I
    output in the steady state. We get it from the periodic solution of an RC
    that tracks for the first half period and holds for the second.
    """
    omega = 2 * math.pi * FEXC
    decay = math.exp(-PERIOD / (2 * TAU))
    hold = 2 * TAU / PERIOD + (1 + decay) / (2 * (1 - decay))
    return complex(1 / math.pi, hold) / complex(1, omega * TAU)


def synthetic_run(
    directory,
    reference_deg=14.0,
    applied_deg=30.0,
    further_deg=(),
    applied_lines=None,
    frequency_error=0.0,
    input_slope=0.0,
    q_slope=0.0,
    q_gain=1.0,
    q_sign=1.0,
    q_leads=False,
    q_skew=0.0,
    turns=TURNS,
    turned_names=True,
    swap_columns=False,
    swap_sensing_halves=False,
    segment=SEGMENT,
    settling=SETTLING,
    seed=1,
):
    """Write outputs.txt and segments.txt of a modelled channel and return their paths.

    The photodiode signal is a sine with a DC level and an optional linear
    drift. Each output is an RC that tracks the signal while its clock is high
    and holds while it is low, solved exactly between clock edges. CLKI is
    inverted an eighth of a period into each inverted segment and back into each
    normal one, runs a quarter period late through each turned segment (T in turns),
    and CLKQ is CLKI a quarter period later, inversions and turns included, and
    q_skew periods later still. Both readings follow inverted cycles, so that they
    start alike.
    The first sensing reading lags the reference by applied_deg from a cycle into the gap
    between the readings on, and each further reading by its phase in further_deg.
    applied_lines, when given, are the phases that segments.txt states for the
    sensing readings. Longer segments than the bench's serve the tests that compare
    with the steady state.
    """
    reading_length = segment * len(PATTERN)
    readings_apart = reading_length + segment
    omega = 2 * math.pi * FEXC * (1 + frequency_error)
    lag = math.atan(omega * TAU)
    sine_gain = 1 / math.hypot(1, omega * TAU)
    phases = [applied_deg, *further_deg]
    switches = [(FIRST_READING + count * readings_apart + reading_length + 1) * PERIOD + SWITCH
                for count in range(len(phases))]
    stop_time = (FIRST_READING + len(phases) * readings_apart + reading_length + 2) * PERIOD

    def signal_phase(t):
        passed = sum(t >= switch for switch in switches)
        shift = reference_deg + (phases[passed - 1] if passed else 0.0)
        return math.radians(shift)

    def segment_state(t):
        cycle = (t - SWITCH) / PERIOD - FIRST_READING
        reading = min(max(math.floor(cycle / readings_apart), 0), len(phases))
        count = math.floor((cycle - reading * readings_apart) / segment)
        if count < 0 or count >= len(PATTERN):
            return True, False
        state = PATTERN[count] == "I"
        if reading >= 1 and swap_sensing_halves:
            state = not state
        return state, turns[count] == "T"

    def clock_high(t, quarter):
        delayed = t - quarter * PERIOD / 4
        inverted, turned = segment_state(delayed)
        high = ((delayed - turned * PERIOD / 4) * FEXC) % 1.0 < 0.5
        return high != inverted

    def steady(t, shift):
        return (LEVEL + input_slope * (t - TAU)
                + AMPLITUDE * sine_gain * math.sin(omega * t - shift - lag))

    # Time grid: random steps plus every clock and inversion edge, as ngspice places breakpoints
    eighth = PERIOD / 8
    generator = random.Random(seed)
    edges = [k * eighth for k in range(int(stop_time / eighth) + 1)]
    grid = list(edges)
    t = generator.uniform(20e-9, 150e-9)
    while t < edges[-1]:
        if abs(t - round(t / eighth) * eighth) > 5e-9:
            grid.append(t)
        t += generator.uniform(20e-9, 150e-9)
    grid.sort()

    # Hold filters
    q_quarter = (-1 if q_leads else 1) + q_skew
    out_i = [LEVEL]
    out_q = [LEVEL]
    for t0, t1 in zip(grid, grid[1:]):
        middle = 0.5 * (t0 + t1)
        shift = signal_phase(middle)
        decay = math.exp(-(t1 - t0) / TAU)
        for output, quarter in ((out_i, 0), (out_q, q_quarter)):
            value = output[-1]
            if clock_high(middle, quarter):
                value = steady(t1, shift) + (value - steady(t0, shift)) * decay
            output.append(value)

    rows = []
    for t, i_value, q_value in zip(grid, out_i, out_q):
        q_value = q_sign * q_gain * (q_value + q_slope * t)
        rows.append((t, i_value, q_value))

    names = ["time", "v(outi)", "v(outq)"]
    if swap_columns:
        names = ["time", "v(outq)", "v(outi)"]
    data_path = os.path.join(directory, "outputs.txt")
    with open(data_path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for t, i_value, q_value in rows:
            handle.write(f" {t:.15e}  {i_value:.12e}  {q_value:.12e} \n")

    segments_path = os.path.join(directory, "segments.txt")
    with open(segments_path, "w") as handle:
        handle.write(f"fexc {FEXC:.0f}\nqshift 0.25\n")
        for name, first, last in run_windows(segment, settling, len(phases), turns, turned_names):
            handle.write(f"cycles {name} {first} {last}\n")
        for name, value in zip(("sens", "sens2", "sens3"), applied_lines or ()):
            handle.write(f"applied {name} {value:g}\n")
    return data_path, segments_path


def reading_centres_apart(windows):
    def centre(reading):
        spans = [span for name in windows if name.startswith(reading) for span in windows[name]]
        return sum(start + stop for start, stop in spans) / (2 * len(spans))
    return centre("sens") - centre("ref")


def run_command(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments],
                          capture_output=True, text=True, timeout=60)


class KnownPhase(unittest.TestCase):

    def figures(self, **options):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, **options)
            return phase.extract(data, segments, applied=30.0)

    def test_applied_phase_comes_back(self):
        for reference in (14.0, 165.0, -100.0):
            with self.subTest(reference_deg=reference):
                figures = self.figures(reference_deg=reference)
                self.assertLess(abs(figures["phase_err_deg"]), TOLERANCE_DEG)

    def test_reference_phase_is_the_rotation_less_the_filter_lag(self):
        # Settled segments read the steady state. The trapezoid on this grid reads the
        # absolute phase about 0.012 degree low, so only the difference of the readings
        # gets the tight tolerance.
        figures = self.figures(segment=12, settling=8)
        expected = 14.0 - math.degrees(cmath.phase(filter_gain()))
        self.assertLess(abs(figures["phase_ref_deg"] - expected), 0.05)

    def test_each_mistake_moves_the_answer_out_of_tolerance(self):
        mistakes = {
            "i and q swapped": {"swap_columns": True},
            "q sign swapped": {"q_sign": -1.0},
            "q clock leads i": {"q_leads": True},
            "sensing halves swapped": {"swap_sensing_halves": True},
        }
        for name, options in mistakes.items():
            with self.subTest(mistake=name):
                figures = self.figures(**options)
                self.assertGreater(abs(figures["phase_err_deg"]), 100 * TOLERANCE_DEG)

    def test_q_gain_matters_without_turns_only(self):
        # A reading without turned segments reads Q through the Q path alone, so a Q gain of 2
        # moves the phase by tens of degrees. With them I and Q each take both paths' gains, and
        # only the paths' different settling after the turns is left.
        plain = self.figures(q_gain=2.0, turns="........")["phase_err_deg"]
        turned = self.figures(q_gain=2.0)["phase_err_deg"]
        self.assertGreater(abs(plain), 100 * TOLERANCE_DEG)
        self.assertLess(abs(turned), 0.01 * abs(plain))

    def test_q_windows_must_follow_the_delayed_clock(self):
        # Read at I's windows, Q settles differently after each inversion, and without turned
        # segments the error grows past a fifth of a degree.
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, turns="........")
            with open(segments) as handle:
                text = handle.read()
            with open(segments, "w") as handle:
                handle.write(text.replace("qshift 0.25\n", ""))
            figures = phase.extract(data, segments, applied=30.0)
        self.assertGreater(abs(figures["phase_err_deg"]), 20 * TOLERANCE_DEG)

    def test_reading_without_turns(self):
        figures = self.figures(turns="........")
        self.assertLess(abs(figures["phase_err_deg"]), TOLERANCE_DEG)

    def test_command_prints_every_figure(self):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory)
            result = run_command("--data", data, "--segments", segments, "--applied", "30")
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["phase_ref_deg", "phase_sens_deg", "phase_deg", "phase_err_deg",
                                 "amplitude_mv", "level_drift_i_mv", "level_drift_q_mv"])
        error = float(result.stdout.splitlines()[3].split(" = ")[1])
        self.assertLess(abs(error), TOLERANCE_DEG)


class FurtherReadings(unittest.TestCase):
    """Sensing readings at 30, 60 and 90 degrees in one run, as the channel bench makes them."""

    def figures(self, applied_lines=(30.0, 60.0, 90.0), **options):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, further_deg=(60.0, 90.0),
                                           applied_lines=applied_lines, **options)
            return phase.extract(data, segments)

    def test_every_reading_comes_back(self):
        for reference in (14.0, -100.0):
            with self.subTest(reference_deg=reference):
                figures = self.figures(reference_deg=reference)
                for name, expected in (("phase", 30.0), ("phase2", 60.0), ("phase3", 90.0)):
                    self.assertAlmostEqual(figures[f"{name}_deg"], expected, delta=TOLERANCE_DEG)
                    self.assertLess(abs(figures[f"{name}_err_deg"]), TOLERANCE_DEG)

    def test_errors_follow_the_stated_phases(self):
        # Phases stated out of order move each error by exactly the difference.
        figures = self.figures(applied_lines=(30.0, 90.0, 60.0))
        self.assertAlmostEqual(figures["phase2_err_deg"], -30.0, delta=TOLERANCE_DEG)
        self.assertAlmostEqual(figures["phase3_err_deg"], 30.0, delta=TOLERANCE_DEG)
        self.assertLess(abs(figures["phase_err_deg"]), TOLERANCE_DEG)

    def test_swapped_halves_show_in_every_reading(self):
        figures = self.figures(swap_sensing_halves=True)
        for name in ("phase", "phase2", "phase3"):
            self.assertGreater(abs(figures[f"{name}_err_deg"]), 100 * TOLERANCE_DEG)

    def test_no_stated_phase_gives_no_error(self):
        figures = self.figures(applied_lines=())
        self.assertIn("phase3_deg", figures)
        self.assertNotIn("phase3_err_deg", figures)
        self.assertNotIn("phase_err_deg", figures)

    def test_argument_overrides_the_first_reading_only(self):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, further_deg=(60.0, 90.0),
                                           applied_lines=(20.0, 60.0, 90.0))
            figures = phase.extract(data, segments, applied=30.0)
        self.assertLess(abs(figures["phase_err_deg"]), TOLERANCE_DEG)
        self.assertLess(abs(figures["phase3_err_deg"]), TOLERANCE_DEG)


class QuadratureError(unittest.TestCase):
    """A CLKQ late by 1% of a period, read at 90 degrees with and without the turned segments."""

    def error_at_90(self, turns):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, applied_deg=90.0, q_skew=0.04, turns=turns)
            return phase.extract(data, segments, applied=90.0)["phase_err_deg"]

    def test_turned_segments_cancel_the_skew(self):
        # Without turns the Q demodulation lags by 3.6 degrees, which a 90-degree reading shows
        # nearly whole against the reference's. With the turned half each of I and Q is read on
        # both clocks, and the lag drops out to first order.
        plain = self.error_at_90("........")
        turned = self.error_at_90(TURNS)
        self.assertGreater(abs(plain), 1.0)
        self.assertLess(abs(turned), 0.1 * abs(plain))


class FrequencyOffset(unittest.TestCase):

    def test_phase_error_of_a_50_ppm_signal(self):
        offset = 50e-6
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, frequency_error=offset)
            figures = phase.extract(data, segments, applied=30.0)
            windows = phase.read_segments(segments)[2]

        # A faster signal advances on the clocks, which reads as less lag.
        expected = -360 * offset * FEXC * reading_centres_apart(windows)
        self.assertAlmostEqual(expected, -0.648, places=6)
        self.assertLess(abs(figures["phase_err_deg"] - expected), 0.02 * abs(expected))


class AmplitudeAndDrift(unittest.TestCase):

    def test_known_amplitude(self):
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, segment=12, settling=8)
            figures = phase.extract(data, segments)
        expected = 2e3 * AMPLITUDE * abs(filter_gain())
        self.assertNotIn("phase_err_deg", figures)
        self.assertAlmostEqual(figures["amplitude_mv"] / expected, 1.0, delta=1e-4)

    def test_known_level_drift(self):
        input_slope = -1.5
        q_slope = 4.0
        with tempfile.TemporaryDirectory() as directory:
            data, segments = synthetic_run(directory, input_slope=input_slope, q_slope=q_slope)
            drifting = phase.extract(data, segments)
            data, segments = synthetic_run(directory)
            still = phase.extract(data, segments)

        # The reading centres lie READINGS_APART cycles apart, and the figure is half the level
        # change between them. Without drift the level still moves a little with the phase,
        # because the segments settle differently after each kind of edge.
        step = READINGS_APART * PERIOD / 2
        self.assertAlmostEqual(drifting["level_drift_i_mv"] - still["level_drift_i_mv"],
                               1e3 * input_slope * step, delta=1e-4)
        self.assertAlmostEqual(drifting["level_drift_q_mv"] - still["level_drift_q_mv"],
                               1e3 * (input_slope + q_slope) * step, delta=1e-4)

        # Normal and inverted windows share one centre in each reading, so a straight
        # drift leaves the amplitude and the phase alone.
        self.assertAlmostEqual(drifting["amplitude_mv"] / still["amplitude_mv"], 1.0, delta=1e-5)
        self.assertLess(abs(drifting["phase_deg"] - still["phase_deg"]), 1e-4)


class WindowMean(unittest.TestCase):

    def test_line_on_an_uneven_grid(self):
        time = [0.0, 0.4, 1.3, 2.0, 3.1]
        values = [3 * t + 1 for t in time]
        self.assertAlmostEqual(phase.window_mean(time, values, 0.1, 2.9), 5.5, places=12)

    def test_edges_between_samples_are_interpolated(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 2.0, 0.0, 2.0]
        self.assertAlmostEqual(phase.window_mean(time, values, 0.5, 2.5), 1.0, places=12)
        self.assertAlmostEqual(phase.window_mean(time, values, 0.0, 3.0), 1.0, places=12)
        self.assertAlmostEqual(phase.window_mean(time, values, 1.5, 2.0), 0.5, places=12)


def check_printed(test, data, segments, expected):
    """The command's figures for two case files, against values worked out by hand."""
    result = run_command("--data", os.path.join(CASES, data), "--segments", os.path.join(CASES, segments),
                         "--applied", "30")
    test.assertEqual(result.returncode, 0, result.stderr)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    test.assertEqual(list(printed), list(expected))
    for name, value in expected.items():
        test.assertAlmostEqual(float(printed[name]), value, places=5)


class HandWorkedCase(unittest.TestCase):
    """Flat levels typed in by hand, with the figures worked out by hand."""

    expected = {
        "phase_ref_deg": 26.565051,
        "phase_sens_deg": 53.130102,
        "phase_deg": 26.565051,
        "phase_err_deg": -3.434949,
        "amplitude_mv": 44.721360,
        "level_drift_i_mv": 1.0,
        "level_drift_q_mv": -0.5,
    }

    def test_figures(self):
        for data, segments in (("outputs_ok.txt", "segments_ok.txt"),
                               ("outputs_reordered.txt", "segments_ok.txt"),
                               ("outputs_ok.txt", "segments_cycles_ok.txt"),
                               ("outputs_ok.txt", "segments_split_ok.txt"),
                               ("data_time_repeated.txt", "segments_ok.txt")):
            with self.subTest(data=data, segments=segments):
                check_printed(self, data, segments, self.expected)


class HandWorkedTurned(unittest.TestCase):
    """Flat levels of readings with turned segments, worked out by hand.

    Reference: I = (0.040 + 0.036)/2, Q = (0.020 + 0.024)/2. Sensing: I = (0.030 + 0.030)/2,
    Q = (0.054 + 0.052)/2. Each level is the mean of the output's four halves.
    """

    expected = {
        "phase_ref_deg": 30.068583,
        "phase_sens_deg": 60.488501,
        "phase_deg": 30.419919,
        "phase_err_deg": 0.419919,
        "amplitude_mv": 43.908997,
        "level_drift_i_mv": 0.25,
        "level_drift_q_mv": 0.75,
    }

    def test_figures(self):
        check_printed(self, "outputs_turned_ok.txt", "segments_turned_ok.txt", self.expected)


class BadInput(unittest.TestCase):

    cases = [
        ("data_missing.txt", "segments_ok.txt", "cannot read"),
        ("data_empty.txt", "segments_ok.txt", "no header"),
        ("data_no_header.txt", "segments_ok.txt", "no header"),
        ("data_no_outq.txt", "segments_ok.txt", "no column v(outq)"),
        ("data_bad_token.txt", "segments_ok.txt", "not a number"),
        ("data_nan.txt", "segments_ok.txt", "not finite"),
        ("data_short_row.txt", "segments_ok.txt", "expected 3 values"),
        ("data_truncated_row.txt", "segments_ok.txt", "expected 3 values"),
        ("data_truncated.txt", "segments_ok.txt", "outside the data"),
        ("data_header_only.txt", "segments_ok.txt", "fewer than two data rows"),
        ("data_time_backwards.txt", "segments_ok.txt", "time goes backwards"),
        ("data_flat.txt", "segments_ok.txt", "zero amplitude"),
        ("outputs_ok.txt", "segments_missing.txt", "cannot read"),
        ("outputs_ok.txt", "segments_empty.txt", "no fexc"),
        ("outputs_ok.txt", "segments_truncated.txt", "no window"),
        ("outputs_ok.txt", "segments_not_whole.txt", "not a whole number"),
        ("outputs_ok.txt", "segments_seven_digits.txt", "not a whole number"),
        ("outputs_ok.txt", "segments_outside.txt", "outside the data"),
        ("outputs_ok.txt", "segments_missing_window.txt", "no window sens_inverted"),
        ("outputs_ok.txt", "segments_repeated_window.txt", "given twice"),
        ("outputs_ok.txt", "segments_no_fexc.txt", "no fexc"),
        ("outputs_ok.txt", "segments_repeated_fexc.txt", "given twice"),
        ("outputs_ok.txt", "segments_bad_number.txt", "not a number"),
        ("outputs_ok.txt", "segments_unknown_window.txt", "unknown window"),
        ("outputs_ok.txt", "segments_unknown_line.txt", "unknown line"),
        ("outputs_ok.txt", "segments_cycles_not_whole.txt", "not a whole number"),
        ("outputs_ok.txt", "segments_cycles_repeated.txt", "given twice"),
        ("outputs_ok.txt", "segments_overlap.txt", "overlaps a window of ref_normal"),
        ("outputs_ok.txt", "segments_qshift_outside.txt", "qshift must lie"),
        ("outputs_ok.txt", "segments_repeated_qshift.txt", "qshift given twice"),
        ("outputs_ok.txt", "segments_applied_unknown.txt", "unknown sensing reading 'sens4'"),
        ("outputs_ok.txt", "segments_applied_twice.txt", "applied phase of sens given twice"),
        ("outputs_ok.txt", "segments_applied_garbled.txt", "expected 'applied READING DEGREES'"),
        ("outputs_ok.txt", "segments_applied_unread.txt", "applied phase for sens2, which has no windows"),
        ("outputs_ok.txt", "segments_further_half.txt", "no window sens2_inverted"),
        ("outputs_turned_ok.txt", "segments_turned_half.txt", "no window sens_turned_inverted"),
    ]

    def check_refused(self, result, fragment):
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(result.stderr.startswith("phase: error:"), result.stderr)
        self.assertIn(fragment, result.stderr)
        self.assertIsNone(FIGURE.search(result.stdout), result.stdout)

    def test_files(self):
        for data, segments, fragment in self.cases:
            with self.subTest(data=data, segments=segments):
                result = run_command("--data", os.path.join(CASES, data),
                                     "--segments", os.path.join(CASES, segments),
                                     "--applied", "30")
                self.check_refused(result, fragment)

    def test_arguments(self):
        data = os.path.join(CASES, "outputs_ok.txt")
        segments = os.path.join(CASES, "segments_ok.txt")
        argument_cases = [
            (("--segments", segments), "--data"),
            (("--data", data), "--segments"),
            (("--data", data, "--segments", segments, "--applied", "nan"), "not finite"),
            (("--data", data, "--segments", segments, "--applied", "thirty"), "not a number"),
        ]
        for arguments, fragment in argument_cases:
            with self.subTest(arguments=arguments):
                self.check_refused(run_command(*arguments), fragment)


if __name__ == "__main__":
    unittest.main()
