# ----------------------------------------------------------------------------
# test_pump_measure.py    Known-answer tests of the pump bench measurements
# ----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_measure  # noqa: E402
from waveform import WaveformError, bursts, crossings, read_table  # noqa: E402

VDD    = 1.8
STEP   = 0.5e-9
PERIOD = 20e-9
ENABLE = 5e-9


def gclk_pulses(starts, stop):
    """Gated clock, high for 10 ns from each start, sampled on the bench grid."""
    time = [index * STEP for index in range(int(stop / STEP) + 1)]
    high = [any(start <= moment < start + PERIOD / 2 for start in starts) for moment in time]
    return time, [VDD * level for level in high]


def run_of(burst_starts, burst_lengths, vbb_of, stop=4.1e-6):
    starts = [start + period * PERIOD for start, length in zip(burst_starts, burst_lengths) for period in range(length)]
    time, gclk = gclk_pulses(starts, stop)
    enable = [VDD if moment >= ENABLE else 0.0 for moment in time]
    vbb = [vbb_of(moment) for moment in time]
    return time, vbb, gclk, enable


def sawtooth(low, high, rise_time):
    """VBB falling from 0 V at 2 V/us to low, then a sawtooth between low and high."""
    def vbb(moment):
        if moment < ENABLE:
            return 0.0
        pumped = ENABLE + (-low) / 2e6
        if moment < pumped:
            return -2e6 * (moment - ENABLE)
        return low + (high - low) * (((moment - pumped) / rise_time) % 1.0)
    return vbb


class Measure(unittest.TestCase):

    def test_known_regulation(self):
        starts = [2.6e-6, 2.9e-6, 3.2e-6, 3.5e-6]
        figures = pump_measure.measure(*run_of(starts, [1, 1, 1, 1], sawtooth(-1.030, -0.990, 0.3e-6)), VDD)
        self.assertEqual(figures["regulating"], 1)
        self.assertEqual(figures["bursts"], 4)
        self.assertEqual(figures["burst_periods"], 1)
        self.assertAlmostEqual(figures["level_v"], -0.990, delta=1e-3)
        self.assertAlmostEqual(figures["ripple_mv"], 40.0, delta=1.0)
        # 0.9 V at 2 V/us is 0.45 us after EN
        self.assertAlmostEqual(figures["pumpdown_us"], 0.45, delta=0.005)

    def test_longest_burst_either_order(self):
        vbb = sawtooth(-1.030, -0.990, 0.3e-6)
        for lengths in ([1, 3, 2], [3, 2, 1], [2, 1, 3]):
            figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6, 3.4e-6], lengths, vbb), VDD)
            self.assertEqual(figures["burst_periods"], 3, lengths)
            self.assertEqual(figures["bursts"], 3, lengths)

    def test_level_is_least_negative_point(self):
        # a single spike above the sawtooth must set the level, early or late in the window
        for spike in (2.7e-6, 3.9e-6):
            base = sawtooth(-1.030, -0.990, 0.3e-6)
            vbb = lambda moment, spike=spike: -0.970 if abs(moment - spike) < 1e-9 else base(moment)
            figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6, 3.4e-6], [1, 1, 1], vbb), VDD)
            self.assertAlmostEqual(figures["level_v"], -0.970, delta=1e-3)
            self.assertAlmostEqual(figures["ripple_mv"], 60.0, delta=1.0)

    def test_spikes_outside_the_window_do_not_count(self):
        # the window is 2.5 to 4.0 us after EN (5 ns): 2.505 to 4.005 us
        base = sawtooth(-1.030, -0.990, 0.3e-6)
        for spike in (2.45e-6, 4.05e-6):
            vbb = lambda moment, spike=spike: -0.900 if abs(moment - spike) < 5e-9 else base(moment)
            figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6, 3.4e-6], [1, 1, 1], vbb), VDD)
            self.assertAlmostEqual(figures["level_v"], -0.990, delta=1e-3, msg=spike)
            self.assertEqual(figures["regulating"], 1, spike)

    def test_bursts_outside_the_window_do_not_count(self):
        figures = pump_measure.measure(*run_of([2.40e-6, 2.6e-6, 3.0e-6, 4.05e-6], [5, 1, 1, 4],
                                               sawtooth(-1.030, -0.990, 0.3e-6)), VDD)
        self.assertEqual(figures["bursts"], 2)
        self.assertEqual(figures["burst_periods"], 1)

    def test_too_few_bursts_is_not_regulating(self):
        figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6], [1, 1], sawtooth(-1.030, -0.990, 0.3e-6)), VDD)
        self.assertEqual(figures["regulating"], 0)

    def test_out_of_band_is_not_regulating(self):
        figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6, 3.4e-6], [1, 1, 1], sawtooth(-1.150, -1.050, 0.3e-6)), VDD)
        self.assertEqual(figures["regulating"], 0)

    def test_no_pumpdown_leaves_figure_out(self):
        figures = pump_measure.measure(*run_of([2.6e-6, 3.0e-6, 3.4e-6], [1, 1, 1], lambda moment: -0.5), VDD)
        self.assertNotIn("pumpdown_us", figures)

    def test_run_short_of_window_fails(self):
        with self.assertRaises(WaveformError):
            pump_measure.measure(*run_of([2.6e-6], [1], sawtooth(-1.030, -0.990, 0.3e-6), stop=3.0e-6), VDD)

    def test_no_enable_fails(self):
        time, vbb, gclk, enable = run_of([2.6e-6], [1], sawtooth(-1.030, -0.990, 0.3e-6))
        with self.assertRaises(WaveformError):
            pump_measure.measure(time, vbb, gclk, [0.0] * len(time), VDD)


