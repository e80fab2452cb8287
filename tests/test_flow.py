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


if __name__ == "__main__":
    unittest.main()
