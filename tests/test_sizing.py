import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import sizing  # noqa: E402


def run_script(environment):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sizing.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=600)


class WorkedDesign(unittest.TestCase):
    # Zhang and Wu, "Parameter Analysis and Design of A 1.5GHz, 15mw Low Noise Amplifier", section 3 and table 1
    def test_w_opt(self):
        width = sizing.w_opt(0.35e-6, 3.8e-3, 1.5e9, 50, 5)
        self.assertAlmostEqual(width * 1e6, 478.7, delta=3)

    def test_q_of_width_inverts_w_opt(self):
        width = sizing.w_opt(0.15e-6, 8.325e-3, 1.5e9, 50, 4)
        self.assertAlmostEqual(sizing.q_of_width(width, 0.15e-6, 8.325e-3, 1.5e9, 50), 4.0, places=9)

    def test_s11_window(self):
        low, high = sizing.s11_window(-10)
        self.assertAlmostEqual(low, 25.97, delta=0.05)
        self.assertAlmostEqual(high, 96.25, delta=0.05)


class Kit(unittest.TestCase):
    def test_bin_and_oxide(self):
        device = sizing.device_constants(sizing.kit_folder(), "tt", 4e-6)
        self.assertEqual(device["bin"], "nshort_model.24")
        self.assertAlmostEqual(device["toxe"], 4.148e-9, delta=1e-12)
        self.assertAlmostEqual(device["cox"] * 1e3, 8.325, delta=0.01)
        self.assertAlmostEqual(device["cgso"], 2.449068e-10, delta=1e-15)

    def test_slow_corner_thickens_oxide_overlap(self):
        device = sizing.device_constants(sizing.kit_folder(), "ss", 4e-6)
        self.assertAlmostEqual(device["cgdo"], 2.449068e-10 * 4.148 / 4.3, delta=1e-14)

    def test_missing_kit_fails(self):
        result = run_script({**os.environ, "PDK_ROOT": str(ROOT / "tests" / "cases" / "no_such_kit")})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read kit file", result.stderr)
        self.assertNotIn("W_opt", result.stdout)

    def test_garbled_kit_fails(self):
        result = run_script({**os.environ, "PDK_ROOT": str(ROOT / "tests" / "cases" / "kit_garbled")})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no subcircuit sky130_fd_pr__nfet_01v8", result.stderr)

    def test_no_kit_root_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = run_script(environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("PDK_ROOT", result.stderr)


if __name__ == "__main__":
    unittest.main()
