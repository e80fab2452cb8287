import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIGS = (("tests/cases/crossings/config.toml", {}),)
BENCHES = ("div16", "divider_chain", "pump")


class Crossings(unittest.TestCase):
    def setUp(self):
        table, self.sampled = crossings.lines_for(os.path.join(CASES, "runs"), CONFIGS, BENCHES)
        self.rows = {cells[0]: cells[1:] for cells in table}

    def test_figures_and_verdicts(self):
        self.assertEqual(self.rows["overlap"], ["150 to 250 ps", "281.7", "failed", "no (failed run)", "schematic cells"])
        self.assertEqual(self.rows["chain (fin 5.5g)"][1:], ["32 (console)", "32", "yes", "schematic cells"])
        self.assertEqual(self.rows["chain_top (fin 7.6g)"][1:4], ["not required", "31.5", "no"])
        self.assertEqual(self.sampled, ["offset"])

    def test_negative_figure_against_a_lone_maximum(self):
        self.assertEqual(self.rows["offset"][1], "-3.2 (console)")
        self.assertEqual(self.rows["offset"][3], "no (failed run)")
        self.assertFalse(crossings.holds({"max": 25}, -3.2))

    def test_failed_exit_and_missing_point(self):
        self.assertEqual(self.rows["ratio"][1:3], ["15.998", "failed"])
        self.assertEqual(self.rows["chain (fin 7.2g)"][1:3], ["failed", "32"])

    def test_rows_of_other_benches_left_out(self):
        self.assertNotIn("loop_only", self.rows)

    def test_garbled_value_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.values(os.path.join(CASES, "garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            crossings.values(os.path.join(CASES, "no_such.csv"))


if __name__ == "__main__":
    unittest.main()
