import math
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CURVES = CASES / "curves"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
from datasheet_plots import DataError  # noqa: E402


def run_deck(name):
    """ngspice on a case deck in a scratch folder of its own; returns the folder and the exit code."""
    folder = ROOT / "build" / "tests" / Path(name).stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return folder, result.returncode


def db(ratio):
    return 20 * math.log10(abs(ratio))


class KnownData(unittest.TestCase):
    def test_spot_is_the_appended_point(self):
        table = datasheet_plots.read_table(CURVES / "sparams_known.dat", datasheet_plots.SPARAMS)
        self.assertEqual(datasheet_plots.spot(table, "s11_db"), -20.25)
        self.assertEqual(datasheet_plots.spot(table, "s21_db"), 12.5)
        self.assertEqual(datasheet_plots.spot(table, "s22_db"), -7.75)

    def test_sorted_by_frequency(self):
        table = datasheet_plots.read_table(CURVES / "sparams_known.dat", datasheet_plots.SPARAMS)
        self.assertEqual(table["frequency"], [1e7, 1.4e9, 1.5e9, 1.6e9])
        self.assertEqual(table["s21_db"], [3.0, 10.0, 12.5, 9.0])

    def test_noise_spot(self):
        table = datasheet_plots.read_table(CURVES / "nf_known.dat", datasheet_plots.NOISE)
        self.assertEqual(datasheet_plots.spot(table, "nf_db"), 1.375)

    def test_last_printed_figure(self):
        self.assertEqual(datasheet_plots.printed_figure(CURVES / "run_known.log", "s21_db"), 12.5)

    def test_record_columns(self):
        figures = {("ss_hot", "0.75n"): {"s11_db": -15.35, "s21_db": 16.22, "s22_db": -7.46, "nf_db": 1.52}}
        line = datasheet_plots.curves_record(figures).splitlines()[-1]
        self.assertEqual(line.split(), ["ss_hot", "0.75n", "-15.35", "16.22", "-7.46", "1.52"])


class BadData(unittest.TestCase):
    def refused(self, name, words, names=datasheet_plots.SPARAMS):
        with self.assertRaises(DataError) as caught:
            table = datasheet_plots.read_table(CURVES / name, names)
            datasheet_plots.spot(table, names[0])
        self.assertIn(words, str(caught.exception))

    def test_missing_file(self):
        self.refused("no_such.dat", "cannot read")

    def test_garbled_number(self):
        self.refused("sparams_garbled.dat", "not a number")

    def test_short_row(self):
        self.refused("sparams_short_row.dat", "fields")

    def test_missing_column(self):
        self.refused("sparams_no_s22.dat", "no column s22_db")

    def test_nan(self):
        self.refused("sparams_nan.dat", "not finite")

    def test_no_spot_point(self):
        table = datasheet_plots.read_table(CURVES / "sparams_no_spot.dat", datasheet_plots.SPARAMS)
        with self.assertRaises(DataError):
            datasheet_plots.spot(table, "s21_db")

    def test_garbled_log(self):
        with self.assertRaises(DataError):
            datasheet_plots.printed_figure(CURVES / "run_garbled.log", "s21_db")

    def test_log_without_figure(self):
        with self.assertRaises(DataError):
            datasheet_plots.printed_figure(CURVES / "run_known.log", "s11_db")

    def test_log_and_data_disagree(self):
        root = ROOT / "build" / "tests" / "curves_disagree"
        shutil.rmtree(root, ignore_errors=True)
        for bench, data in (("sp_sweep", "sparams_known.dat"), ("noise_sweep", "nf_known.dat")):
            folder = datasheet_plots.run_folder(root, bench, "tt", "0.75n")
            folder.mkdir(parents=True)
            shutil.copy(CURVES / data, folder / ("sparams.dat" if bench == "sp_sweep" else "nf.dat"))
            shutil.copy(CURVES / "run_known.log", folder / "run.log")
        datasheet_plots.load_run(root, "tt", "0.75n")
        log = datasheet_plots.run_folder(root, "sp_sweep", "tt", "0.75n") / "run.log"
        log.write_text("s21_db = 1.2000000000e+01\n")
        with self.assertRaises(DataError):
            datasheet_plots.load_run(root, "tt", "0.75n")


class Decks(unittest.TestCase):
    # y = [[1, 0.2], [2, 0.5]] in 1/50 ohm: s11 2/13, s21 -20/13, s22 7/13 at every frequency
    def test_sp_curves_active(self):
        folder, code = run_deck("sp_curves_active.spice")
        self.assertEqual(code, 0)
        table = datasheet_plots.read_table(folder / "sparams.dat", datasheet_plots.SPARAMS)
        self.assertAlmostEqual(datasheet_plots.spot(table, "s11_db"), db(2 / 13), delta=0.002)
        self.assertAlmostEqual(datasheet_plots.spot(table, "s21_db"), db(20 / 13), delta=0.002)
        self.assertAlmostEqual(datasheet_plots.spot(table, "s22_db"), db(7 / 13), delta=0.002)
        self.assertEqual(len(table["frequency"]), 32)
        self.assertAlmostEqual(datasheet_plots.printed_figure(folder / "run.log", "s21_db"), db(20 / 13),
                               delta=0.002)

    def test_sp_curves_missing(self):
        folder, code = run_deck("sp_curves_missing.spice")
        self.assertNotEqual(code, 0)
        self.assertIn("Error: sp_curves.inc: spot plot lacks", (folder / "run.log").read_text())
        self.assertFalse((folder / "sparams.dat").exists())

    # tee 25, 100, 25 ohm at 27 C: f = 1 + (300.15/290) 3.15625 at every frequency
    def test_nf_curve_room(self):
        folder, code = run_deck("nf_curve_room.spice")
        self.assertEqual(code, 0)
        table = datasheet_plots.read_table(folder / "nf.dat", datasheet_plots.NOISE)
        self.assertEqual(len(table["frequency"]), 26)
        self.assertAlmostEqual(datasheet_plots.spot(table, "nf_db"), 6.3009, delta=0.005)
        self.assertAlmostEqual(max(table["nf_db"]) - min(table["nf_db"]), 0, delta=0.001)


if __name__ == "__main__":
    unittest.main()
