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

    def test_status_in_place_of_met(self):
        specs = {"supply_jitter": {"figure": "blocks.supply_jitter_pp_ps", "max": 4},
                 "jitter": {"figure": "blocks.jitter_rms_ps", "max": 4}}
        under = {"supply_jitter": {"tt": [0.5]}, "jitter": {"tt": [0.5]}}
        rows = {block.split("\n")[0].strip(): block for block in results.table(specs, under, "a test run").split("   * - ")[1:]}
        self.assertIn("missed with the pushing at the ripple's frequencies", rows["supply_jitter"])
        self.assertNotIn("- met", rows["supply_jitter"])
        self.assertIn("- met", rows["jitter"])
        # a figure over its limit stays a plain miss
        over = {"supply_jitter": {"tt": [5.0]}}
        text = results.table({"supply_jitter": specs["supply_jitter"]}, over, "a test run")
        self.assertIn("- missed\n", text)

    def test_loop_bandwidth_says_which(self):
        specs = {"loop_bandwidth": {"figure": "blocks.loop_bandwidth_mhz", "min": 4, "max": 6}}
        self.assertIn("open-loop unity-gain frequency", results.table(specs, {}, "a test run"))

    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.values([os.path.join(CASES, "garbled.csv")])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            results.values([os.path.join(CASES, "no_such.csv")])


if __name__ == "__main__":
    unittest.main()
