import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")


def devices(lines):
    found = {}
    for line in lines:
        parsed = line.split()
        if parsed and parsed[0][0] == "X" and "sg13_lv_nmos" in parsed:
            found[parsed[0]] = (parsed[1:5], dict(field.split("=") for field in parsed[6:]))
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "two_fingers.spice")) as case:
            self.merged = merge_fingers.merge(case.read().splitlines())

    def test_parallel_fingers_as_mean_finger_times_m(self):
        nets, parameters = devices(self.merged)["X0"]
        self.assertEqual(nets, ["a", "g", "vss", "vss"])
        self.assertAlmostEqual(float(parameters["w"]), 3e-6, delta=1e-12)
        self.assertEqual(parameters["m"], "2")
        self.assertNotIn("ng", parameters)

    def test_reversed_finger_adds_its_source_to_the_drain(self):
        _, parameters = devices(self.merged)["X0"]
        self.assertAlmostEqual(float(parameters["ad"]), (0.76e-12 + 0.9e-12) / 2, delta=1e-18)
        self.assertAlmostEqual(float(parameters["as"]), (0.38e-12 + 0.2e-12) / 2, delta=1e-18)
        self.assertAlmostEqual(float(parameters["pd"]), (4.38e-6 + 5e-6) / 2, delta=1e-12)
        self.assertAlmostEqual(float(parameters["ps"]), (2.38e-6 + 1.5e-6) / 2, delta=1e-12)

    def test_other_lengths_stay_apart(self):
        found = devices(self.merged)
        self.assertEqual(sorted(found), ["X0", "X2", "X3"])
        self.assertEqual(found["X2"][1]["l"], "0.5u")
        self.assertEqual(found["X3"][1]["m"], "1")

    def test_other_lines_kept(self):
        self.assertIn("Cw0 a b 4.3e-17", self.merged)
        self.assertIn("X4 a b cap_cmim l=6u w=6u", self.merged)
        self.assertEqual(self.merged[-1], ".ends pair")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "garbled.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unreadable value", result.stderr)

    def test_merged_twice_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(self.merged)


if __name__ == "__main__":
    unittest.main()
