import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reduce"
sys.path.insert(0, str(ROOT / "scripts"))
import reduce_extraction  # noqa: E402


def reduced(case):
    return reduce_extraction.reduce(CASES / "schematic.spice", CASES / f"{case}.spice")


def resistor_to(text, node):
    values = [float(found) for found in re.findall(rf"^Rr\d+ {re.escape(node)} \S+ (\S+)$", text, re.M)]
    if len(values) != 1:
        raise AssertionError(f"{len(values)} resistors from {node} in:\n{text}")
    return values[0]


class KnownAnswers(unittest.TestCase):
    def test_parallel_fingers(self):
        text = reduced("parallel")
        self.assertAlmostEqual(resistor_to(text, "s__xm1_s"), 5.0, places=6)

    def test_ladder(self):
        text = reduced("ladder")
        self.assertAlmostEqual(resistor_to(text, "s__xm1_s"), 1.25, places=6)

    def test_merged_device(self):
        line = [line for line in reduced("parallel").splitlines() if line.startswith("xm1 ")][0]
        self.assertIn(" W=8 nf=2 ", line)
        # the second finger is drawn with drain and source swapped, so its source area belongs to the drain
        self.assertIn("ad=0.7 as=1.6 pd=5 ps=11", line)
        self.assertTrue(line.startswith("xm1 a g s__xm1_s b "))

    def test_capacitors_move_to_main_nodes(self):
        text = reduced("parallel")
        self.assertIn("Cw0 s b 2e-15", text)
        self.assertIn("Cw1 s a 3e-15", text)

    def test_ports_kept(self):
        self.assertIn(".subckt pair a g s b\n", reduced("ladder"))


class BadInput(unittest.TestCase):
    def check_refused(self, case, words):
        with self.assertRaises(reduce_extraction.ReduceError) as caught:
            reduced(case)
        self.assertIn(words, str(caught.exception))

    def test_garbled_value(self):
        self.check_refused("garbled", "not a number")

    def test_disconnected_finger(self):
        self.check_refused("open", "not connected")

    def test_finger_without_schematic_device(self):
        self.check_refused("stray", "matches no schematic device")

    def test_fingers_short_of_the_width(self):
        self.check_refused("short", "add up to W")

    def test_resistor_between_nets(self):
        self.check_refused("across", "between nets")

    def test_missing_file_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as scratch:
            done = subprocess.run([sys.executable, str(ROOT / "scripts" / "reduce_extraction.py"),
                                   str(CASES / "schematic.spice"), str(CASES / "absent.spice"),
                                   str(Path(scratch) / "out.spice")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(scratch) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
