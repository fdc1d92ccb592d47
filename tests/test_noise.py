import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "extract"))
import noise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\S+ = ", re.MULTILINE)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-B", os.path.join(ROOT, "extract", "noise.py"), *arguments],
                          capture_output=True, text=True)


class KnownShares(unittest.TestCase):
    """Two blocks of 3 and 4 nV/rtHz at the output make 5 nV/rtHz, with a gain of 50 kOhm."""

    def test_figures(self):
        result = run_command("--contributions", os.path.join(CASES, "noise_summary_ok.txt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = {name: float(value) for name, value in
                   (line.split(" = ") for line in result.stdout.splitlines())}
        self.assertAlmostEqual(printed["noise_tia_rf_pa_rthz"], 0.08, places=6)
        self.assertAlmostEqual(printed["noise_tia_rf_share_pct"], 64.0, places=4)
        self.assertAlmostEqual(printed["noise_dac_pa_rthz"], 0.06, places=6)
        self.assertAlmostEqual(printed["noise_dac_share_pct"], 36.0, places=4)
        self.assertAlmostEqual(printed["noise_other_share_pct"], 0.0, places=6)
        self.assertNotIn("input_noise_pa_rthz", printed)

    def test_order_of_lines_does_not_matter(self):
        path = os.path.join(CASES, "noise_summary_ok.txt")
        with open(path) as handle:
            lines = handle.read().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            reversed_path = os.path.join(folder, "reversed.txt")
            with open(reversed_path, "w") as handle:
                handle.write("\n".join(reversed(lines)) + "\n")
            self.assertEqual(noise.shares(noise.read_summary(path), "xdut"),
                             noise.shares(noise.read_summary(reversed_path), "xdut"))

    def test_generators_are_not_counted_twice(self):
        devices = noise.device_totals(noise.read_summary(os.path.join(CASES, "noise_summary_ok.txt")))
        self.assertEqual(sorted(devices), ["n.xdut.xdac.xu0_0.nsg13_lv_pmos", "n.xdut.xtia.xrf.nr1"])

    def test_block_names(self):
        self.assertEqual(noise.block_of("n.xdut.xbuf.xm1i.nsg13_lv_nmos", "xdut"), "buf")
        self.assertEqual(noise.block_of("n.xdut.xtia.xrf.nr1", "xdut"), "tia_rf")
        self.assertEqual(noise.block_of("n.xdut.xtia.xm1.nsg13_lv_nmos", "xdut"), "tia")
        self.assertEqual(noise.block_of("n.xpb1.nsg13_lv_pmos", "xdut"), "bench")
        self.assertEqual(noise.block_of("rclki", "xdut"), "bench")


class Precision(unittest.TestCase):
    """White noise of S0 through a reading of four normal and four inverted windows of three
    cycles (T = 80 us each way) gives an I difference of S0 sqrt(2 / T) rms, because each side's
    weight is 2 clock(t) / T. At 1 pA/rtHz and 100 nA peak that is 0.1581 nA against 127.3 nA,
    or 0.1006 degree for sensing minus reference."""

    def test_white_spectrum(self):
        frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
        averaged = 4 * 3 / 150e3
        expected = math.degrees(1e-12 * math.sqrt(2 / averaged) / (4 / math.pi * 100e-9)) * math.sqrt(2)
        self.assertAlmostEqual(expected, 0.10062, places=4)
        result = noise.precision(frequency, density, 150e3, 4, 1, "NIININNI", 100e-9)
        self.assertAlmostEqual(result / expected, 1.0, delta=0.005)

    def test_twice_the_noise_or_half_the_signal(self):
        frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
        once = noise.precision(frequency, density, 150e3, 4, 1, "NIININNI", 100e-9)
        doubled = noise.precision(frequency, [2 * value for value in density], 150e3, 4, 1,
                                  "NIININNI", 100e-9)
        halved = noise.precision(frequency, density, 150e3, 4, 1, "NIININNI", 50e-9)
        self.assertAlmostEqual(doubled / once, 2.0, places=6)
        self.assertAlmostEqual(halved / once, 2.0, places=6)

    def test_drift_cancelling_order_rejects_low_frequencies(self):
        # A spectrum that is all below 2 kHz reaches a reading only through its order of
        # segments: N I I N I N N I cancels a straight drift, N N N N I I I I does not.
        frequency = [100.0, 2e3, 2.1e3, 1e7]
        density = [1e-9, 1e-9, 1e-18, 1e-18]
        balanced = noise.precision(frequency, density, 150e3, 4, 1, "NIININNI", 100e-9)
        blocked = noise.precision(frequency, density, 150e3, 4, 1, "NNNNIIII", 100e-9)
        self.assertGreater(blocked, 5 * balanced)

    def test_turned_reading_of_white_noise(self):
        # Each of I and Q is the mean of two paths' differences over half the windows each, which
        # leaves the white-noise variance as it was.
        frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
        plain = noise.precision(frequency, density, 150e3, 4, 1, "NIININNI", 100e-9)
        turned = noise.precision(frequency, density, 150e3, 4, 1, "NNIIIINN", 100e-9, turns="T..TT..T")
        self.assertAlmostEqual(turned / plain, 1.0, delta=0.005)

    def test_turned_order_rejects_low_frequencies(self):
        # N N I I I I N N turned in the first, fourth, fifth and last segments cancels a straight
        # drift in I and in Q; turned in the last four it does not. A spectrum falling as 1/f^3 in
        # power below 1 kHz is mostly drift over a reading.
        frequency = [10.0, 1e3, 1.1e3, 1e7]
        density = [1e-6, 1e-9, 1e-18, 1e-18]
        balanced = noise.precision(frequency, density, 150e3, 4, 1, "NNIIIINN", 100e-9, turns="T..TT..T")
        unbalanced = noise.precision(frequency, density, 150e3, 4, 1, "NNIIIINN", 100e-9, turns="....TTTT")
        self.assertGreater(unbalanced, 4 * balanced)

    def test_bad_turns(self):
        frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
        for turns in ("T..T", "T..TX..T", "TT....TT"):
            with self.subTest(turns=turns):
                with self.assertRaises(noise.NoiseError):
                    noise.precision(frequency, density, 150e3, 4, 1, "NNIIIINN", 100e-9, turns=turns)

    def test_bad_pattern(self):
        frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_white.txt"))
        for pattern in ("", "NNNN", "NIXN"):
            with self.subTest(pattern=pattern):
                with self.assertRaises(noise.NoiseError):
                    noise.precision(frequency, density, 150e3, 4, 1, pattern, 100e-9)

    def test_command_prints_the_estimate(self):
        result = run_command("--contributions", os.path.join(CASES, "noise_summary_ok.txt"),
                             "--spectrum", os.path.join(CASES, "noise_spectrum_white.txt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(printed["precision_estimate_deg"]), 0.10062, delta=0.0005)


class BadInput(unittest.TestCase):

    cases = [
        ("noise_missing.txt", "cannot read"),
        ("noise_summary_garbled.txt", "not a 'name = value' line"),
        ("noise_summary_bad_number.txt", "not a number"),
        ("noise_summary_no_total.txt", "no onoise_spectrum"),
        ("noise_summary_does_not_add_up.txt", "not the total"),
        ("noise_summary_negative.txt", "not a noise density"),
    ]

    spectra = [
        ("noise_spectrum_missing.txt", "cannot read"),
        ("noise_spectrum_no_header.txt", "no header"),
        ("noise_spectrum_short_row.txt", "expected 2 values"),
        ("noise_spectrum_backwards.txt", "does not increase"),
    ]

    def test_files(self):
        for name, fragment in self.cases:
            with self.subTest(name=name):
                result = run_command("--contributions", os.path.join(CASES, name))
                self.assertNotEqual(result.returncode, 0)
                self.assertTrue(result.stderr.startswith("noise: error:"), result.stderr)
                self.assertIn(fragment, result.stderr)
                self.assertIsNone(FIGURE.search(result.stdout), result.stdout)

    def test_spectra(self):
        for name, fragment in self.spectra:
            with self.subTest(name=name):
                result = run_command("--contributions", os.path.join(CASES, "noise_summary_ok.txt"),
                                     "--spectrum", os.path.join(CASES, name))
                self.assertNotEqual(result.returncode, 0)
                self.assertTrue(result.stderr.startswith("noise: error:"), result.stderr)
                self.assertIn(fragment, result.stderr)
                self.assertIsNone(FIGURE.search(result.stdout), result.stdout)


if __name__ == "__main__":
    unittest.main()
