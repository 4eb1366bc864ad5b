"""Known-answer tests of what flow/run.py reads from the flow's reports and logs."""

import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("flow_run", HERE.parent / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

TIMING = """Found 9 unannotated drivers.
Found 0 partially unannotated drivers.
Startpoint: user_ce (input port clocked by clk)
Endpoint: sram_ce$_DFF_NN0_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
-------------------------------------------------------------
             9.9435   data required time
            -7.5795   data arrival time
-------------------------------------------------------------
             2.3641   slack (MET)


worst slack max 2.3641
worst slack min 0.5854
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 79 violations.
    elapsed time = 00:00:13, memory = 582.83 (MB).
[INFO DRT-0199]   Number of violations = 110.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0267] cpu time = 00:00:05, elapsed time = 00:00:05, memory = 582.84 (MB), peak = 582.72 (MB)
Total wire length = 6120 um.

[INFO DRT-0198] Complete detail routing.
Total wire length = 6120 um.
[INFO DRT-0180] Post processing.
"""


class Slacks(unittest.TestCase):
    def test_good_report(self):
        self.assertEqual(flow_run.read_slacks(TIMING, "good"), (2.3641, 0.5854))

    def test_negative_slacks_keep_their_sign(self):
        text = TIMING.replace("max 2.3641", "max -1.2500").replace("min 0.5854", "min -0.0310")
        self.assertEqual(flow_run.read_slacks(text, "negative"), (-1.25, -0.031))

    def test_missing_hold_line_fails(self):
        text = TIMING.replace("worst slack min 0.5854\n", "")
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slacks(text, "no hold")

    def test_empty_report_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slacks("", "empty")

    def test_garbled_number_fails(self):
        for value in ("2.36x", "INF", "", "--1.0"):
            with self.subTest(value=value), self.assertRaises(flow_run.FlowError):
                flow_run.read_slacks(TIMING.replace("max 2.3641", f"max {value}"), "garbled")

    def test_line_given_twice_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_slacks(TIMING + "worst slack max 5.0000\n", "twice")

    def test_missing_report_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow_run.FlowError):
                flow_run.read_file(Path(folder, "hacsa_timing_slow.rpt"))


class RouteViolations(unittest.TestCase):
    def test_last_count_is_taken(self):
        self.assertEqual(flow_run.read_route_violations(ROUTE, "good"), 3)

    def test_clean_route(self):
        text = ROUTE.replace("Number of violations = 3.", "Number of violations = 0.")
        self.assertEqual(flow_run.read_route_violations(text, "clean"), 0)

    def test_log_cut_before_the_end_fails(self):
        text = ROUTE.split("[INFO DRT-0198]")[0]
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_route_violations(text, "cut")

    def test_no_count_fails(self):
        text = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_route_violations(text, "no count")

    def test_garbled_count_fails(self):
        text = ROUTE.replace("Number of violations = 3.", "Number of violations = three.")
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_route_violations(text, "garbled")


class Variables(unittest.TestCase):
    GOOD = "\n".join(f"{name}: /work/{name.lower()}" for name in flow_run.VARIABLES)

    def test_all_read(self):
        values = flow_run.read_variables(self.GOOD)
        self.assertEqual(values["LOG_DIR"], "/work/log_dir")

    def test_empty_value_fails(self):
        with self.assertRaises(flow_run.FlowError):
            flow_run.read_variables(self.GOOD.replace("/work/slow_lib_files", ""))


class Main(unittest.TestCase):
    FIGURES = {"setup_slack_slow_ns": 2.1169, "setup_slack_fast_ns": 3.2579, "hold_slack_slow_ns": 0.6119,
               "hold_slack_fast_ns": -0.0205, "route_violations": 0}

    def run_main(self):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = flow_run.main()
        return status, stdout.getvalue()

    def test_figure_lines(self):
        with mock.patch.object(flow_run, "run_flow", return_value=dict(self.FIGURES)):
            status, printed = self.run_main()
        self.assertEqual(status, 0)
        self.assertEqual(printed.splitlines(), [
            "setup_slack_slow_ns = 2.1169",
            "setup_slack_fast_ns = 3.2579",
            "hold_slack_slow_ns = 0.6119",
            "hold_slack_fast_ns = -0.0205",
            "route_violations = 0",
        ])

    def test_missing_flow_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "FLOW_HOME": os.path.join(folder, "nowhere")}):
                status, printed = self.run_main()
        self.assertNotEqual(status, 0)
        self.assertEqual(printed, "")


if __name__ == "__main__":
    unittest.main()