class Edges(unittest.TestCase):

    def test_rising_and_falling_are_distinct(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertEqual(crossings(time, values, 0.5, rising=True), [0.5, 2.5])
        self.assertEqual(crossings(time, values, 0.5, rising=False), [1.5, 3.5])

    def test_bursts_split_at_one_and_a_half_periods(self):
        edges = [0.0, 20e-9, 40e-9, 100e-9, 200e-9, 220e-9]
        self.assertEqual([len(group) for group in bursts(edges, PERIOD)], [3, 1, 2])

    def test_one_skipped_period_splits_a_burst(self):
        # 40 ns apart is a skipped period, so two bursts; a doubled period would join them
        self.assertEqual([len(group) for group in bursts([0.0, 40e-9, 80e-9], PERIOD)], [1, 1, 1])
        self.assertEqual(pump_measure.PERIOD, 20e-9)


class Table(unittest.TestCase):

    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "pump.dat").write_text(text)
        return folder

    def test_reads_named_columns(self):
        folder = self.write(" time v(vbb) v(xdut.gclk) v(en)\n 0 0 0 0\n 1e-9 -0.1 1.8 1.8\n")
        time, columns = read_table(folder / "pump.dat", ["v(vbb)", "v(en)"])
        self.assertEqual(time, [0.0, 1e-9])
        self.assertEqual(columns["v(vbb)"], [0.0, -0.1])

    def test_missing_file_fails(self):
        with self.assertRaises(WaveformError):
            read_table(Path(tempfile.mkdtemp()) / "pump.dat", ["v(vbb)"])

    def test_missing_column_fails(self):
        folder = self.write(" time v(vbb)\n 0 0\n 1e-9 0\n")
        with self.assertRaises(WaveformError):
            read_table(folder / "pump.dat", ["v(vbb)", "v(en)"])

    def test_garbled_number_fails(self):
        folder = self.write(" time v(vbb)\n 0 0\n 1e-9 abc\n")
        with self.assertRaises(WaveformError):
            read_table(folder / "pump.dat", ["v(vbb)"])

    def test_nan_fails(self):
        folder = self.write(" time v(vbb)\n 0 0\n 1e-9 nan\n")
        with self.assertRaises(WaveformError):
            read_table(folder / "pump.dat", ["v(vbb)"])

    def test_short_line_fails(self):
        folder = self.write(" time v(vbb) v(en)\n 0 0 0\n 1e-9 0\n")
        with self.assertRaises(WaveformError):
            read_table(folder / "pump.dat", ["v(vbb)"])

    def test_script_exits_non_zero_on_missing_data(self):
        folder = Path(tempfile.mkdtemp())
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_measure.py")],
                                env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
