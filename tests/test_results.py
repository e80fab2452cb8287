import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "results")


class Results(unittest.TestCase):
    def setUp(self):
        self.specs = results.limits([os.path.join(CASES, "limits.toml")])
        self.found = results.values([os.path.join(CASES, "values.csv")])

    def test_worst_of_each_corner(self):
        spread, floor, window = (self.specs[name] for name in ("spread", "floor", "window"))
        self.assertEqual(results.worst(spread, self.found["spread"]["tt"]), "5")
        self.assertEqual(results.worst(spread, self.found["spread"]["slow"]), "7")
        self.assertEqual(results.worst(floor, self.found["floor"]["fast"]), "6.1")
        self.assertEqual(results.worst(window, self.found["window"]["tt"]), "1 to 2")

    def test_status(self):
        text = results.table(self.specs, self.found, "a test run")
        rows = {block.split("\n")[0].strip(): block for block in text.split("   * - ")[1:]}
        self.assertIn("missed", rows["spread"])
        self.assertIn("missed", rows["floor"])
        self.assertIn("met", rows["window"])
        self.assertIn("not measured", rows["absent"])

    def test_source_of_a_figure_from_another_run(self):
        specs = {"lock": {"figure": "loop.lock_error_ps", "max": 25},
                 "model_agreement": {"figure": "loop.model_error_pct", "max": 20}}
        text = results.table(specs, {}, "a test run")
        rows = {block.split("\n")[0].strip(): block for block in text.split("   * - ")[1:]}
        self.assertIn("settling run", rows["lock"])
        self.assertNotIn("settling run", rows["model_agreement"])

    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.values([os.path.join(CASES, "garbled.csv")])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            results.values([os.path.join(CASES, "no_such.csv")])


if __name__ == "__main__":
    unittest.main()
