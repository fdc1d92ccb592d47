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
CLOCKS_START = 36
READING_START = 46
SEGMENT = 4
PATTERN = "NIININNI"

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


def expected_reference(figures, windows):
    """Amplitude (mV) and phase (deg) of the reference reading, from the model's equations.

    amplitude_mv is hypot(dI, dQ) of the reference reading, where dI is the mean of the I output
    over the normal windows less that over the inverted ones, and dQ the same on Q a quarter period
    later. A mixer that multiplied by a square wave of +-1 would give dI = 2 (2/pi) A Rf G cos(phi)
    for a peak current A and follower gain G, 50.9 mV here. Ours tracks through tau for half a period
    and holds the other half, and has only one cycle after each inversion to settle, so we follow
    its capacitor exactly instead, interval by interval between clock edges. During tracking,
    v = p + (v0 - p0) exp(-t/tau) with p the steady response to the TIA output, which is the
    photodiode sine times Rf and the TIA's second-order gain at the excitation frequency. DC drops
    out of normal minus inverted, apart from a start-up tail of a few microvolts by the first window.
    """
    period = 1.0 / FEXC
    omega = 2 * math.pi * FEXC
    natural = 2 * math.pi * figures["tia_fn"]
    tia = natural**2 / complex(natural**2 - omega**2, 2 * figures["tia_zeta"] * natural * omega)
    drive = figures["rf"] * AMP * tia
    clocks = CLOCKS_START * period
    reading = READING_START * period
    # The clock sequencer inverts both clocks exactly at a segment's first boundary.
    switch = 0.0

    def inverted(t):
        if t < clocks + switch:
            return False
        if reading + switch <= t < reading + len(PATTERN) * SEGMENT * period + switch:
            return PATTERN[int((t - reading - switch) // (SEGMENT * period))] == "I"
        return True

    def conducting(t, delay):
        if t < clocks + delay:
            return False
        cycles = (t - clocks - delay) / period
        return ((cycles - math.floor(cycles)) < 0.5) != inverted(t - delay)

    def window_integral(tau, delay, stop):
        path = drive / complex(1, omega * tau)
        steady = lambda t: (path * cmath.exp(1j * omega * t)).imag
        steady_area = lambda t: -(path * cmath.exp(1j * omega * t)).real / omega
        edges = {clocks + delay + k * period / 2 for k in range(int((stop - clocks) / (period / 2)) + 2)}
        edges |= {clocks + switch + delay}
        edges |= {reading + switch + delay + k * SEGMENT * period for k in range(len(PATTERN) + 1)}
        edges = sorted(edge for edge in edges if edge < stop) + [stop]
        pieces = []
        held = 0.0
        for start, end in zip(edges, edges[1:]):
            on = conducting((start + end) / 2, delay)
            pieces.append((start, end, on, held))
            if on:
                held = steady(end) + (held - steady(start)) * math.exp(-(end - start) / tau)

        def integral(low, high):
            total = 0.0
            for start, end, on, held_start in pieces:
                lower, upper = max(start, low), min(end, high)
                if upper <= lower:
                    continue
                if on:
                    value = steady(lower) + (held_start - steady(start)) * math.exp(-(lower - start) / tau)
                    total += steady_area(upper) - steady_area(lower)
                    total += (value - steady(lower)) * tau * (1 - math.exp(-(upper - lower) / tau))
                else:
                    total += held_start * (upper - lower)
            return total
        return integral

    stop = max(end for name in ("ref_normal", "ref_inverted") for _, end in windows[name]) + period
    outputs = {"i": window_integral(figures["mixer_tau_i"], 0.0, stop),
               "q": window_integral(figures["mixer_tau_q"], period / 4, stop)}
    difference = {}
    for output, shift in (("i", 0.0), ("q", period / 4)):
        means = {}
        for half in ("normal", "inverted"):
            spans = windows["ref_" + half]
            length = sum(end - start for start, end in spans)
            means[half] = sum(outputs[output](start + shift, end + shift) for start, end in spans) / length
        difference[output] = figures["follower_gain"] * (means["normal"] - means["inverted"])
    return (1e3 * math.hypot(difference["i"], difference["q"]),
            math.degrees(math.atan2(difference["q"], difference["i"])))


class KnownAnswer(unittest.TestCase):
    """Phase and amplitude of the reading bench against values from the equations."""

    def reading(self, parameters, applied):
        with tempfile.TemporaryDirectory() as folder:
            result = run_model(folder, f"+params={parameters}", f"+phase={applied}")
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertIn("search_done = 1", result.stdout)
            segments = os.path.join(folder, "segments.txt")
            figures = phase.extract(os.path.join(folder, "outputs.txt"), segments, applied)
            windows = phase.read_segments(segments)[2]
        return figures, windows

    def check(self, parameters, applied):
        figures, windows = self.reading(parameters, applied)
        self.assertAlmostEqual(figures["phase_deg"], applied, delta=0.05)
        amplitude, reference = expected_reference(read_figures(parameters), windows)
        self.assertAlmostEqual(figures["amplitude_mv"], amplitude, delta=0.01 * amplitude)
        self.assertAlmostEqual(figures["phase_ref_deg"], reference, delta=0.05)

    def test_nominal_at_30_degrees(self):
        self.check(NOMINAL, 30.0)

    def test_nominal_at_60_degrees(self):
        self.check(NOMINAL, 60.0)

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
