import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import area  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "area", "block.sp")


class Area(unittest.TestCase):
    def test_known_block(self):
        cells = area.subcircuits([CASE])
        mosfet = (2 + 0.6) * (2 * (0.5 + 0.46) + 0.46)
        leaf = mosfet + 4 * 4
        self.assertAlmostEqual(area.area("leaf", cells), leaf)
        self.assertAlmostEqual(area.area("block", cells), leaf + mosfet + 5 * 5 + 3 * 10)

    def test_unknown_device_fails(self):
        cells = {"top": {"defaults": {}, "devices": [["a", "b", "nokit_nmos", "w=1u"]]}}
        with self.assertRaises(area.AreaError):
            area.area("top", cells)

    def test_garbled_size_fails(self):
        with self.assertRaises(area.AreaError):
            area.number("4x")


if __name__ == "__main__":
    unittest.main()
