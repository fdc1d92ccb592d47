import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))
import fingers  # noqa: E402


def devices(text):
    return {found[0]: found for line in text.splitlines() if (found := fingers.device(line))}


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "tests/cases/fingers.spice").read_text()
        self.result = devices(fingers.reduce(self.text))

    def test_parallel_fingers_become_one_device(self):
        name, nets, model, params = self.result["X0"]
        self.assertEqual(nets, ["D2", "INP", "TAIL", "VSS"])
        self.assertEqual(params["ng"], "4")
        self.assertAlmostEqual(fingers.value(params["w"]), 32e-6)
        self.assertNotIn("X1", self.result)
        self.assertNotIn("X3", self.result)

    def test_areas_follow_their_net(self):
        # X1 is drawn the other way round, so its 2.72p drain area belongs to TAIL, the merged source
        params = self.result["X0"][3]
        self.assertAlmostEqual(fingers.value(params["ad"]), 4 * 1.52e-12)
        self.assertAlmostEqual(fingers.value(params["as"]), 4 * 2.72e-12)
        self.assertAlmostEqual(fingers.value(params["pd"]), 4 * 8.38e-6)
        self.assertAlmostEqual(fingers.value(params["ps"]), 4 * 16.68e-6)

    def test_shorted_dummy_splits_its_junctions(self):
        params = self.result["X4"][3]
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(fingers.value(params["ad"]), 3e-12)
        self.assertAlmostEqual(fingers.value(params["as"]), 3e-12)
        self.assertAlmostEqual(fingers.value(params["pd"]), 9e-6)

    def test_other_gate_and_schematic_devices_stay(self):
        self.assertEqual(self.result["X6"][3]["ng"], "1")
        self.assertEqual(self.result["XM7"][3]["ng"], "2")
        self.assertAlmostEqual(fingers.value(self.result["XM7"][3]["w"]), 16e-6)

    def test_other_lines_kept(self):
        self.assertIn("Cw0 D2 VSS 1.5e-15", fingers.reduce(self.text))

    def test_unreadable_number_fails(self):
        with self.assertRaises(fingers.FingerError):
            fingers.reduce(".subckt x a b\nX0 a b a b sg13_lv_nmos ad=abc w=1u l=1u\nX1 a b a b sg13_lv_nmos w=1u l=1u\n.ends\n")


if __name__ == "__main__":
    unittest.main()
