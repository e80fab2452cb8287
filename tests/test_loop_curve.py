import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402

FORCED = [(0.3502, 6.27439e9), (0.5664, 6.35506e9), (0.7869, 6.41226e9)]


class Bracket(unittest.TestCase):
    def test_above_mid_in_both_orders(self):
        held = (0.7301, 6.4043e9)
        expected = [FORCED[1], held, FORCED[2]]
        self.assertEqual(loop.bracket(FORCED, held), expected)
        self.assertEqual(loop.bracket(FORCED[::-1], held), expected)

    def test_below_mid_in_both_orders(self):
        held = (0.4500, 6.32e9)
        expected = [FORCED[0], held, FORCED[1]]
        self.assertEqual(loop.bracket(FORCED, held), expected)
        self.assertEqual(loop.bracket(FORCED[::-1], held), expected)

    def test_outside_the_forced_range_fails(self):
        for vtune in (0.30, 0.3502, 0.7869, 0.85):
            with self.assertRaises(loop.LoopError):
                loop.bracket(FORCED, (vtune, 6.4e9))


if __name__ == "__main__":
    unittest.main()
