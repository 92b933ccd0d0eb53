# ----------------------------------------------------------------------------
# test_deck_measures.py    Known-answer tests of the decks' own measures
# ----------------------------------------------------------------------------

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:\S.*)?$")


def figures(case):
    """Runs one case deck in ngspice and returns what it prints as name = number."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / case
        deck.write_text((CASES / case).read_text().replace("$ROOT", str(ROOT)))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def trip_mv(code):
    ratio = 1 / 2.2 + (code - 16) / 512
    return -1e3 * 1.2 * ratio / (1 - ratio)


class Offset(unittest.TestCase):

    # VBB at the decision edge of 590.05 ns on the ramp of 0.1 mV/ns
    LEVEL_MV = -1075.0 + 150.0 * 590.05 / 1500.0

    def test_level_at_the_rising_edge_before_cmp(self):
        found = figures("offset_code16.sp")
        # a falling edge or the CMP edge itself would be 1 mV away
        self.assertAlmostEqual(found["level_mv"], self.LEVEL_MV, delta=0.05)
        self.assertAlmostEqual(found["offset_mv"], self.LEVEL_MV - trip_mv(16), delta=0.05)
        self.assertEqual(found["code"], 16)

    def test_code_bits_and_trip(self):
        found = figures("offset_code21.sp")
        self.assertEqual(found["code"], 21)
        self.assertAlmostEqual(found["offset_mv"], self.LEVEL_MV - trip_mv(21), delta=0.05)

    def test_no_decision_gives_no_level(self):
        found = figures("offset_no_decision.sp")
        self.assertNotIn("level_mv", found)
        self.assertNotIn("offset_mv", found)


class Divider(unittest.TestCase):

    def test_current_and_early_worst(self):
        found = figures("divider_early_worst.sp")
        self.assertAlmostEqual(found["current_ua"], 1.5, delta=0.001)
        self.assertAlmostEqual(found["step_ratio"], 0.550, delta=0.0005)

    def test_late_worst(self):
        found = figures("divider_late_worst.sp")
        self.assertAlmostEqual(found["step_ratio"], 0.552, delta=0.0005)

    def test_missing_tap_gives_no_ratio(self):
        found = figures("divider_no_tap.sp")
        self.assertNotIn("step_ratio", found)


class DividerSettling(unittest.TestCase):

    # tap error in mV at 1 us after the step, as mV of level (6/11 of VBB)
    LEVEL = 11 / 6

    def test_force_high_reference_low(self):
        found = figures("divider_settle_known.sp")
        # read at 1.0 us, not 1.009 us, it would give 5 and 3 mV of tap
        self.assertAlmostEqual(found["settle_vbb_mv"], 1.2 * self.LEVEL, delta=0.01)
        self.assertAlmostEqual(found["settle_vref_mv"], 0.6 * self.LEVEL, delta=0.01)

    def test_force_low_reference_high(self):
        found = figures("divider_settle_swapped.sp")
        self.assertAlmostEqual(found["settle_vbb_mv"], 0.6 * self.LEVEL, delta=0.01)
        self.assertAlmostEqual(found["settle_vref_mv"], 1.2 * self.LEVEL, delta=0.01)

    def test_force_that_never_stepped_gives_no_figure(self):
        found = figures("divider_settle_no_step.sp")
        self.assertNotIn("settle_vbb_mv", found)
        self.assertAlmostEqual(found["settle_vref_mv"], 0.6 * self.LEVEL, delta=0.01)

    def test_missing_reference_gives_no_figure(self):
        found = figures("divider_settle_no_reference.sp")
        self.assertNotIn("settle_vref_mv", found)


class Power(unittest.TestCase):

    def test_power_in_the_window(self):
        # 1.8 V x 45 uA + 1.2 V x 1.5 uA; the 450 uA before the window must not count
        found = figures("pump_power.sp")
        self.assertAlmostEqual(found["power_uw"], 81.0 + 1.8, delta=0.05)


class Trim(unittest.TestCase):

    def test_code_weights_and_level_window(self):
        found = figures("trim_code21.sp")
        self.assertEqual(found["code"], 21)
        self.assertAlmostEqual(found["level_v"], -0.990, delta=1e-4)
        self.assertAlmostEqual(found["vbb_start_v"], 0.12, delta=1e-4)

    def test_higher_peak_first(self):
        found = figures("trim_code10.sp")
        self.assertEqual(found["code"], 10)
        self.assertAlmostEqual(found["level_v"], -0.985, delta=1e-4)

    def test_pin_between_the_rails_gives_no_code(self):
        found = figures("trim_pin_unknown.sp")
        self.assertNotIn("code", found)
        self.assertAlmostEqual(found["level_v"], -1.0, delta=1e-4)

    def test_short_run_gives_no_level(self):
        found = figures("trim_short.sp")
        self.assertNotIn("level_v", found)
        self.assertEqual(found["code"], 16)


class Startup(unittest.TestCase):

    def test_falling_crossing(self):
        # the later rise back through -0.900 V must not count
        found = figures("startup_ramp.sp")
        self.assertAlmostEqual(found["startup_us"], 1.45, delta=0.001)
        # the peak of -0.85 V at 1.9 us lies before the last 2 us of the run
        self.assertAlmostEqual(found["vbb_last_max_v"], -0.92, delta=1e-3)

    def test_never_reached_gives_no_time(self):
        self.assertNotIn("startup_us", figures("startup_never.sp"))

    def test_level_is_the_highest_point_in_the_window(self):
        # peaks of -0.960 V at 2.4 us and -0.950 V at 4.3 us lie outside it
        for case in ("startup_settle_early.sp", "startup_settle_late.sp"):
            with self.subTest(case=case):
                self.assertAlmostEqual(figures(case)["level_v"], -0.980, delta=1e-4)

    def test_short_run_gives_no_level(self):
        found = figures("startup_short.sp")
        self.assertNotIn("level_v", found)
        self.assertIn("startup_us", found)


class Iout(unittest.TestCase):

    def test_current_window_and_lower_gate_n5(self):
        # 400 uA before the window and the 3.5 V peak of N5 before it must not count
        found = figures("iout_n5_lower.sp")
        self.assertAlmostEqual(found["iout_ua"], 100.0, delta=0.05)
        self.assertAlmostEqual(found["qperiod_pc"], 2.0, delta=0.001)
        self.assertAlmostEqual(found["n56_over_vdd_v"], 3.0 - 1.8, delta=1e-3)

    def test_current_into_vbb_and_lower_gate_n6(self):
        found = figures("iout_n6_lower.sp")
        self.assertAlmostEqual(found["iout_ua"], -60.0, delta=0.01)
        self.assertAlmostEqual(found["n56_over_vdd_v"], 2.9 - 1.62, delta=1e-3)

    def test_missing_gate_gives_no_drive(self):
        found = figures("iout_no_n6.sp")
        self.assertNotIn("n56_over_vdd_v", found)
        self.assertAlmostEqual(found["iout_ua"], 100.0, delta=0.01)

    def test_offstate_counts_only_the_losing_way(self):
        # MN2 with N2 below VBB and every current before the window must not count
        found = figures("offstate_known.sp")
        self.assertAlmostEqual(found["offq_mn1_pc"], 1.0, delta=0.005)
        self.assertAlmostEqual(found["offq_mn2_pc"], 0.0, delta=1e-6)
        self.assertAlmostEqual(found["offq_mp1_pc"], 0.8, delta=0.005)
        self.assertAlmostEqual(found["offq_mp2_pc"], 0.5, delta=0.005)
        self.assertAlmostEqual(found["offstate_pct"], 4.6, delta=0.02)

    def test_offstate_without_a_current_gives_no_share(self):
        found = figures("offstate_no_current.sp")
        self.assertNotIn("offstate_pct", found)
        self.assertNotIn("offq_mp2_pc", found)


class PumpProbes(unittest.TestCase):

    def test_larger_events_first(self):
        found = figures("probes_transfer_first.sp")
        self.assertAlmostEqual(found["transfer_v"], 4.4, delta=1e-3)
        self.assertAlmostEqual(found["discharge_v"], 4.2, delta=1e-3)
        self.assertAlmostEqual(found["boost_v"], 3.8, delta=1e-3)
        self.assertAlmostEqual(found["vdev_max_v"], 4.4, delta=1e-3)
        self.assertAlmostEqual(found["lv_max_v"], 2.1, delta=1e-3)
        self.assertAlmostEqual(found["lv_rail_ratio"], 2.1 / 1.8, delta=1e-4)
        self.assertAlmostEqual(found["pwell_fwd_v"], 0.45, delta=1e-3)
        self.assertAlmostEqual(found["n56_fwd_v"], 0.35, delta=1e-3)

    def test_larger_events_last(self):
        # the well event at 700 ns is seen against VBB alone
        found = figures("probes_boost_last.sp")
        self.assertAlmostEqual(found["transfer_v"], 3.8, delta=1e-3)
        self.assertAlmostEqual(found["discharge_v"], 4.2, delta=1e-3)
        self.assertAlmostEqual(found["boost_v"], 4.4, delta=1e-3)
        self.assertAlmostEqual(found["vdev_max_v"], 4.4, delta=1e-3)
        self.assertAlmostEqual(found["lv_max_v"], 2.1, delta=1e-3)
        self.assertAlmostEqual(found["lv_rail_ratio"], 2.1 / 1.8, delta=1e-4)
        self.assertAlmostEqual(found["pwell_fwd_v"], 0.45, delta=1e-3)
        self.assertAlmostEqual(found["n56_fwd_v"], 0.35, delta=1e-3)

    def test_missing_pin_gives_no_figures(self):
        found = figures("probes_pin_missing.sp")
        for name in ("vdev_max_v", "lv_max_v", "lv_rail_ratio", "pwell_fwd_v", "n56_fwd_v"):
            self.assertNotIn(name, found)


if __name__ == "__main__":
    unittest.main()


class Junction(unittest.TestCase):

    RUNS = ("charge_trap_50ps_fc", "charge_trap_20ps_fc", "charge_reltol_50ps_fc", "charge_gear_50ps_fc")

    def test_known_charge_in_every_run(self):
        # 1 uA drawn from the supply for 200 ns
        found = figures("junction_known.sp")
        for name in self.RUNS:
            self.assertAlmostEqual(found[name], 200.0, delta=0.5, msg=name)
        self.assertAlmostEqual(found["pw_swing_v"], 0.5, delta=0.001)

    def test_missing_supply_gives_no_charge(self):
        found = figures("junction_no_supply.sp")
        for name in self.RUNS:
            self.assertNotIn(name, found)
