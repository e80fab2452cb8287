import os
import shutil
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def runs_copy():
    """The case runs in a scratch folder, each command.txt under the command.log name that signoff writes."""
    folder = os.path.join(tempfile.mkdtemp(), "runs")
    shutil.copytree(os.path.join(CASES, "runs"), folder)
    for parent, _, names in os.walk(folder):
        if "command.txt" in names:
            os.rename(os.path.join(parent, "command.txt"), os.path.join(parent, "command.log"))
    return folder


# logs are kept out of git, so the range bench's command logs are stored as text
RUNS = runs_copy()
CONFIGS = (("tests/cases/crossings/config.toml", {}),)
BENCHES = ("div16", "divider_chain", "pump")
TOP = "chain (fin at the QVCO's top plus 5 %)"


class Crossings(unittest.TestCase):
    def setUp(self):
        table, self.sampled = crossings.lines_for(RUNS, CONFIGS, BENCHES)
        self.rows = {cells[0]: cells[1:] for cells in table}

    def test_figures_and_verdicts(self):
        self.assertEqual(self.rows["overlap"],
                         ["150 to 250 ps", "281.7", "failed", "failed", "failed", "no (failed run)", "schematic cells"])
        self.assertEqual(self.rows["chain (fin 5.5g)"][1:],
                         ["32 (console)", "32", "32", "failed", "no (failed run)", "schematic cells"])
        self.assertEqual(self.rows["chain_top (fin 7.6g)"][1:6],
                         ["not required", "31.5", "not required", "not required", "no"])
        self.assertEqual(self.sampled, ["offset"])

    def test_negative_figure_against_a_lone_maximum(self):
        self.assertEqual(self.rows["offset"][1], "-3.2 (console)")
        self.assertEqual(self.rows["offset"][5], "no (failed run)")
        # held at every CI corner, so at the mixed corners too
        self.assertEqual(self.rows["offset"][3:5], ["failed", "failed"])
        self.assertFalse(crossings.holds({"max": 25}, -3.2))

    def test_failed_exit_and_missing_point(self):
        self.assertEqual(self.rows["ratio"][1:3], ["15.998", "failed"])
        self.assertEqual(self.rows["chain (fin 7.2g)"][1:4], ["failed", "32", "31"])

    def test_top_point_per_crossing(self):
        # slow_cold has no range run, ss_bcs_cold's chain gave nothing at its top, fast_hot's range log is garbled
        self.assertEqual(self.rows[TOP][1:6], ["failed", "failed", "failed at 7.74 GHz", "failed", "no (failed run)"])
        self.assertNotIn("chain_top (fin at the QVCO's top plus 5 %)", self.rows)

    def test_rows_of_other_benches_left_out(self):
        self.assertNotIn("loop_only", self.rows)

    def test_garbled_value_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.values(os.path.join(CASES, "garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            crossings.values(os.path.join(CASES, "no_such.csv"))


class RangeFigures(unittest.TestCase):
    def test_top_with_margin(self):
        # 7.37 GHz and 5 % is 7.7385, rounded up to the next 10 MHz
        self.assertAlmostEqual(crossings.top_fin(os.path.join(RUNS, "ss_bcs_cold")), 7.74)

    def test_lock_band_nearest_centre(self):
        # centres 7.285, 6.525 and 6.38 GHz: band 2 lies 20 MHz below 6.4 GHz and band 1 125 MHz above
        self.assertEqual(crossings.lock_band(os.path.join(RUNS, "ss_bcs_cold")), 2)

    def test_chain_points(self):
        points = crossings.chain_points("ss_bcs_cold", os.path.join(RUNS, "ss_bcs_cold"), CONFIGS[0][0], ROOT)
        self.assertEqual(points, ["5.5g", "7.2g", "7.74g"])

    def test_missing_and_garbled_range_runs_fail(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.top_fin(os.path.join(RUNS, "slow_cold"))
        with self.assertRaises(crossings.CrossingsError):
            crossings.top_fin(os.path.join(RUNS, "fast_hot"))


class Previous(unittest.TestCase):
    def test_missing_run_takes_the_earlier_cell(self):
        previous = crossings.previous_table(os.path.join(CASES, "previous.rst"))
        self.assertEqual(previous[1], "1234abc")
        table, _ = crossings.lines_for(RUNS, CONFIGS, BENCHES, previous=previous)
        rows = {cells[0]: cells[1:] for cells in table}
        # the pump ran at slow_cold only, and the earlier table had no mixed corners
        self.assertEqual(rows["overlap"][1:5], ["281.7", "166.09 (earlier run)", "failed", "failed"])
        self.assertEqual(rows["ratio"][1:3], ["15.998", "failed"])
        text = crossings.document(table, [], "abc", previous[1])
        self.assertIn("come from the table written on commit 1234abc.", text)

    def test_earlier_cell_is_judged(self):
        previous = ({"offset": {"figure at fast, 125 °C, 1.14 V": "30", "netlist": "schematic cells"}}, "1234abc")
        rows = {cells[0]: cells[1:] for cells in crossings.lines_for(RUNS, CONFIGS, ("pump",), previous=previous)[0]}
        self.assertEqual(rows["offset"][2], "30 (earlier run)")
        garbled = ({"offset": {"figure at fast, 125 °C, 1.14 V": "n/a", "netlist": "schematic cells"}}, "1234abc")
        with self.assertRaises(crossings.CrossingsError):
            crossings.lines_for(RUNS, CONFIGS, ("pump",), previous=garbled)

    def test_table_without_rows_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.previous_table(os.path.join(CASES, "garbled.csv"))


class MixedConfig(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_copy_adds_the_mixed_corners(self):
        crossings.write_config("tests/cases/crossings/corner_config.toml", self.folder)
        with open(os.path.join(self.folder, "corner_limits.toml"), "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        self.assertEqual([corner["name"] for corner in corners], ["tt", "ss_bcs", "ff_wcs"])
        self.assertEqual((corners[1]["process"], corners[1]["res"], corners[1]["temp"]), ("ss", "bcs", -40))
        self.assertEqual((corners[2]["process"], corners[2]["cap"], corners[2]["temp"]), ("ff", "wcs", 125))
        with open(os.path.join(self.folder, "corner_config.toml"), "rb") as handle:
            self.assertEqual(tomllib.load(handle)["include"], os.path.join(self.folder, "corner_limits.toml"))

    def test_limits_without_corners_fail(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.write_config("tests/cases/crossings/config.toml", self.folder)


if __name__ == "__main__":
    unittest.main()
