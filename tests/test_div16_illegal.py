import itertools
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import div16_illegal  # noqa: E402

LEGAL_SEQUENCE = ["0000", "0001", "0011", "0111", "1111", "1110", "1100", "1000"]


def state(text):
    # text is written phase 3 first, states are held phase 0 first
    return tuple(int(bit) for bit in reversed(text))


class Counter(unittest.TestCase):
    def test_legal_cycle_order(self):
        for current, following in zip(LEGAL_SEQUENCE, LEGAL_SEQUENCE[1:] + LEGAL_SEQUENCE[:1]):
            self.assertEqual(div16_illegal.code(div16_illegal.corrected_step(state(current))), following)

    def test_correction_follows_phase3_in_legal_cycle(self):
        for text in LEGAL_SEQUENCE:
            self.assertTrue(div16_illegal.legal(state(text)))
            self.assertEqual(div16_illegal.corrected_input(state(text)), 1 - state(text)[3])

    def test_one_illegal_cycle_of_eight(self):
        cycles = div16_illegal.illegal_cycles()
        self.assertEqual(len(cycles), 1)
        self.assertEqual(len(cycles[0]), 8)
        self.assertFalse(any(div16_illegal.legal(member) for member in cycles[0]))

    def test_known_recoveries(self):
        self.assertEqual(div16_illegal.recovery(state("0010")), 3)
        self.assertEqual(div16_illegal.recovery(state("1101")), 3)
        self.assertEqual(div16_illegal.recovery(state("0100")), 1)
        self.assertEqual(div16_illegal.recovery(state("0111")), 0)

    def test_code_order(self):
        self.assertEqual(div16_illegal.binary(state("0010")), 2)
        self.assertEqual(div16_illegal.binary(state("0100")), 4)
        self.assertEqual(div16_illegal.code((1, 0, 0, 0)), "0001")

    def test_wrong_phase_never_recovers(self):
        wrong = lambda s: int(s[1] + (1 - s[2]) + (1 - s[3]) >= 2)
        with mock.patch.object(div16_illegal, "corrected_input", wrong):
            with self.assertRaises(RuntimeError):
                div16_illegal.recovery(state("0010"))

    def test_every_state_recovers_within_limit(self):
        worst = max(div16_illegal.recovery(s) for s in itertools.product((0, 1), repeat=4))
        self.assertEqual(worst, 3)


class Deck(unittest.TestCase):
    def test_deck_starts_each_state(self):
        starts = [state("0010"), state("1101")]
        text = div16_illegal.deck(starts)
        self.assertIn("* start 0010", text)
        self.assertIn("* start 1101", text)
        self.assertIn("v(phase1_1)={vdd}", text)
        self.assertIn("v(phase2_1)=0", text)
        self.assertIn("abs(start_code - 2)", text)
        self.assertIn("abs(start_code - 13)", text)
        self.assertTrue(text.rstrip().endswith(".end"))

    def test_written_deck_matches_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "deck.sp")
            with mock.patch.object(sys, "argv", ["div16_illegal.py", target]), \
                    mock.patch("builtins.print"):
                div16_illegal.main()
            with open(target) as written, open(os.path.join(os.path.dirname(__file__), "..",
                                                             "benches", "div16_illegal.sp")) as kept:
                self.assertEqual(written.read(), kept.read())

    def test_empty_start_list_fails(self):
        with self.assertRaises(ValueError):
            div16_illegal.deck([])

    def test_garbled_state_fails(self):
        with self.assertRaises(ValueError):
            div16_illegal.deck([(0, 1, 0)])


if __name__ == "__main__":
    unittest.main()
