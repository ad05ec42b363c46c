import io
import re
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import flow_figures as figures  # noqa: E402

CASES = ROOT / "tests/cases"
SLOW, FAST = figures.CORNERS


def case(name):
    return (CASES / name).read_text()


PLAIN = {SLOW: ("1597.9443", "0.3930"), FAST: ("1599.0191", "0.1371")}


def with_slacks(log, corner, setup, hold):
    """One corner log with its worst slacks swapped for the given ones, and the slacks without
    the derate 0.0100 above them."""
    derated = {"max": setup, "min": hold}
    for side, plain in zip(("max", "min"), PLAIN[corner]):
        log = re.sub(rf"^worst slack {side} .*$", f"worst slack {side} {derated[side]}", log, count=1, flags=re.M)
        log = log.replace(f"plain slack {side} {plain}", f"plain slack {side} {float(derated[side]) + 0.01:.4f}")
    return log


def sta_logs(slow_setup="1597.8407", slow_hold="0.3731", fast_setup="1598.9755", fast_hold="0.1289"):
    """The two routed corner logs, with their worst slacks swapped for the given ones."""
    return {SLOW: with_slacks(case(f"flow_sta_{SLOW}.log"), SLOW, slow_setup, slow_hold),
            FAST: with_slacks(case(f"flow_sta_{FAST}.log"), FAST, fast_setup, fast_hold)}


def whole_run(drc="", route=None, lyrdb="flow_klayout_density.lyrdb", metrics=None,
              antennas="flow_antennas_clean.log", logs=None):
    return figures.figures(drc, route or case("flow_route.log"), case(lyrdb), metrics or case("flow_metrics.json"),
                           case(antennas), logs or sta_logs())


class KnownAnswers(unittest.TestCase):
    def test_drc_report_entries(self):
        self.assertEqual(figures.route_violations(case("flow_drc_five.rpt")), 5)

    def test_empty_drc_report_is_clean(self):
        self.assertEqual(figures.route_violations(""), 0)

    def test_last_router_iteration_counts(self):
        self.assertEqual(figures.last_route_violations(case("flow_route.log")), 0)

    def test_antenna_nets(self):
        self.assertEqual(figures.antenna_violations(case("flow_antennas_two.log")), 2)
        self.assertEqual(figures.antenna_violations(case("flow_antennas_clean.log")), 0)

    def test_klayout_density_markers_apart(self):
        self.assertEqual(figures.klayout_violations(case("flow_klayout_density.lyrdb")), (0, 15))
        self.assertEqual(figures.klayout_violations(case("flow_klayout_two.lyrdb")), (2, 15))

    def test_flow_electrical_counts(self):
        self.assertEqual(figures.flow_electrical(case("flow_metrics.json")), 0)
        metrics = case("flow_metrics.json").replace('"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": 3')
        self.assertEqual(figures.flow_electrical(metrics), 3)

    def test_corner_electrical_counts(self):
        self.assertEqual(figures.corner_electrical(sta_logs()[SLOW], SLOW), 0)
        log = sta_logs()[FAST].replace("max_fanout_violations 0", "max_fanout_violations 4")
        self.assertEqual(figures.corner_electrical(log, FAST), 4)

    def test_corner_slacks_in_ns(self):
        self.assertEqual(figures.corner_slacks(case(f"flow_sta_{SLOW}.log"), SLOW), (1597.8407, 0.3731))
        self.assertEqual(figures.corner_slacks(case(f"flow_sta_{FAST}.log"), FAST), (1598.9755, 0.1289))

    def test_negative_slack_keeps_its_sign(self):
        log = sta_logs(fast_hold="-0.0420")[FAST]
        self.assertEqual(figures.corner_slacks(log, FAST)[1], -0.042)

    def test_picoseconds_are_scaled(self):
        log = sta_logs(fast_hold="128.9")[FAST].replace(" time 1ns", " time 1ps")
        self.assertAlmostEqual(figures.corner_slacks(log, FAST)[1], 0.1289, places=9)

    def test_whole_run(self):
        route = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 5.")
        logs = sta_logs()
        logs[FAST] = logs[FAST].replace("max_slew_violations 0", "max_slew_violations 1")
        metrics = case("flow_metrics.json").replace('"finish__timing__drv__max_slew": 0', '"finish__timing__drv__max_slew": 1')
        result = whole_run(case("flow_drc_five.rpt"), route, "flow_klayout_two.lyrdb", metrics,
                           "flow_antennas_two.log", logs)
        self.assertEqual(result["violations"], 5 + 2 + 2 + 1 + 1)
        self.assertEqual(result["chip_density"], 15)
        self.assertEqual((result["setup_slack_ns"], result["setup_corner"]), (1597.8407, SLOW))
        self.assertEqual((result["hold_slack_ns"], result["hold_corner"]), (0.1289, FAST))


