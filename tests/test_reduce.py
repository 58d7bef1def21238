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

SHEET = 48.2


def outputs(case, schematic="schematic"):
    return reduce_extraction.reduce(CASES / f"{schematic}.spice", CASES / f"{case}.spice", SHEET)


def reduced(case, schematic="schematic"):
    return outputs(case, schematic)[0]


def resistor(text, first, second):
    """Value of the one resistor between two nodes, in either order."""
    values = []
    for name, a, b, ohms in re.findall(r"^(R\S*) (\S+) (\S+) (\S+)$", text, re.M):
        if {a, b} == {first, second}:
            values.append(float(ohms))
    if len(values) != 1:
        raise AssertionError(f"{len(values)} resistors between {first} and {second} in:\n{text}")
    return values[0]


def device(text, name):
    lines = [line for line in text.splitlines() if line.startswith(name + " ")]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} lines for {name} in:\n{text}")
    return lines[0]


class MeshReduction(unittest.TestCase):
    # star of 1 ohm to the main node and 2 and 4 ohm to the two terminals: its delta is 14 / the opposite arm
    def test_star_to_delta(self):
        text = reduced("star", "star_schematic")
        self.assertAlmostEqual(resistor(text, "s", "s__X1_1"), 3.5, places=6)
        self.assertAlmostEqual(resistor(text, "s", "s__X2_0"), 7.0, places=6)
        self.assertAlmostEqual(resistor(text, "s__X1_1", "s__X2_0"), 14.0, places=6)

    def test_star_with_arms_swapped(self):
        text = reduced("star_swapped", "star_schematic")
        self.assertAlmostEqual(resistor(text, "s", "s__X1_1"), 7.0, places=6)
        self.assertAlmostEqual(resistor(text, "s", "s__X2_0"), 3.5, places=6)
        self.assertAlmostEqual(resistor(text, "s__X1_1", "s__X2_0"), 14.0, places=6)

    def test_parallel_fingers(self):
        self.assertAlmostEqual(resistor(reduced("parallel"), "s", "s__xm1_s"), 5.0, places=6)

    def test_ladder_shares_the_current_equally(self):
        # terminals at 1 and 2 ohm along a line, each drawing half the current, read 1.25 ohm on average
        self.assertAlmostEqual(resistor(reduced("ladder"), "s", "s__xm1_s"), 1.25, places=6)

    def test_groups_that_meet_are_joined(self):
        # bodies of xm1 on t1 and t2, of xm2 on t2 and t3, 2 ohm each: t2 carries two fingers' current
        text = reduced("shared", "shared_schematic")
        self.assertAlmostEqual(resistor(text, "b", "b__xm1_b_xm2_b"), 0.75, places=6)
        self.assertIn(" b__xm1_b_xm2_b ", device(text, "xm1"))
        self.assertIn(" b__xm1_b_xm2_b ", device(text, "xm2"))


class MergedDevices(unittest.TestCase):
    def test_one_finger_with_its_count(self):
        line = device(reduced("parallel"), "xm1")
        self.assertTrue(line.startswith("xm1 a g__xm1_channel s__xm1_s b sky130_fd_pr__nfet_01v8 "), line)
        # the second finger is drawn with drain and source swapped, so its source area belongs to the drain
        self.assertIn(" L=0.15 W=4 nf=1 m=2 mult=2 ad=0.35 as=0.8 pd=2.5 ps=5.5", line)

    def test_parallel_devices_share_the_fingers(self):
        text = reduced("replica", "replica_schematic")
        self.assertIn(" m=2 mult=2 ", device(text, "xrep1"))
        self.assertIn(" m=1 mult=1 ", device(text, "xrep2"))
        self.assertAlmostEqual(resistor(text, "s", "s__xrep1_xrep2_s"), 1.0, places=6)

    def test_shorted_dummies_dropped(self):
        text, reference = outputs("replica", "replica_schematic")
        self.assertNotIn("X3 ", text)
        self.assertNotIn("X4 ", text)
        self.assertNotIn("xdum", text)
        self.assertIn("X4 s__t1 s__t3 s__t1 b ", reference)
        self.assertNotIn("RcX4", reference)

    def test_channel_correction(self):
        # magic's lumped gate exceeds the distributed one by R/6 a finger, 48.2 * 4 / (6 * 0.15) = 214.222 ohm
        text, reference = outputs("parallel")
        self.assertAlmostEqual(resistor(reference, "g", "g__X0_channel"), -214.222, places=3)
        self.assertAlmostEqual(resistor(text, "g", "g__xm1_channel"), -107.111, places=3)
        self.assertIn("X0 a g__X0_channel s__t1 b ", reference)

    def test_channel_correction_follows_the_width(self):
        finger = {"width": 8.0, "length": 0.15}
        self.assertAlmostEqual(reduce_extraction.channel_correction(SHEET, finger), -428.444, places=3)

    def test_capacitors_move_to_main_nodes(self):
        text, reference = outputs("parallel")
        for netlist in (text, reference):
            self.assertIn("Cw0 s b 2e-15", netlist)
            self.assertIn("Cw1 s a 3e-15", netlist)

    def test_reference_keeps_every_resistor(self):
        reference = outputs("ladder")[1]
        self.assertIn("Rw0 s s__t1 1", reference)
        self.assertIn("Rw1 s__t1 s__t2 1", reference)
        self.assertIn("X2 a b sky130_fd_pr__res_generic_po w=1 l=1", reference)

    def test_ports_kept(self):
        for netlist in outputs("ladder"):
            self.assertIn(".subckt pair a g s b\n", netlist)


class TechFile(unittest.TestCase):
    def test_default_style_sheet_resistance(self):
        self.assertAlmostEqual(reduce_extraction.poly_sheet_resistance(CASES / "tech.tech"), 48.2)

    def test_garbled_tech_fails(self):
        with self.assertRaises(reduce_extraction.ReduceError):
            reduce_extraction.poly_sheet_resistance(CASES / "tech_garbled.tech")

    def test_missing_tech_fails(self):
        with self.assertRaises(reduce_extraction.ReduceError):
            reduce_extraction.poly_sheet_resistance(CASES / "absent.tech")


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

    def test_truncated(self):
        self.check_refused("truncated", "no .ends")

    def test_ports_out_of_order(self):
        self.check_refused("reordered", "is not pair")

    def run_script(self, case, scratch):
        out, reference = Path(scratch) / "out.spice", Path(scratch) / "ref.spice"
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "reduce_extraction.py"),
                               str(CASES / "schematic.spice"), str(CASES / case), str(out),
                               "--reference", str(reference), "--tech", str(CASES / "tech.tech")],
                              capture_output=True, text=True)
        return done, out, reference

    def test_script_writes_both(self):
        with tempfile.TemporaryDirectory() as scratch:
            done, out, reference = self.run_script("parallel.spice", scratch)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertTrue(out.exists() and reference.exists())

    def test_missing_file_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as scratch:
            done, out, reference = self.run_script("absent.spice", scratch)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(out.exists() or reference.exists())

    def test_garbled_file_exits_non_zero_and_removes_old_output(self):
        with tempfile.TemporaryDirectory() as scratch:
            done, out, reference = self.run_script("parallel.spice", scratch)
            self.assertEqual(done.returncode, 0, done.stderr)
            done, out, reference = self.run_script("garbled.spice", scratch)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(out.exists() or reference.exists())


if __name__ == "__main__":
    unittest.main()
