# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the model bench and the model
# ----------------------------------------------------------------------------

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_runs  # noqa: E402
from waveform import read_table  # noqa: E402

HELD = ["pumping_a", "idle_a", "ramp_a"]


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

class BlockFigures(unittest.TestCase):

    def test_known_held_run(self):
        found = model.figures_of((CASES / "model_held_known.log").read_text(), HELD)
        # 141.1 uA of pump current is 1.411 pC an edge at 50 MHz
        charge = model.edge_charge_c(found["pumping_a"], found["idle_a"])
        self.assertAlmostEqual(charge, 1.411e-12, delta=1e-16)
        capacitance = model.ramp_capacitance_f(found["ramp_a"], found["idle_a"], model.RAMP_SLOPE_V_PER_S)
        self.assertAlmostEqual(capacitance, 6.0e-12, delta=1e-16)
        self.assertAlmostEqual(model.divider_resistance_ohm(1.2, -1.0, found["idle_a"]), 2.2e6, delta=1)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model.BenchError, "idle_a"):
            model.figures_of((CASES / "model_held_no_idle.log").read_text(), HELD)

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(model.BenchError, "pumping_a"):
            model.figures_of((CASES / "model_held_garbled.log").read_text(), HELD)

    def test_current_of_wrong_sign_fails(self):
        with self.assertRaises(model.BenchError):
            model.edge_charge_c(1.4e-4, 1e-6)
        with self.assertRaises(model.BenchError):
            model.ramp_capacitance_f(3e-6, 1e-6, model.RAMP_SLOPE_V_PER_S)
        with self.assertRaises(model.BenchError):
            model.divider_resistance_ohm(1.2, -1.0, -1e-6)

    def test_pump_fit(self):
        # 2.0 pF, open-circuit level 0.9 x 1.8 = 1.62 V
        levels = [-0.5, -0.8, -1.1]
        charges = [2.0e-12 * (1.62 + level) for level in levels]
        c_eff, eta = model.fit_pump(1.8, levels, charges)
        self.assertAlmostEqual(c_eff, 2.0e-12, delta=1e-18)
        self.assertAlmostEqual(eta, 0.9, delta=1e-9)
        reversed_fit = model.fit_pump(1.8, levels[::-1], charges[::-1])
        self.assertAlmostEqual(reversed_fit[0], c_eff, delta=1e-18)

    def test_pump_fit_needs_two_levels_and_a_falling_charge(self):
        with self.assertRaises(model.BenchError):
            model.fit_pump(1.8, [-1.0], [1e-12])
        with self.assertRaises(model.BenchError):
            model.fit_pump(1.8, [-1.0, -1.0], [1e-12, 1.1e-12])
        with self.assertRaises(model.BenchError):
            model.fit_pump(1.8, [-0.5, -1.1], [1e-12, 2e-12])

    def test_offset_and_trip(self):
        # 10 mV at tap 16 moves the trip by 10 mV / (6/11)
        self.assertAlmostEqual(model.trip_v(0.0, 16, 1.2), -1.0, delta=1e-12)
        self.assertAlmostEqual(model.trip_v(0.01, 16, 1.2), -1.0 + 0.01 * 2.2 / 1.2, delta=1e-12)
        self.assertAlmostEqual(model.tap_offset_v(-0.98, 16, 1.2), 0.02 * 1.2 / 2.2, delta=1e-12)
        for code in (0, 31):
            self.assertAlmostEqual(model.trip_v(model.tap_offset_v(-0.95, code, 1.2), code, 1.2), -0.95, delta=1e-12)
        self.assertLess(model.trip_v(0.0, 31, 1.2), model.trip_v(0.0, 0, 1.2))

    def test_level_error_both_orders(self):
        self.assertAlmostEqual(model.level_error_mv(-0.995, -1.001), 6.0, delta=1e-9)
        self.assertAlmostEqual(model.level_error_mv(-1.001, -0.995), 6.0, delta=1e-9)

    def test_committed_code(self):
        self.assertEqual(model.committed_code(".param trim_code = 21\n"), 21)
        for text in ("", ".param trim_code = 40\n", ".param trim_code = x\n"):
            with self.assertRaises(model.BenchError):
                model.committed_code(text)

    def test_waveform_grid(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "vbb.csv"
            model.write_waveform(path, [0.0, 0.4e-9, 1.5e-9, 3.0e-9], [0.0, -0.1, -0.2, -0.3])
            rows = path.read_text().split()
        self.assertEqual(rows, ["time_s,vbb_v", "0.0000e+00,0.000000", "1.0000e-09,-0.100000",
                                "2.0000e-09,-0.200000", "3.0000e-09,-0.300000"])


# ----------------------------------------------------------------------------
# Long-run measurements
# ----------------------------------------------------------------------------

class LongRuns(unittest.TestCase):

    def test_spectrum_of_known_tones(self):
        step = 1e-9
        time = numpy.arange(100000) * step
        values = 0.010 * numpy.sin(2 * math.pi * 7e6 * time) + 0.001 * numpy.sin(2 * math.pi * 21e6 * time) - 1.0
        frequency, level = model_runs.spectrum(values, step)
        spurs = model_runs.largest_spurs(frequency, level, 2)
        self.assertAlmostEqual(spurs[0][0], 7e6, delta=1e4)
        self.assertAlmostEqual(spurs[0][1], -40.0, delta=0.2)
        self.assertAlmostEqual(spurs[1][0], 21e6, delta=1e4)
        self.assertAlmostEqual(spurs[1][1], -60.0, delta=0.2)

        swapped = 0.001 * numpy.sin(2 * math.pi * 7e6 * time) + 0.010 * numpy.sin(2 * math.pi * 21e6 * time)
        spurs = model_runs.largest_spurs(*model_runs.spectrum(swapped, step), 2)
        self.assertAlmostEqual(spurs[0][0], 21e6, delta=1e4)

    def test_spectrum_needs_a_finite_record(self):
        with self.assertRaises(model_runs.RunError):
            model_runs.spectrum([0.0] * 8, 1e-9)
        with self.assertRaises(model_runs.RunError):
            model_runs.spectrum([0.0] * 100 + [math.nan], 1e-9)

    def test_forced_level(self):
        # 2.2 V across 1.458 MOhm, 1.51 uA through 1 kOhm
        self.assertAlmostEqual(model_runs.forced_level_v(1.458e6), -1.0 + 2.2e3 / 1.459e6, delta=2e-6)

    def test_search_rule(self):
        trips = [-0.88 - 0.008 * code for code in range(32)]
        # trip 15 at -1.000 lies above -1.0015, trip 16 does not
        self.assertEqual(model_runs.searched_code(trips, -1.0015), 16)
        self.assertEqual(model_runs.searched_code(trips, -0.9995), 15)
        self.assertEqual(model_runs.searched_code(trips, -0.5), 0)
        self.assertEqual(model_runs.searched_code(trips, -2.0), 31)

    def test_model_defaults_read(self):
        defaults = model_runs.defaults_of((ROOT / "rtl" / "alsib_model.sv").read_text())
        self.assertAlmostEqual(defaults["DIVIDER_RATIO16"], 1 / 2.2, delta=1e-12)
        self.assertAlmostEqual(defaults["C_OUT_F"], 100e-12, delta=1e-20)
        with self.assertRaises(model_runs.RunError):
            model_runs.defaults_of("module empty; endmodule\n")


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed")
class ModelRuns(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.model = model_runs.Model(Path(cls.folder.name) / "plain", {
            "C_MACRO_F": 0.0, "PUMP_C_EFF_F": 2.0e-12, "PUMP_ETA": 1.0, "DIVIDER_R_OHM": 1e15,
            "COMP_OFFSET_CODE0_V": 0.0, "COMP_OFFSET_CODE16_V": 0.01, "COMP_OFFSET_CODE31_V": 0.0})

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_trip_with_offset(self):
        _, output = self.model.run("trip", trim=16, stop_ns=1)
        self.assertAlmostEqual(model_runs.trip_of(output), -1.0 + 0.01 * 2.2 / 1.2, delta=2e-6)
        _, output = self.model.run("trip8", trim=8, stop_ns=1)
        offset = 0.005
        ratio = 1 / 2.2 - 8 / 512
        self.assertAlmostEqual(model_runs.trip_of(output), (offset - 1.2 * ratio) / (1 - ratio), delta=2e-6)

    def test_first_burst_and_edge_charge(self):
        # EN rises at 5 ns and is registered at 20 ns, so the first edge is at
        # 30 ns, taking 2 pF x 1.8 V from 100 pF
        table, _ = self.model.run("burst", load=0, vdd=1.8, enable_ns=5, stop_ns=60, sample_ns=1)
        time, columns = read_table(table, ["v(vbb)", "v(xdut.gclk)"])
        vbb = dict(zip((round(1e9 * moment) for moment in time), columns["v(vbb)"]))
        self.assertAlmostEqual(vbb[29], 0.0, delta=1e-9)
        self.assertAlmostEqual(vbb[31], -0.036, delta=1e-6)
        self.assertAlmostEqual(vbb[41], -0.036 - 2e-12 * (1.8 - 0.036) / 100e-12, delta=1e-6)
        gclk = dict(zip((round(1e9 * moment) for moment in time), columns["v(xdut.gclk)"]))
        self.assertEqual([gclk[moment] > 0.9 for moment in (29, 31, 39, 41)], [False, True, True, False])

    def test_settled_start(self):
        # starts at -0.950 V and rises 20 uA x 100 ns / 100 pF = 20 mV with the pump off
        settled = model_runs.Model(Path(self.folder.name) / "settled", {
            "C_MACRO_F": 0.0, "DIVIDER_R_OHM": 1e9, "VBB_START_V": -0.950})
        table, _ = settled.run("settled", load=20e-6, enable_ns=1e6, stop_ns=101, sample_ns=1)
        time, columns = read_table(table, ["v(vbb)"])
        vbb = dict(zip((round(1e9 * moment) for moment in time), columns["v(vbb)"]))
        self.assertAlmostEqual(vbb[0], -0.950, delta=1e-6)
        self.assertAlmostEqual(vbb[100], -0.930, delta=5e-5)

    def test_cmp_under_force_with_en_low(self):
        # forced to -0.990 V: above the trip of code 16 (-0.98167 V) is false,
        # above that of code 20 is true
        for code, expected in ((16, 0.0), (20, 1.8)):
            table, _ = self.model.run(f"force{code}", load=0, enable_ns=1e6, trim=code, force=-0.990,
                                      force_ohm=1000, stop_ns=1500, sample_ns=10)
            _, columns = read_table(table, ["v(cmp)", "v(vbb)", "v(xdut.gclk)"])
            self.assertAlmostEqual(columns["v(vbb)"][-1], -0.990, delta=1e-4)
            self.assertEqual(columns["v(cmp)"][-1], expected)
            self.assertEqual(max(columns["v(xdut.gclk)"]), 0.0)


if __name__ == "__main__":
    unittest.main()
