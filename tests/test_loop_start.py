import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402


def setup(common=0.47):
    return {"rest": {"common": 0.62, "vvar": 0.86, "bank": 0.57}, "tank_common": {5: common}}


class RunningCharge(unittest.TestCase):
    # band 5 has bits 0 and 2 on; the tanks fall from 0.62 to 0.47 V, a drop of 0.15 V
    def test_gates_and_bias(self):
        text = "\n".join(loop.running_charge(setup(), 5))
        for core in "iq":
            self.assertIn(f"v(xpll.xqvco.xcore_{core}.vp)=1.01000 v(xpll.xqvco.xcore_{core}.vn)=1.01000", text)
        self.assertIn("v(xpll.vvar)=0.86000 v(xpll.xqvco.vvar_i)=0.86000 v(xpll.xqvco.vvar_q)=0.86000", text)

    def test_bank_nodes_by_bit(self):
        text = "\n".join(loop.running_charge(setup(), 5))
        on, off = 0.3 * 0.15, 0.57 + 0.8 * 0.15
        for core in "iq":
            for winding in "dg":
                for bit, level in ((0, on), (1, off), (2, on), (3, off)):
                    for node in ("na", "nb"):
                        self.assertIn(f"v(xpll.xqvco.xcore_{core}.xb{winding}{bit}.{node})={level:.5f}", text)

    def test_band_without_a_run_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.running_charge(setup(), 6)

    def test_rise_or_garbled_drop_fails(self):
        for common in (0.7, float("nan")):
            with self.assertRaises(loop.LoopError):
                loop.running_charge(setup(common), 5)


if __name__ == "__main__":
    unittest.main()
