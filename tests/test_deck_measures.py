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


class Startup(unittest.TestCase):

    def test_falling_crossing(self):
        # the later rise back through -0.900 V must not count
        found = figures("startup_ramp.sp")
        self.assertAlmostEqual(found["startup_us"], 1.45, delta=0.001)
        # the peak of -0.85 V at 1.9 us lies before the last 2 us of the run
        self.assertAlmostEqual(found["vbb_last_max_v"], -0.92, delta=1e-3)

    def test_never_reached_gives_no_time(self):
        self.assertNotIn("startup_us", figures("startup_never.sp"))


if __name__ == "__main__":
    unittest.main()
