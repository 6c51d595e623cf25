"""Flow figure tests."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import flow_figures  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


class CornerReport(unittest.TestCase):
    def test_known_report(self):
        print("flow figures: known corner report")
        values = flow_figures.parse_corner_report(case("flow_corner_known.txt"))
        self.assertAlmostEqual(values["setup_slack_ns"], 197.424347, places=5)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.659012, places=5)
        self.assertEqual(values["antenna_nets"], 0)
        self.assertEqual(values["unrouted_nets"], 0)

    def test_worst_of_setup_and_hold(self):
        print("flow figures: the worst of setup and hold, either one negative")
        setup = flow_figures.parse_corner_report(case("flow_corner_setup_worst.txt"))
        hold = flow_figures.parse_corner_report(case("flow_corner_hold_worst.txt"))
        self.assertEqual(flow_figures.figures({"slow": setup}, 0)["slack_slow_ns"], -0.25)
        self.assertEqual(flow_figures.figures({"slow": hold}, 0)["slack_slow_ns"], -0.25)

    def test_garbled_report(self):
        print("flow figures: a garbled slack must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "'0.6x' is not a number"):
            flow_figures.parse_corner_report(case("flow_corner_garbled.txt"))

    def test_unconstrained_slack(self):
        print("flow figures: a slack of 1e30 from no constrained path must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "hold_slack_ns has no constrained path"):
            flow_figures.parse_corner_report(case("flow_corner_unconstrained.txt"))

    def test_short_report(self):
        print("flow figures: a report without its hold slack must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "no hold_slack_ns"):
            flow_figures.parse_corner_report(case("flow_corner_short.txt"))

    def test_missing_report(self):
        print("flow figures: a missing corner report must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "cannot read"):
            flow_figures.parse_corner_report(case("flow_corner_absent.txt"))


class RouteViolations(unittest.TestCase):
    def test_known_report(self):
        print("flow figures: three DRC violations, as the router's log ends")
        count = flow_figures.count_route_violations(case("flow_drc_known.rpt"), case("flow_route_three.txt"))
        self.assertEqual(count, 3)

    def test_clean_route(self):
        print("flow figures: an empty DRC report after a clean last iteration")
        count = flow_figures.count_route_violations(case("flow_drc_empty.rpt"), case("flow_route_clean.txt"))
        self.assertEqual(count, 0)

    def test_report_against_log(self):
        print("flow figures: a DRC report that the log contradicts must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "lists 0 violations, .* ends on 3"):
            flow_figures.count_route_violations(case("flow_drc_empty.rpt"), case("flow_route_three.txt"))
        with self.assertRaisesRegex(flow_figures.ReportError, "lists 3 violations, .* ends on 0"):
            flow_figures.count_route_violations(case("flow_drc_known.rpt"), case("flow_route_clean.txt"))

    def test_unfinished_log(self):
        print("flow figures: a router log with no final count must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "no final violation count"):
            flow_figures.count_route_violations(case("flow_drc_empty.rpt"), case("flow_route_cut.txt"))

    def test_garbled_report(self):
        print("flow figures: a garbled DRC report must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "unexpected line 'bbox"):
            flow_figures.count_route_violations(case("flow_drc_garbled.rpt"), case("flow_route_three.txt"))

    def test_missing_report(self):
        print("flow figures: a missing DRC report must fail")
        with self.assertRaisesRegex(flow_figures.ReportError, "cannot read"):
            flow_figures.count_route_violations(case("flow_drc_absent.rpt"), case("flow_route_clean.txt"))


class Figures(unittest.TestCase):
    def test_violations_add_up(self):
        print("flow figures: DRC, antenna and unrouted nets add up, the worse corner counts")
        slow = {"setup_slack_ns": 5.0, "hold_slack_ns": 0.4, "antenna_nets": 2, "unrouted_nets": 0}
        fast = {"setup_slack_ns": 7.0, "hold_slack_ns": 0.1, "antenna_nets": 1, "unrouted_nets": 1}
        self.assertEqual(flow_figures.figures({"slow": slow, "fast": fast}, 3)["violations"], 6)
        self.assertEqual(flow_figures.figures({"fast": fast, "slow": slow}, 3)["violations"], 6)

    def test_slack_stays_with_its_corner(self):
        print("flow figures: each corner keeps its own slack")
        slow = {"setup_slack_ns": 5.0, "hold_slack_ns": 0.4, "antenna_nets": 0, "unrouted_nets": 0}
        fast = {"setup_slack_ns": 7.0, "hold_slack_ns": 0.1, "antenna_nets": 0, "unrouted_nets": 0}
        result = flow_figures.figures({"fast": fast, "slow": slow}, 0)
        self.assertEqual(result["slack_slow_ns"], 0.4)
        self.assertEqual(result["slack_fast_ns"], 0.1)


if __name__ == "__main__":
    unittest.main()
