"""Tests of the channel's real-number model, through its reading bench in Icarus."""

import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NOMINAL = os.path.join(ROOT, "model", "nominal.txt")
SOURCES = [os.path.join(ROOT, path) for path in
           ("model/miclockin.sv", "rtl/sar_search.sv", "rtl/quadrature.sv", "benches/channel_model.sv")]
sys.path.insert(0, os.path.join(ROOT, "extract"))

import phase  # noqa: E402

# The reading bench's defaults and timing, in excitation periods
FEXC = 150e3
AMP = 0.4e-6
PRE_ROLL = 10
GAP = 36
RESTART_LEAD = 2
SEGMENT = 4
PATTERN = "NNIIIINN"
TURNS = "T..TT..T"

BUILD = None


def setUpModule():
    global BUILD
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH, so the model can't be tested")
    BUILD = tempfile.TemporaryDirectory()
    result = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(BUILD.name, "model.vvp"), *SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the model did not compile:\n{result.stdout}{result.stderr}")


def tearDownModule():
    if BUILD is not None:
        BUILD.cleanup()


def run_model(folder, *arguments):
    return subprocess.run(["vvp", "-n", os.path.join(BUILD.name, "model.vvp"), *arguments],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and not tokens[0].startswith("#"):
                figures[tokens[0]] = float(tokens[1])
    return figures


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def expected_readings(figures, windows, fexc, applied, ferr=0.0, restarts=1):
    """Amplitude (mV) and phase (deg) of the reference and sensing readings, from the model's equations.

    A reading's amplitude is hypot(dI, dQ), where dI is the mean of the I output over the normal
    windows less that over the inverted ones, and dQ the same on Q a quarter period later. In the
    turned segments both clocks run a quarter period late, so OUTI reads Q and OUTQ minus I, and
    each of dI and dQ is the mean of its two readings. A mixer
    that multiplied by a square wave of +-1 would give dI = 2 (2/pi) A Rf G cos(phi) for a peak
    current A and follower gain G, 50.9 mV here. Ours tracks through tau for half a period and holds
    the other half, and has only one cycle after each inversion to settle, so we follow its capacitor
    exactly instead, interval by interval between clock edges. During tracking,
    v = p + (v0 - p0) exp(-t/tau) with p the steady response to the TIA output, which is the
    photodiode sine times Rf and the TIA's second-order gain at the light's frequency. DC drops out
    of normal minus inverted.

    The light is at its mean while RESTART is high and starts from phase zero when it falls, at the
    pre-roll's start and two cycles before each reading; with restarts = 0 it runs free from the first
    fall. We leave out the
    TIA's own settling after each start, a microsecond or so, which is over long before a reading.
    """
    period = 1.0 / fexc
    omega = 2 * math.pi * fexc * (1 + ferr)
    natural = 2 * math.pi * figures["tia_fn"]
    tia = natural**2 / complex(natural**2 - omega**2, 2 * figures["tia_zeta"] * natural * omega)
    drive = figures["rf"] * AMP * tia
    clocks = math.ceil(240e-6 * fexc - 1e-6) * period
    starts = {"ref": clocks + PRE_ROLL * period}
    starts["sens"] = starts["ref"] + GAP * period
    length = len(PATTERN) * SEGMENT * period
    lag = math.radians(applied)

    # Light as pieces (start, stop, phasor of the TIA output), the phasor turning at omega
    # It starts with the pre-roll, is held for the cycle before each restart, and moves to the
    # sensing path half a cycle into the sensing reading's restart.
    first = starts["ref"] - RESTART_LEAD * period
    second = starts["sens"] - RESTART_LEAD * period
    if restarts:
        light = [(clocks, first - period, drive * cmath.exp(-1j * omega * clocks)),
                 (first, second - period, drive * cmath.exp(-1j * omega * first)),
                 (second, math.inf, drive * cmath.exp(-1j * (omega * second + lag)))]
    else:
        switch = starts["sens"] - 2.5 * period
        light = [(clocks, switch, drive * cmath.exp(-1j * omega * clocks)),
                 (switch, math.inf, drive * cmath.exp(-1j * (omega * clocks + lag)))]

    def segment_state(t):
        for start in starts.values():
            if start <= t < start + length:
                index = int((t - start) // (SEGMENT * period))
                return PATTERN[index] == "I", TURNS[index] == "T"
        return True, False

    def conducting(t, delay):
        if t < clocks + delay:
            return False
        inverted, turned = segment_state(t - delay)
        cycles = (t - clocks - delay) / period - 0.25 * turned
        return ((cycles - math.floor(cycles)) < 0.5) != inverted

    def phasor(t):
        for start, stop, value in light:
            if start <= t < stop:
                return value
        return 0.0

    def window_integral(tau, delay, stop):
        path = 1.0 / complex(1, omega * tau)
        edges = {clocks + delay + k * period / 4 for k in range(int((stop - clocks) / (period / 4)) + 2)}
        edges |= {start + delay + k * SEGMENT * period for start in starts.values() for k in range(len(PATTERN) + 1)}
        edges |= {edge for start, stop_, _ in light for edge in (start, stop_) if edge < stop}
        edges = sorted(edge for edge in edges if edge < stop) + [stop]
        pieces = []
        held = 0.0
        for start, end in zip(edges, edges[1:]):
            on = conducting((start + end) / 2, delay)
            source = phasor((start + end) / 2) * path
            steady = lambda t, source=source: (source * cmath.exp(1j * omega * t)).imag
            area = lambda t, source=source: -(source * cmath.exp(1j * omega * t)).real / omega
            pieces.append((start, end, on, held, steady, area))
            if on:
                held = steady(end) + (held - steady(start)) * math.exp(-(end - start) / tau)

        def integral(low, high):
            total = 0.0
            for start, end, on, held_start, steady, area in pieces:
                lower, upper = max(start, low), min(end, high)
                if upper <= lower:
                    continue
                if on:
                    value = steady(lower) + (held_start - steady(start)) * math.exp(-(lower - start) / tau)
                    total += area(upper) - area(lower)
                    total += (value - steady(lower)) * tau * (1 - math.exp(-(upper - lower) / tau))
                else:
                    total += held_start * (upper - lower)
            return total
        return integral

    stop = max(end for spans in windows.values() for _, end in spans) + period
    outputs = {"i": window_integral(figures["mixer_tau_i"], 0.0, stop),
               "q": window_integral(figures["mixer_tau_q"], period / 4, stop)}
    found = {}
    for reading in starts:
        difference = {}
        for group in ("", "turned_"):
            for output, shift in (("i", 0.0), ("q", period / 4)):
                means = {}
                for half in ("normal", "inverted"):
                    spans = windows[f"{reading}_{group}{half}"]
                    span = sum(end - start for start, end in spans)
                    means[half] = sum(outputs[output](start + shift, end + shift) for start, end in spans) / span
                difference[group + output] = figures["follower_gain"] * (means["normal"] - means["inverted"])
        delta_i = (difference["i"] - difference["turned_q"]) / 2
        delta_q = (difference["q"] + difference["turned_i"]) / 2
        found[reading] = (1e3 * math.hypot(delta_i, delta_q), math.degrees(math.atan2(delta_q, delta_i)))
    return found


class KnownAnswer(unittest.TestCase):
    """Phase and amplitude of the reading bench against values from the equations."""

    def reading(self, parameters, applied, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            result = run_model(folder, f"+params={parameters}", f"+phase={applied}", *arguments)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertIn("search_done = 1", result.stdout)
            segments = os.path.join(folder, "segments.txt")
            figures = phase.extract(os.path.join(folder, "outputs.txt"), segments, applied)
            fexc, _, windows, _ = phase.read_segments(segments)
        return figures, fexc, windows

    def check(self, parameters, applied, *arguments, ferr=0.0, restarts=1):
        figures, fexc, windows = self.reading(parameters, applied, *arguments)
        expected = expected_readings(read_figures(parameters), windows, fexc, applied, ferr, restarts)
        amplitude, reference = expected["ref"]
        error = wrap(expected["sens"][1] - reference - applied)
        self.assertAlmostEqual(figures["amplitude_mv"], amplitude, delta=0.01 * amplitude)
        self.assertAlmostEqual(figures["phase_ref_deg"], reference, delta=0.05)
        self.assertAlmostEqual(figures["phase_err_deg"], error, delta=0.05)
        return figures["phase_err_deg"]

    def test_nominal_at_30_degrees(self):
        self.check(NOMINAL, 30.0)

    def test_nominal_at_60_degrees(self):
        self.check(NOMINAL, 60.0)

    def test_nominal_at_4_khz(self):
        # The model's step is a period over 1333, 187.5 ns here, where wn dt of the TIA's 2 MHz poles is 2.4.
        self.check(NOMINAL, 30.0, "+fexc=4e3")

    def test_frequency_error_with_restarts(self):
        # With a restart before each reading, the readings see the same drift and the error stays
        # small. Run free, the light gains 0.01 of a turn a cycle over the 36 cycles between them.
        kept = self.check(NOMINAL, 30.0, "+ferr=0.01", "+restarts=1", ferr=0.01, restarts=1)
        free = self.check(NOMINAL, 30.0, "+ferr=0.01", "+restarts=0", ferr=0.01, restarts=0)
        self.assertLess(abs(kept), 1.0)
        self.assertAlmostEqual(free, wrap(-360.0 * 0.01 * GAP), delta=2.0)

    def test_frequency_error_at_90_degrees(self):
        # With the turned segments each of I and Q is read with both clocks, so the quarter period
        # that a 1% error turns the light between them drops out too: a few hundredths of a degree,
        # where the transistor channel without turns read -0.73 (fast) and +0.41 (slow) at typical.
        for ferr in (0.01, -0.01):
            with self.subTest(ferr=ferr):
                error = self.check(NOMINAL, 90.0, f"+ferr={ferr}", ferr=ferr)
                self.assertLess(abs(error), 0.05)

    def test_figures_follow_the_file(self):
        # Reordered, with comments and blank lines, and other follower and mixer figures
        changed = {"follower_gain": "0.9", "mixer_tau_i": "1.5e-6", "mixer_tau_q": "1.5e-6"}
        with open(NOMINAL) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            with open(path, "w") as handle:
                handle.write("# reordered copy of the design values\n\n")
                for name, value in reversed(lines):
                    handle.write(f"{name} {changed.get(name, value)}\n")
            self.check(path, -45.0)


class BadParameters(unittest.TestCase):
    """Every fault in the parameter file stops the model with a message that names it."""

    def assert_stops(self, message, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            result = run_model(folder, *arguments)
            self.assertNotEqual(result.returncode, 0, result.stdout)
            self.assertIn(message, result.stdout + result.stderr)

    def case(self, name, faulty=None):
        """The +params argument of a case file, and the number of its line that starts with faulty."""
        path = os.path.join(CASES, f"model_params_{name}.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        numbers = [number for number, line in enumerate(lines, 1) if faulty and line.startswith(faulty)]
        return "+params=" + path, numbers[-1] if numbers else None

    def test_no_file_given(self):
        self.assert_stops("model: no parameter file")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "absent.txt")
            self.assert_stops(f"model: can't open parameter file {path}", f"+params={path}")

    def test_garbled_line(self):
        argument, number = self.case("garbled", "vmid ")
        self.assert_stops(f"line {number} is not 'name value': vmid 0,6", argument)

    def test_name_lacking(self):
        argument, _ = self.case("lacking")
        self.assert_stops("has no value for filter_rc", argument)

    def test_name_repeated(self):
        argument, number = self.case("repeated", "rf ")
        self.assert_stops(f"line {number} repeats rf", argument)

    def test_unknown_name(self):
        argument, number = self.case("unknown", "cmp_ofset ")
        self.assert_stops(f"line {number} names an unknown parameter cmp_ofset", argument)


if __name__ == "__main__":
    unittest.main()
