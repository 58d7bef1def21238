import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extraction_check"
sys.path.insert(0, str(ROOT / "scripts"))
import extraction_check  # noqa: E402


class Capacitance(unittest.TestCase):
    def test_totals_by_net(self):
        totals = extraction_check.capacitances(CASES / "pair.spice")
        self.assertAlmostEqual(extraction_check.to_substrate(totals, "a"), 13.61257, places=5)
        self.assertAlmostEqual(extraction_check.to_substrate(totals, "n"), 8.0, places=5)
        self.assertAlmostEqual(totals[("a", "n")], 5.87646, places=5)
        self.assertAlmostEqual(extraction_check.coupling(totals, "a"), 5.88024, places=5)

    def test_kit_figures_of_the_default_style(self):
        self.assertEqual(extraction_check.kit_figures(CASES / "tech.tech", "m1"), [25.78, 40.57])

    def test_kit_figures_missing_layer_fails(self):
        with self.assertRaises(extraction_check.CheckError):
            extraction_check.kit_figures(CASES / "tech.tech", "m3")


class Resistance(unittest.TestCase):
    def test_two_paths(self):
        # 100 + 200 ohm in parallel with 300 + 400 ohm, the drain and source networks apart
        path = CASES / "network.spice"
        self.assertAlmostEqual(extraction_check.resistance(path, "g", "g.t0"), 210.0, places=6)
        self.assertAlmostEqual(extraction_check.resistance(path, "g.t0", "g"), 210.0, places=6)
        self.assertAlmostEqual(extraction_check.resistance(path, "g", "g.n1"), 100 * 900 / 1000, places=6)

    def test_gate_node(self):
        self.assertEqual(extraction_check.gate_node(CASES / "network.spice"), "g.t0")

    def test_two_transistors_fail(self):
        with self.assertRaises(extraction_check.CheckError):
            extraction_check.gate_node(CASES / "two.spice")

    def test_slope(self):
        self.assertAlmostEqual(extraction_check.slope([(2, 10), (4, 20), (8, 40)]), 5.0)
        self.assertAlmostEqual(extraction_check.slope([(8, 10), (4, 20), (2, 25)]), -2.5)


class BadInput(unittest.TestCase):
    def test_open_network(self):
        with self.assertRaises(extraction_check.CheckError) as caught:
            extraction_check.resistance(CASES / "open.spice", "g", "g.t0")
        self.assertIn("not joined", str(caught.exception))

    def test_garbled_value(self):
        with self.assertRaises(extraction_check.CheckError) as caught:
            extraction_check.resistance(CASES / "garbled.spice", "g", "g.t0")
        self.assertIn("not a number", str(caught.exception))

    def test_truncated(self):
        with self.assertRaises(extraction_check.CheckError) as caught:
            extraction_check.capacitances(CASES / "truncated.spice")
        self.assertIn("no .ends", str(caught.exception))

    def test_missing_structures_exit_non_zero(self):
        for record in ("cap", "gate"):
            with tempfile.TemporaryDirectory() as scratch:
                out = Path(scratch) / "record.txt"
                out.write_text("old record\n")
                done = subprocess.run([sys.executable, str(ROOT / "scripts" / "extraction_check.py"), record,
                                       str(CASES), str(out), "--tech", str(CASES / "tech.tech")],
                                      capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
