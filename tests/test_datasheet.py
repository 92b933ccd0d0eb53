# ----------------------------------------------------------------------------
# test_datasheet.py    Reading of the run behind the datasheet
# ----------------------------------------------------------------------------

import io
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN   = CASES / "datasheet_run"
sys.path.insert(0, str(ROOT / "doc" / "datasheet"))

import generate  # noqa: E402
from generate import DatasheetError  # noqa: E402

CONFIG = CASES / "datasheet.toml"


def rows_by_name(run=RUN):
    return {row["name"]: row for row in generate.rows_of(run, CONFIG, ROOT)}


def copy_run():
    folder = Path(tempfile.mkdtemp())
    shutil.copytree(RUN, folder / "run")
    return folder / "run"


# ----------------------------------------------------------------------------
# Rows at each corner
# ----------------------------------------------------------------------------

class Rows(unittest.TestCase):

    def test_order_follows_the_limits_first(self):
        names = [row["name"] for row in generate.rows_of(RUN, CONFIG, ROOT)]
        self.assertEqual(names, ["level", "ripple", "divider_current", "iout", "model_level"])

    def test_each_corner_in_its_own_column(self):
        level = rows_by_name()["level"]
        self.assertEqual([value["value"] for value in level["corners"]["tt"]], [-1.001])
        self.assertEqual([value["value"] for value in level["corners"]["ss_m40_1v62"]], [-0.990])
        self.assertEqual([value["value"] for value in level["corners"]["ff_85_1v98"]], [-1.010])

    def test_minimum_typical_maximum_with_the_least_first_in_the_file(self):
        ripple = rows_by_name()["ripple"]
        self.assertEqual((ripple["minimum"], ripple["typical"], ripple["maximum"]), (22.0, 30.0, 51.0))

    def test_minimum_typical_maximum_with_the_greatest_first_in_the_file(self):
        level = rows_by_name()["level"]
        self.assertEqual((level["minimum"], level["typical"], level["maximum"]), (-1.010, -1.001, -0.990))

    def test_typical_is_the_tt_figure_not_the_middle(self):
        divider = rows_by_name()["divider_current"]
        self.assertEqual((divider["minimum"], divider["typical"], divider["maximum"]), (1.3, 1.5, 1.9))

    def test_temperatures_stay_with_their_corner(self):
        iout = rows_by_name()["iout"]
        self.assertEqual(iout["corners"]["tt"], [])
        self.assertEqual(len(iout["corners"]["ss_m40_1v62"]), 2)
        self.assertIsNone(iout["typical"])
        self.assertEqual((iout["minimum"], iout["maximum"]), (89.0, 93.0))
        self.assertEqual(generate.corner_cell(iout["corners"]["ss_m40_1v62"], "ss_m40_1v62"),
                         "93 (temp=-40), 89 (temp=85)")

    def test_row_without_figures(self):
        model = rows_by_name()["model_level"]
        self.assertEqual((model["minimum"], model["typical"], model["maximum"]), (None, None, None))
        self.assertEqual(model["status"], "not measured")

    def test_limit_and_status_from_the_table(self):
        level = rows_by_name()["level"]
        self.assertEqual(level["limit"], "at least -1.025, at most -0.975")
        self.assertEqual(level["status"], "met")

    def test_status_loses_its_netlist_words(self):
        self.assertEqual(generate.plain_status("missed on the schematic (stretch)"), "missed (stretch)")
        self.assertEqual(generate.plain_status("met"), "met")

    def test_corner_of_where(self):
        self.assertEqual(generate.corner_of("ss_m40_1v62 temp=85"), "ss_m40_1v62")
        self.assertEqual(generate.corner_of("tt, sigma of 30 samples"), "tt")
        self.assertEqual(generate.corner_of("tt sample 7"), "tt")
        with self.assertRaises(DatasheetError):
            generate.corner_of("ss_85_1v98")

    def test_many_runs_at_one_corner_give_a_range(self):
        values = [{"where": f"tt sample {index}", "value": value} for index, value in enumerate([-0.99, -0.996, -0.992])]
        values.append({"where": "tt sample 4", "value": -0.991})
        self.assertEqual(generate.corner_cell(values, "tt"), "-0.996 to -0.99 (4 runs)")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