class WorstCorner(unittest.TestCase):
    def run_logs(self, **slacks):
        return whole_run(logs=sta_logs(**slacks))

    def test_clean_run(self):
        result = self.run_logs()
        self.assertEqual((result["violations"], result["setup_slack_ns"], result["hold_slack_ns"]),
                         (0, 1597.8407, 0.1289))

    def test_worst_setup_either_order(self):
        self.assertEqual(self.run_logs(slow_setup="3.5", fast_setup="4.5")["setup_slack_ns"], 3.5)
        self.assertEqual(self.run_logs(slow_setup="4.5", fast_setup="3.5")["setup_slack_ns"], 3.5)

    def test_worst_hold_either_order(self):
        self.assertEqual(self.run_logs(slow_hold="0.2", fast_hold="0.1")["hold_slack_ns"], 0.1)
        self.assertEqual(self.run_logs(slow_hold="0.1", fast_hold="0.2")["hold_slack_ns"], 0.1)

    def test_setup_and_hold_are_not_mixed(self):
        result = self.run_logs(slow_setup="5.0", slow_hold="0.3", fast_setup="6.0", fast_hold="0.2")
        self.assertEqual((result["setup_slack_ns"], result["hold_slack_ns"]), (5.0, 0.2))


class BadInput(unittest.TestCase):
    def test_cut_drc_report(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("flow_drc_cut.rpt"))

    def test_drc_report_with_stray_text(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations("Error: DRT-0000 something else\n")

    def test_drc_report_and_router_disagree(self):
        with self.assertRaises(figures.FigureError):
            whole_run(case("flow_drc_five.rpt"))

    def test_cut_or_foreign_klayout_report(self):
        for broken in (case("flow_klayout_cut.lyrdb"), "", "<report-database/>\n",
                       "<html><body>DRC</body></html>\n",
                       case("flow_klayout_two.lyrdb").replace("<multiplicity>1</multiplicity>",
                                                              "<multiplicity>many</multiplicity>", 1)):
            with self.assertRaises(figures.FigureError):
                figures.klayout_violations(broken)

    def test_garbled_or_short_flow_metrics(self):
        metrics = case("flow_metrics.json")
        for broken in (metrics[: len(metrics) // 2], "", "[]",
                       metrics.replace('"finish__timing__drv__max_fanout": 0,', ""),
                       metrics.replace('"finish__timing__drv__max_slew": 0', '"finish__timing__drv__max_slew": "0"'),
                       metrics.replace('"finish__timing__drv__max_cap": 0', '"finish__timing__drv__max_cap": -1')):
            with self.assertRaises(figures.FigureError):
                figures.flow_electrical(broken)

    def test_electrical_count_missing_or_doubled(self):
        log = sta_logs()[SLOW]
        for broken in (log.replace("max_capacitance_violations 0\n", ""),
                       log.replace("max_capacitance_violations 0", "max_capacitance_violations"),
                       log + "max_slew_violations 0\n"):
            with self.assertRaises(figures.FigureError):
                figures.corner_electrical(broken, SLOW)

    def test_derate_missing_or_changed(self):
        log = sta_logs()[FAST]
        for broken in (log.replace("derate set_timing_derate -late 1.0500\n", ""),
                       log.replace("-early 0.9500", "-early 1.0000"),
                       log.replace("derate set_timing_derate -late 1.0500",
                                   "derate set_timing_derate -late 1.0500\nderate set_timing_derate -late -cell_delay 1.0000")):
            with self.assertRaises(figures.FigureError):
                figures.corner_slacks(broken, FAST)

    def test_derate_without_effect(self):
        for corner in (SLOW, FAST):
            log = case(f"flow_sta_{corner}.log")
            for side, plain in zip(("max", "min"), PLAIN[corner]):
                worst = re.search(rf"^worst slack {side} (\S+)$", log, re.M).group(1)
                for broken in (log.replace(f"plain slack {side} {plain}", f"plain slack {side} {worst}"),
                               log.replace(f"plain slack {side} {plain}", f"plain slack {side} {float(worst) - 0.01:.4f}"),
                               log.replace(f"plain slack {side} {plain}\n", "")):
                    with self.assertRaises(figures.FigureError, msg=f"{corner} {side}"):
                        figures.corner_slacks(broken, corner)

    def test_time_unit_missing_or_unknown(self):
        log = case(f"flow_sta_{SLOW}.log")
        for broken in (log.replace(" time 1ns\n", ""), log.replace(" time 1ns", " time 1fs")):
            with self.assertRaises(figures.FigureError):
                figures.corner_slacks(broken, SLOW)

    def test_constraint_problem_voids_slacks(self):
        log = sta_logs()[SLOW]
        for broken in (log.replace("check_setup begin\n", "check_setup begin\nWarning: There are 15 unconstrained endpoints.\n"),
                       log.replace("check_setup end\n", "")):
            with self.assertRaises(figures.FigureError):
                figures.corner_slacks(broken, SLOW)

    def test_router_log_without_count(self):
        with self.assertRaises(figures.FigureError):
            figures.last_route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")

    def test_antenna_summary_missing_or_doubled(self):
        with self.assertRaises(figures.FigureError):
            figures.antenna_violations("")
        with self.assertRaises(figures.FigureError):
            figures.antenna_violations(case("flow_antennas_two.log") * 2)

    def test_log_of_the_wrong_corner(self):
        with self.assertRaises(figures.FigureError):
            figures.corner_slacks(case(f"flow_sta_{SLOW}.log"), FAST)

    def test_corner_missing(self):
        with self.assertRaises(figures.FigureError):
            whole_run(logs={SLOW: sta_logs()[SLOW]})

    def test_slack_missing_or_unbounded(self):
        log = case(f"flow_sta_{FAST}.log")
        for broken in (log.replace("worst slack min 0.1289\n", ""),
                       log.replace("worst slack min 0.1289", "worst slack min INF"),
                       log.replace("worst slack min 0.1289", "worst slack min 0.1289 0.2"),
                       log + "worst slack max 1.0\n"):
            with self.assertRaises(figures.FigureError):
                figures.corner_slacks(broken, FAST)

    def test_net_without_parasitics(self):
        log = case(f"flow_sta_{FAST}.log").replace("unconnected driver clkload3/Y\n", "")
        with self.assertRaises(figures.FigureError):
            figures.corner_slacks(log, FAST)

    def test_no_annotation_report(self):
        log = case(f"flow_sta_{FAST}.log").replace("Found 0 partially unannotated drivers.", "")
        with self.assertRaises(figures.FigureError):
            figures.corner_slacks(log, FAST)

    def test_missing_file_prints_no_figure(self):
        inputs = {"--drc-report": "flow_drc_empty.rpt", "--route-log": "flow_route.log",
                  "--klayout-drc": "flow_klayout_density.lyrdb", "--flow-metrics": "flow_metrics.json",
                  "--antenna-log": "flow_antennas_clean.log"}
        for option in inputs:
            argv = ["flow_figures.py"]
            for name, file in inputs.items():
                argv += [name, str(CASES / ("flow_missing" if name == option else file))]
            argv += ["--sta", f"{SLOW}={CASES / f'flow_sta_{SLOW}.log'}", "--sta", f"{FAST}={CASES / f'flow_sta_{FAST}.log'}"]
            out, err = io.StringIO(), io.StringIO()
            with mock.patch.object(sys, "argv", argv), redirect_stdout(out), redirect_stderr(err):
                self.assertEqual(figures.main(), 1, option)
            self.assertEqual(out.getvalue(), "", option)

    def test_figures_printed_for_signoff(self):
        argv = ["flow_figures.py", "--drc-report", str(CASES / "flow_drc_empty.rpt"),
                "--route-log", str(CASES / "flow_route.log"),
                "--klayout-drc", str(CASES / "flow_klayout_density.lyrdb"),
                "--flow-metrics", str(CASES / "flow_metrics.json"),
                "--antenna-log", str(CASES / "flow_antennas_clean.log"),
                "--sta", f"{SLOW}={CASES / f'flow_sta_{SLOW}.log'}",
                "--sta", f"{FAST}={CASES / f'flow_sta_{FAST}.log'}"]
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.object(sys, "argv", argv), redirect_stdout(out), redirect_stderr(err):
            self.assertEqual(figures.main(), 0)
        self.assertEqual(out.getvalue(), "violations = 0\nsetup_slack_ns = 1597.8407\nhold_slack_ns = 0.1289\n")


if __name__ == "__main__":
    unittest.main()
