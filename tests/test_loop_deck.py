import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402


def setup():
    return {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice", "top": "top.sp",
            "settling_top": "settling.sp", "extra": "", "standins": ""}


class Start(unittest.TestCase):
    def test_operating_point_kick(self):
        text = loop.deck(dict(setup(), tank_level=0.62), 7, 11, 0, 1, 0.6, 3e-9, 20e-9)
        self.assertIn(".ic v(xpll.i_p)=0.62500 v(xpll.i_n)=0.61500", text)
        self.assertIn(".ic v(xpll.vtune)=0.60000", text)

    def test_forced_run_holds_the_reference_low(self):
        text = loop.deck(dict(setup(), tank_level=0.62), 7, 11, 1, 2, None, None, 30e-9)
        self.assertNotIn("v(xpll.vtune)=", text)
        self.assertIn("tran ", text)


if __name__ == "__main__":
    unittest.main()
