import json
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from bgr import flow, measure

CLEAN = "check_setup begin\ncheck_setup end\n"

# the tail of a timing log, as OpenSTA prints it
TIMING = CLEAN + """corner slow
min_delay/hold group clk
divider[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    0.41    1.09    0.68 (MET)
worst slack max 294.1423
worst slack min -0.0314
"""

VIOLATION = """violation type: Short
\tsrcs: net:_01_ net:_02_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def timing_log(setup, hold):
    return CLEAN + f"worst slack max {setup}\nworst slack min {hold}\n"


class SlackTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.slacks(TIMING), {"setup": 294.1423, "hold": -0.0314})

    def test_order_does_not_swap_setup_and_hold(self):
        text = CLEAN + "worst slack min 0.13\nworst slack max 297.8\n"
        self.assertEqual(flow.slacks(text), {"setup": 297.8, "hold": 0.13})

    def test_no_constrained_path_fails(self):
        for value in ("INF", "-INF", "1e+30", "nan"):
            with self.subTest(value=value), self.assertRaises(measure.MeasurementError):
                flow.slacks(timing_log(value, 0.1))

    def test_missing_or_garbled_slack_fails(self):
        for text in (CLEAN + "worst slack max 294.1\n", CLEAN, "", timing_log("2.x", 0.1),
                     timing_log(1.0, 0.1) + "worst slack min 0.2\n"):
            with self.subTest(text=text), self.assertRaises(measure.MeasurementError):
                flow.slacks(text)

    def test_unclean_check_setup_fails(self):
        text = "check_setup begin\nWarning: There is 1 unclocked register/latch pin.\ncheck_setup end\n"
        with self.assertRaises(measure.MeasurementError):
            flow.slacks(text + "worst slack max 1.0\nworst slack min 0.1\n")
        with self.assertRaises(measure.MeasurementError):
            flow.slacks("worst slack max 1.0\nworst slack min 0.1\n")


class RouteTest(unittest.TestCase):
    def counted(self, metrics, report):
        with tempfile.TemporaryDirectory() as folder:
            metrics_path, report_path = Path(folder, "5_2_route.json"), Path(folder, "5_route_drc.rpt")
            if metrics is not None:
                metrics_path.write_text(metrics)
            if report is not None:
                report_path.write_text(report)
            return flow.route_violations(metrics_path, report_path)

    def test_known_answers(self):
        metrics = {"detailedroute__route__drc_errors__iter:0": 3, flow.METRIC: 0}
        self.assertEqual(self.counted(json.dumps(metrics), ""), 0)
        self.assertEqual(self.counted(json.dumps({flow.METRIC: 2}), VIOLATION * 2), 2)

    def test_missing_garbled_or_disagreeing_fails(self):
        cases = [(None, ""), (json.dumps({flow.METRIC: 0}), None), ("{", ""), ("[1]", ""),
                 (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), ""),
                 (json.dumps({flow.METRIC: "0"}), ""), (json.dumps({flow.METRIC: 0}), VIOLATION)]
        for metrics, report in cases:
            with self.subTest(metrics=metrics, report=report), self.assertRaises(measure.MeasurementError):
                self.counted(metrics, report)


class FiguresTest(unittest.TestCase):
    def test_corners_stay_apart(self):
        logs = {"slow": timing_log(294.1, 0.53), "fast": timing_log(297.8, -0.02)}

        def timing(corner, liberty, rules, design, folder):
            expected = {"slow": ("ss_n40C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}[corner]
            self.assertIn(expected[0], liberty)
            self.assertIn(f".{expected[1]}.", rules.name)
            return flow.slacks(logs[corner])

        settings = {"SLOW_LIB_FILES": "/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib",
                    "FAST_LIB_FILES": "/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"}
        with tempfile.TemporaryDirectory() as folder:
            results = Path(folder, "results")
            results.mkdir()
            for name in ("6_final.odb", "6_final.gds"):
                (results / name).write_text("")
            settings.update(RESULTS_DIR=str(results), LOG_DIR=folder, REPORTS_DIR=folder)
            printed = "".join(f"{name}: {value}\n" for name, value in settings.items())
            with mock.patch.object(flow, "environment", return_value=(Path(folder), Path(folder, "Makefile"))), \
                    mock.patch.object(flow, "make", side_effect=["", printed]), \
                    mock.patch.object(flow, "route_violations", return_value=0), \
                    mock.patch.object(flow, "timing", side_effect=timing):
                found = flow.measured()
        self.assertEqual(found, {"route_violations": 0, "setup_slack_slow_ns": 294.1, "hold_slack_slow_ns": 0.53,
                                 "setup_slack_fast_ns": 297.8, "hold_slack_fast_ns": -0.02})

    def test_missing_folder_fails(self):
        with mock.patch.dict(os.environ, clear=True), self.assertRaises(measure.MeasurementError):
            flow.environment()

    def test_missing_setting_fails(self):
        with self.assertRaises(measure.MeasurementError):
            flow.settings("SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: \n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])

    def test_failed_run_reports_nonzero(self):
        with mock.patch.object(flow, "measured", side_effect=measure.MeasurementError("the flow failed")), \
                mock.patch("sys.stderr"):
            self.assertEqual(flow.main(), 1)


if __name__ == "__main__":
    unittest.main()