class Document(unittest.TestCase):

    def test_table_line_in_corner_order(self):
        rows = generate.rows_of(RUN, CONFIG, ROOT)
        lines = generate.characteristics_lines(rows, rows[:1], "run", "pump run")
        self.assertIn("| Regulated level | -1.001 | -0.99 | -1.01 | -1.01 | -0.99 | V"
                      " | at least -1.025, at most -0.975 | extracted core | met |", lines)
        self.assertIn("| Ripple | 30 | 22 | 51 | 22 | 51 | mV | at most 60 | extracted core | met |", lines)

    def test_figures_numbered_and_missing_listed(self):
        lines = generate.curves_lines([("A", "a.png", "first."), ("B", "b.png", "second.")], ["build/model/codes.csv"])
        self.assertIn("- build/model/codes.csv", lines)
        self.assertIn("Figure 5.2 shows second.", lines)

    def test_run_time_sums_each_bench(self):
        report = {"name": "alsib", "checks": {"spec": {"seconds": 600.0}}}
        lines = generate.runtime_lines(report, {"checks": {"drc": {"seconds": 60.0}}}, {"pump": [120.0, 240.0]})
        self.assertIn("| pump | 2 | 120 to 240 | 6.0 |", lines)
        self.assertTrue(any("11.0 minutes of wall time" in line and "is met" in line for line in lines))


# ----------------------------------------------------------------------------
# Source of each row
# ----------------------------------------------------------------------------

class Sources(unittest.TestCase):

    def test_extracted_core_from_the_netlist_of_the_run(self):
        self.assertEqual(generate.bench_source(RUN, "pump"), "extracted core")

    def test_schematic_when_no_cell_was_extracted(self):
        self.assertEqual(generate.bench_source(RUN, "divider"), "schematic")

    def test_model_and_not_run(self):
        self.assertEqual(generate.bench_source(RUN, "model"), "model")
        self.assertEqual(generate.bench_source(RUN, "startup"), "not run")

    def test_rows_carry_their_bench_source(self):
        rows = rows_by_name()
        self.assertEqual(rows["level"]["source"], "extracted core")
        self.assertEqual(rows["divider_current"]["source"], "schematic")
        self.assertEqual(rows["iout"]["source"], "not run")


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

