import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nf_induced"
sys.path.insert(0, str(ROOT / "scripts"))
import nf_induced  # noqa: E402
from nf_induced import FigureError  # noqa: E402

# 4 k T at 290 K
FOUR_KT = 1.60155284e-20


class KnownTerms(unittest.TestCase):
    # s_id = 4 k t 0.1 s with g_d0 0.1 s: gamma 1, delta 2, s_ig = 4 k t 2 (w 300 ff)^2 / 0.5 = 4 k t 3.19775e-5
    def test_gate_noise(self):
        gamma, delta, gate = nf_induced.gate_noise(FOUR_KT * 0.1, 0.1, 300e-15, 290.0)
        self.assertAlmostEqual(gamma, 1.0, places=6)
        self.assertAlmostEqual(delta, 2.0, places=6)
        self.assertAlmostEqual(gate / FOUR_KT, 3.1977518e-5, delta=1e-11)

    # 100^2 g + 2 re(100 (50j)* 0.395j) sqrt(g d) = 1e4 g + 3950 sqrt(g d)
    def test_correlation_adds(self):
        added = nf_induced.added_output_noise(100, 50j, 1e-24, 1e-20)
        self.assertAlmostEqual(added / 1e-20, 40.5, places=9)

    def test_correlation_subtracts(self):
        added = nf_induced.added_output_noise(100, -50j, 1e-24, 1e-20)
        self.assertAlmostEqual(added / 1e-20, -38.5, places=9)

    def test_gate_transfer_in_phase_with_drain(self):
        added = nf_induced.added_output_noise(100, 50, 1e-24, 1e-20)
        self.assertAlmostEqual(added / 1e-20, 1.0, places=9)

    # source at 300.15 K plus half the 290 K source noise added: f = 1.5
    def test_noise_factor(self):
        noise = math.sqrt(4 * 1.380649e-23 * 50 * (300.15 + 0.5 * 290))
        self.assertAlmostEqual(nf_induced.noise_factor(noise, 50, 300.15), 1.5, places=9)

    # known.log: the terms above with a gain of 10 into 50 ohm, f 1.5 without and 1.5014767 with
    def test_estimate(self):
        result = nf_induced.estimate(nf_induced.read_figures(CASES / "known.log"))
        self.assertAlmostEqual(result["gamma"], 1.0, places=6)
        self.assertAlmostEqual(result["nf_without_db"], 10 * math.log10(1.5), places=6)
        self.assertAlmostEqual(result["nf_with_db"], 10 * math.log10(1.5014766535), places=6)
        self.assertAlmostEqual(result["cross_factor"], 7.063493e-3 / 5, delta=1e-8)
        self.assertAlmostEqual(result["alpha"], 1.0, places=9)


class BadFigures(unittest.TestCase):
    def test_missing_log(self):
        with self.assertRaises(FigureError):
            nf_induced.read_figures(CASES / "no_such.log")

    def test_missing_figure(self):
        with self.assertRaises(FigureError) as caught:
            nf_induced.read_figures(CASES / "missing.log")
        self.assertIn("gd0_s", str(caught.exception))

    def test_garbled_figure(self):
        with self.assertRaises(FigureError) as caught:
            nf_induced.read_figures(CASES / "garbled.log")
        self.assertIn("not a number", str(caught.exception))

    def test_copy_unlike_m1(self):
        with self.assertRaises(FigureError):
            nf_induced.estimate(nf_induced.read_figures(CASES / "copy_mismatch.log"))

    def test_gain_unlike_noise_run(self):
        with self.assertRaises(FigureError):
            nf_induced.estimate(nf_induced.read_figures(CASES / "gain_mismatch.log"))

    def test_zero_conductance(self):
        with self.assertRaises(FigureError):
            nf_induced.gate_noise(1e-21, 0.0, 300e-15, 290.0)


if __name__ == "__main__":
    unittest.main()
