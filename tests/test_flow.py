import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


class CornerSlacks(unittest.TestCase):
    def test_known_slacks(self):
        slacks = flow.corner_slacks(flow.read_text(case("finish.rpt")))
        self.assertEqual(slacks, {"slow": (0.612, 0.187), "fast": (2.953, 0.041)})

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "fast"):
            flow.corner_slacks(flow.read_text(case("finish_no_fast.rpt")))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "min"):
            flow.corner_slacks(flow.read_text(case("finish_no_hold.rpt")))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "2.95.30"):
            flow.corner_slacks(flow.read_text(case("finish_garbled.rpt")))

    def test_untimed_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(flow.read_text(case("finish_untimed.rpt")))

    def test_missing_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_text(case("no_such.rpt"))


class Metrics(unittest.TestCase):
    def test_known_route_violations(self):
        self.assertEqual(flow.route_violations(flow.read_json(case("route.json"))), 3)

    def test_known_size(self):
        area, cells = flow.design_size(flow.read_json(case("report.json")))
        self.assertAlmostEqual(area, 144547.2, places=1)
        self.assertEqual(cells, 6187)

    def test_missing_metric_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "drc_errors"):
            flow.route_violations(flow.read_json(case("report.json")))

    def test_garbled_metric_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(flow.read_json(case("route_garbled.json")))

    def test_broken_json_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read_json(case("finish.rpt"))


class Checks(unittest.TestCase):
    def setUp(self):
        self.text = flow.read_text(case("finish_checks.rpt"))

    def test_known_spread_early_worse(self):
        # early timing spreads 50 ps at slow, late 20 ps
        self.assertAlmostEqual(flow.phase_spread(self.text, "slow"), 50.0, places=3)

    def test_known_spread_late_worse(self):
        # late timing spreads 30 ps at fast, early 8 ps
        self.assertAlmostEqual(flow.phase_spread(self.text, "fast"), 30.0, places=3)

    def test_known_antennas(self):
        self.assertEqual(flow.antenna_violations(self.text), 3)

    def test_known_unconstrained(self):
        count, endpoints = flow.unconstrained_endpoints(self.text)
        self.assertEqual(count, 2)
        self.assertEqual(endpoints[0], "cfg_clk")

    def test_garbled_arrival_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "0.62.00"):
            flow.phase_spread(flow.read_text(case("finish_checks_garbled.rpt")), "slow")

    def test_garbled_antennas_fail(self):
        with self.assertRaisesRegex(flow.FlowError, "antenna"):
            flow.antenna_violations(flow.read_text(case("finish_checks_garbled.rpt")))

    def test_short_endpoint_list_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "1 listed"):
            flow.unconstrained_endpoints(flow.read_text(case("finish_checks_garbled.rpt")))

    def test_missing_bit_fails(self):
        with self.assertRaisesRegex(flow.FlowError, r"min arrival for bits \[1\]"):
            flow.phase_spread(flow.read_text(case("finish_checks_missing.rpt")), "slow")

    def test_missing_arrival_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "none"):
            flow.phase_spread(flow.read_text(case("finish_checks_missing.rpt")), "fast")

    def test_missing_sections_fail(self):
        text = flow.read_text(case("finish_checks_missing.rpt"))
        with self.assertRaisesRegex(flow.FlowError, "no section"):
            flow.antenna_violations(text)
        with self.assertRaisesRegex(flow.FlowError, "no section"):
            flow.unconstrained_endpoints(text)

    def test_bit_on_two_flops_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "reaches 2"):
            flow.phase_spread(flow.read_text(case("finish_checks_split.rpt")), "slow")

    def test_repeated_section_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "2 times"):
            flow.phase_spread(flow.read_text(case("finish_checks_split.rpt")), "fast")


if __name__ == "__main__":
    unittest.main()