class Inputs(unittest.TestCase):

    def edited(self, name, old, new):
        run = copy_run()
        path = run / "spec" / name
        path.write_text(path.read_text().replace(old, new))
        self.addCleanup(shutil.rmtree, run.parent)
        return run

    def test_value_not_a_number(self):
        run = self.edited("values.csv", "level,tt,-1.001", "level,tt,low")
        with self.assertRaisesRegex(DatasheetError, "not a number"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_values_without_the_where_column(self):
        run = self.edited("values.csv", "row,where,value", "row,place,value")
        with self.assertRaisesRegex(DatasheetError, "no column where"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_values_missing(self):
        run = copy_run()
        self.addCleanup(shutil.rmtree, run.parent)
        (run / "spec" / "values.csv").unlink()
        with self.assertRaisesRegex(DatasheetError, "cannot read"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_figure_in_another_unit(self):
        run = self.edited("values.csv", "ripple,tt,30.0,mV", "ripple,tt,0.030,V")
        with self.assertRaisesRegex(DatasheetError, "ripple is in mV"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_unknown_corner(self):
        run = self.edited("values.csv", "ripple,tt,", "ripple,ff_125_1v98,")
        with self.assertRaisesRegex(DatasheetError, "names no corner"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_row_newer_than_the_run(self):
        run = self.edited("table.md", "| Ripple |", "| Ripple, stretch |")
        with redirect_stderr(io.StringIO()):
            ripple = rows_by_name(run)["ripple"]
        self.assertEqual((ripple["status"], ripple["limit"]), ("not in this run", "at most 60"))
        self.assertEqual(generate.limit_text({"min": -1.025, "max": -0.975}), "at least -1.025, at most -0.975")

    def test_table_without_any_row_of_the_configuration(self):
        run = copy_run()
        self.addCleanup(shutil.rmtree, run.parent)
        table = run / "spec" / "table.md"
        table.write_text("\n".join(table.read_text().splitlines()[:2]) + "\n")
        with self.assertRaisesRegex(DatasheetError, "no row"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_table_row_cut_short(self):
        run = self.edited("table.md", "| 22 | 51 | met on the schematic |", "| 22 |")
        with self.assertRaisesRegex(DatasheetError, "cells"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_figure_of_a_row_that_the_configuration_lacks(self):
        run = self.edited("values.csv", "ripple,tt,", "ripples,tt,")
        with self.assertRaisesRegex(DatasheetError, "ripples"):
            generate.rows_of(run, CONFIG, ROOT)

    def test_report_without_verdict(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "report.json").write_text('{"checks": {}}')
        with self.assertRaisesRegex(DatasheetError, "no verdict"):
            generate.read_report(folder / "report.json")
        (folder / "report.json").write_text('{"verdict": ')
        with self.assertRaisesRegex(DatasheetError, "not valid JSON"):
            generate.read_report(folder / "report.json")


# ----------------------------------------------------------------------------
# Curves and run time
# ----------------------------------------------------------------------------

class Curves(unittest.TestCase):

    def test_curve_known_answer(self):
        columns = generate.read_curve(CASES / "datasheet_curve.csv", ["vbb_v", "iout_ua"])
        self.assertEqual(columns["vbb_v"], [-1.2, -1.0, -0.5])
        self.assertEqual(columns["iout_ua"], [40.0, 90.0, 150.0])

    def test_curve_garbled(self):
        with self.assertRaisesRegex(DatasheetError, "not a number"):
            generate.read_curve(CASES / "datasheet_curve_garbled.csv", ["vbb_v", "iout_ua"])

    def test_curve_missing(self):
        with self.assertRaisesRegex(DatasheetError, "cannot read"):
            generate.read_curve(CASES / "datasheet_no_such_curve.csv", ["vbb_v", "iout_ua"])

    def test_curve_without_a_named_column(self):
        with self.assertRaisesRegex(DatasheetError, "no column charge_pc"):
            generate.read_curve(CASES / "datasheet_curve.csv", ["vbb_v", "charge_pc"])

    def test_unused_column_may_hold_nan(self):
        columns = generate.read_curve(CASES / "datasheet_curve_nan.csv", ["code", "level_v"])
        self.assertEqual(columns["level_v"], [-0.88, -0.8877])
        with self.assertRaisesRegex(DatasheetError, "not finite"):
            generate.read_curve(CASES / "datasheet_curve_nan.csv", ["code", "pumpdown_us"])

    def test_curve_source_from_the_netlist_beside_it(self):
        self.assertEqual(generate.folder_source([RUN / "spec" / "pump" / "tt" / "pump.dat"]), "extracted core")
        self.assertEqual(generate.folder_source([RUN / "spec" / "divider" / "tt" / "a.csv"]), "schematic")
        self.assertEqual(generate.folder_source([CASES / "datasheet_curve.csv"]), "model")

    def test_pump_wave_known_answer(self):
        time, vbb = generate.read_pump_wave(RUN / "spec" / "pump" / "tt" / "pump.dat")
        self.assertEqual(time, [0.0, 1e-6, 2e-6])
        self.assertEqual(vbb, [0.0, -0.5, -1.0])

    def test_pump_wave_without_vbb(self):
        with self.assertRaisesRegex(DatasheetError, "no column v\\(vbb\\)"):
            generate.read_pump_wave(RUN / "spec" / "pump" / "ss_m40_1v62" / "pump.dat")

    def test_every_missing_curve_input_is_listed(self):
        inputs, missing = generate.curve_inputs(RUN, CASES / "datasheet_no_model")
        self.assertIn(str(RUN / "spec" / "pump" / "ff_85_1v98" / "pump.dat"), missing)
        self.assertNotIn(str(RUN / "spec" / "pump" / "tt" / "pump.dat"), missing)
        self.assertIn(str(CASES / "datasheet_no_model" / "codes.csv"), missing)
        self.assertEqual(len(missing), 1 + 3 + 1 + 3)

    def test_bench_times_from_the_logs(self):
        run = copy_run()
        self.addCleanup(shutil.rmtree, run.parent)
        for corner, seconds in (("tt", 30), ("ss_m40_1v62", 90)):
            folder = run / "spec" / "pump" / corner
            (folder / "run.log.cmd").write_text("")
            (folder / "run.log").write_text("")
            os.utime(folder / "run.log.cmd", (1000, 1000))
            os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))
        self.assertEqual(sorted(generate.bench_times(run)["pump"]), [30, 90])

    def test_missing_curve_input_fails_the_build(self):
        output = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, output)
        arguments = ["--alsib", str(RUN), "--pump", str(RUN), "--config", str(CONFIG), "--pump-config", str(CONFIG),
                     "--root", str(ROOT), "--model", str(CASES / "datasheet_no_model"),
                     "--plots", str(output), "--output", str(output / "datasheet.md")]
        errors = io.StringIO()
        with redirect_stderr(errors), redirect_stdout(io.StringIO()):
            status = generate.main(arguments)
        self.assertEqual(status, 1)
        self.assertIn(f"curve input {CASES / 'datasheet_no_model' / 'codes.csv'} is missing", errors.getvalue())
        self.assertIn("checked.gds is missing", errors.getvalue())
        self.assertFalse((output / "datasheet.md").exists())



class TrimProcedure(unittest.TestCase):

    def test_known_answer(self):
        found = generate.read_procedure(CASES / "trim_procedure_known.spice")
        self.assertAlmostEqual(found["v_force"], -0.995)
        self.assertAlmostEqual(found["r_force"], 2000.0)
        self.assertAlmostEqual(found["t_force_wait"], 1.3e-6)

    def test_published_wait_is_the_one_in_the_file(self):
        text = "\n".join(generate.conditions_lines([], generate.read_procedure(CASES / "trim_procedure_known.spice"),
                                                     -0.0123))
        self.assertIn("-0.995 V through 2 kOhm", text)
        self.assertIn("no sooner than 1.3 us after", text)
        self.assertIn("rests at -0.012 V", text)
        self.assertNotIn("0.7 us", text)

    def test_committed_procedure_reads(self):
        wait = generate.read_procedure(ROOT / generate.PROCEDURE)["t_force_wait"]
        text = "\n".join(generate.conditions_lines([], generate.read_procedure(ROOT / generate.PROCEDURE), 0.0))
        self.assertIn(f"no sooner than {wait * 1e6:g} us after", text)

    def test_garbled_wait_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_procedure(CASES / "trim_procedure_garbled.spice")

    def test_missing_wait_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_procedure(CASES / "trim_procedure_no_wait.spice")

    def test_start_level_from_the_trim_log(self):
        self.assertAlmostEqual(generate.read_start_level(RUN), 0.0123456)

    def test_run_without_the_trim_log_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_start_level(CASES / "no_such_run")


class CiWallTime(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(generate.read_ci_wall(CASES / "datasheet_ci.log"), 1637)

    def test_log_without_the_line_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_ci_wall(CASES / "datasheet_ci_cut.log")

    def test_garbled_time_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_ci_wall(CASES / "datasheet_ci_garbled.log")

    def test_missing_log_fails(self):
        with self.assertRaises(DatasheetError):
            generate.read_ci_wall(CASES / "no_such_ci.log")

if __name__ == "__main__":
    unittest.main()
