import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import offset_search_flow as flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class TimingReportTest(unittest.TestCase):

    def test_known_run(self):
        worst = flow.worst_slacks(case("flow_timing.rpt"))
        self.assertEqual(worst, {"slow": 0.4169, "fast": 0.1781})

    def test_worst_of_setup_and_hold(self):
        worst = flow.worst_slacks(case("flow_timing_slow_first.rpt"))
        self.assertEqual(worst["slow"], -0.25)
        self.assertEqual(worst["fast"], 0.04)

    def test_corner_order(self):
        self.assertEqual(flow.worst_slacks(case("flow_timing_fast_first.rpt")),
                         flow.worst_slacks(case("flow_timing_slow_first.rpt")))

    def test_missing_corner(self):
        with self.assertRaisesRegex(flow.ReportError, "no fast corner"):
            flow.worst_slacks(case("flow_timing_no_fast.rpt"))

    def test_missing_hold(self):
        with self.assertRaisesRegex(flow.ReportError, "no hold slack at corner fast"):
            flow.worst_slacks(case("flow_timing_no_hold.rpt"))

    def test_garbled_slack(self):
        with self.assertRaisesRegex(flow.ReportError, "not a number"):
            flow.worst_slacks(case("flow_timing_garbled.rpt"))

    def test_untimed_corner(self):
        with self.assertRaisesRegex(flow.ReportError, "no path was timed"):
            flow.worst_slacks(case("flow_timing_untimed.rpt"))

    def test_corner_twice(self):
        with self.assertRaisesRegex(flow.ReportError, "appears twice"):
            flow.worst_slacks(case("flow_timing_twice.rpt"))

    def test_empty_report(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slacks("")


class RouteMetricsTest(unittest.TestCase):

    def test_known_run(self):
        # The router's early iterations left 31, 1 and 4 violations.
        self.assertEqual(flow.route_violations(case("flow_route.json")), 0)

    def test_violations_left(self):
        self.assertEqual(flow.route_violations(case("flow_route_violations.json")), 3)

    def test_missing_final_count(self):
        with self.assertRaisesRegex(flow.ReportError, "no detailedroute__route__drc_errors"):
            flow.route_violations(case("flow_route_no_final.json"))

    def test_garbled_metrics(self):
        with self.assertRaisesRegex(flow.ReportError, "not JSON"):
            flow.route_violations(case("flow_route_garbled.json"))

    def test_count_not_integer(self):
        with self.assertRaisesRegex(flow.ReportError, "not a count"):
            flow.route_violations('{"detailedroute__route__drc_errors": "0"}')


class OutputDelayTest(unittest.TestCase):

    def test_known_run(self):
        self.assertEqual(flow.unconstrained_outputs(case("flow_timing.rpt")), {"strobe"})

    def test_two_missing(self):
        report = ("Warning: There are 2 output ports missing set_output_delay.\n  half\n  strobe\n"
                  "Warning: There is 1 unconstrained endpoint.\n  strobe\n")
        self.assertEqual(flow.unconstrained_outputs(report), {"half", "strobe"})

    def test_none_missing(self):
        self.assertEqual(flow.unconstrained_outputs("corner: slow\nsetup_slack_ns: 1.0\n"), set())

    def test_list_cut_short(self):
        report = "Warning: There are 2 output ports missing set_output_delay.\n  strobe\nStartpoint: x\n"
        with self.assertRaisesRegex(flow.ReportError, "names 1 of 2"):
            flow.unconstrained_outputs(report)


class FailedRunTest(unittest.TestCase):

    def test_missing_flow_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as work:
            environment = dict(os.environ, FLOW_HOME=os.path.join(work, "nokit"))
            result = subprocess.run(
                [sys.executable, os.path.join(ROOT, "flow", "offset_search_flow.py"), "--work", work],
                capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no ORFS Makefile", result.stderr)


if __name__ == "__main__":
    unittest.main()
