# ----------------------------------------------------------------------------
# test_flow_figures.py    Figures read from a stock-flow run
# ----------------------------------------------------------------------------

import importlib.util
import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow_run"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

SETUP_PATH = """Startpoint: cmp (input port clocked by clk)
Path Type: max
Corner: {corner}

                                  {slack}   slack (MET)

"""
HOLD_PATH = SETUP_PATH.replace("Path Type: max", "Path Type: min")


class FlowRun(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="flow_figures_"))
        for name in ("5_2_route.log", "5_2_route.json", "6_report.json", "6_finish.rpt"):
            shutil.copy(CASE / name, self.folder / name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def figures(self):
        return flow_figures.figures(self.folder, self.folder)

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def report(self, hold_paths, setup_paths):
        text = "\n==========\nfinish report_checks -path_delay min\n----------\n"
        text += "".join(HOLD_PATH.format(corner=c, slack=s) for c, s in hold_paths)
        text += "\n==========\nfinish report_checks -path_delay max\n----------\n"
        text += "".join(SETUP_PATH.format(corner=c, slack=s) for c, s in setup_paths)
        self.write("6_finish.rpt", text)

    # ------------------------------------------------------------------------
    # Known answer
    # ------------------------------------------------------------------------

    def test_known_answer(self):
        found = self.figures()
        self.assertEqual(found["route_violations"], 5)
        self.assertAlmostEqual(found["setup_slack_ns"], 4.20981, places=5)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.21, places=5)

    def test_printed_lines(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = flow_figures.main(["--logs", str(self.folder), "--reports", str(self.folder)])
        self.assertEqual(status, 0)
        self.assertEqual(output.getvalue().splitlines(), [
            "route_violations = 5",
            "setup_slack_ns = 4.2098",
            "hold_slack_ns = 0.2100",
        ])

    def test_violated_slack_is_negative(self):
        self.report([("fast", "0.40")], [("slow", "-1.25"), ("fast", "3.00")])
        text = (self.folder / "6_finish.rpt").read_text().replace("-1.25   slack (MET)", "-1.25   slack (VIOLATED)")
        self.write("6_finish.rpt", text)
        self.assertAlmostEqual(self.figures()["setup_slack_ns"], -1.25)

    # ------------------------------------------------------------------------
    # Worst of several
    # ------------------------------------------------------------------------

    def test_worst_corner_in_both_orders(self):
        for hold, setup in (([("slow", "0.90"), ("fast", "0.12")], [("slow", "2.50"), ("fast", "6.00")]),
                            ([("fast", "0.12"), ("slow", "0.90")], [("fast", "6.00"), ("slow", "2.50")])):
            with self.subTest(hold=hold, setup=setup):
                self.report(hold, setup)
                found = self.figures()
                self.assertAlmostEqual(found["hold_slack_ns"], 0.12)
                self.assertAlmostEqual(found["setup_slack_ns"], 2.50)

    def test_metric_worse_than_report(self):
        self.report([("fast", "0.50")], [("slow", "5.00")])
        self.write("6_report.json", '{"finish__timing__setup__ws": 1.5, "finish__timing__hold__ws": -0.05}')
        found = self.figures()
        self.assertAlmostEqual(found["setup_slack_ns"], 1.5)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.05)

    def test_route_metric_and_log_in_both_orders(self):
        log = (self.folder / "5_2_route.log").read_text()
        for log_count, metric_count in ((3, 8), (8, 3)):
            with self.subTest(log=log_count, metric=metric_count):
                self.write("5_2_route.log", log.replace("Number of violations = 3.",
                                                        f"Number of violations = {log_count}."))
                self.write("5_2_route.json", '{"detailedroute__route__drc_errors": %d, '
                           '"detailedroute__antenna__violating__nets": 0}' % metric_count)
                self.assertEqual(self.figures()["route_violations"], 8 + 2)

    # ------------------------------------------------------------------------
    # Missing or garbled input
    # ------------------------------------------------------------------------

    def test_missing_files_fail(self):
        for name in ("5_2_route.log", "5_2_route.json", "6_report.json", "6_finish.rpt"):
            with self.subTest(name=name):
                (self.folder / name).unlink()
                with self.assertRaisesRegex(flow_figures.FigureError, name):
                    self.figures()
                shutil.copy(CASE / name, self.folder / name)

    def test_route_log_without_counts_fails(self):
        self.write("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n")
        with self.assertRaisesRegex(flow_figures.FigureError, "detailed-route"):
            self.figures()

    def test_route_log_without_antenna_fails(self):
        log = (self.folder / "5_2_route.log").read_text()
        self.write("5_2_route.log", "".join(line for line in log.splitlines(keepends=True) if "ANT-0002" not in line))
        with self.assertRaisesRegex(flow_figures.FigureError, "antenna"):
            self.figures()

    def test_garbled_json_fails(self):
        self.write("6_report.json", '{"finish__timing__setup__ws": 4.2,')
        with self.assertRaisesRegex(flow_figures.FigureError, "JSON"):
            self.figures()

    def test_metric_not_a_number_fails(self):
        self.write("6_report.json", '{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.3}')
        with self.assertRaisesRegex(flow_figures.FigureError, "setup__ws"):
            self.figures()

    def test_report_without_hold_paths_fails(self):
        self.report([], [("slow", "5.00")])
        with self.assertRaisesRegex(flow_figures.FigureError, "path_delay min"):
            self.figures()

    def test_garbled_slack_fails(self):
        self.report([("fast", "0.4O")], [("slow", "5.00")])
        with self.assertRaisesRegex(flow_figures.FigureError, "garbled"):
            self.figures()

    def test_main_fails_on_missing_run(self):
        shutil.rmtree(self.folder)
        self.folder.mkdir()
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()) as output:
            status = flow_figures.main(["--logs", str(self.folder), "--reports", str(self.folder)])
        self.assertNotEqual(status, 0)
        self.assertEqual(output.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
