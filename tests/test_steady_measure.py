# ----------------------------------------------------------------------------
# test_steady_measure.py    Known-answer tests of the steady level
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import steady_measure  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

VDD    = 1.8
STEP   = 0.5e-9
PERIOD = 20e-9
ENABLE = 5e-9


def run_of(peaks, stop=2.3e-6, every=0.2e-6):
    """VBB falling by 30 mV at each burst and rising to the next peak in between.

    A burst of one period starts every 0.2 us, and the peak before the n-th
    burst is peaks[n % len(peaks)].
    """
    time = [index * STEP for index in range(int(stop / STEP) + 1)]
    enable = [VDD if moment >= ENABLE else 0.0 for moment in time]
    gclk, vbb = [], []
    for moment in time:
        number = int(moment // every)
        into = moment - number * every
        gclk.append(VDD if into < PERIOD / 2 else 0.0)
        peak = peaks[(number + 1) % len(peaks)]
        vbb.append(peak - 0.030 + 0.030 * into / every)
    return time, vbb, gclk, enable


class Steady(unittest.TestCase):

    def test_known_level(self):
        figures = steady_measure.steady(*run_of([-0.995]), VDD)
        self.assertAlmostEqual(figures["level_v"], -0.995, delta=0.2e-3)
        self.assertAlmostEqual(figures["ripple_mv"], 30.0, delta=0.5)
        self.assertAlmostEqual(figures["drift_mv"], 0.0, delta=0.2)
        # bursts at 0.2 to 2.2 us, the window being 0.205 to 2.205 us
        self.assertEqual(figures["bursts"], 10)
        self.assertEqual(figures["burst_periods"], 1)
        self.assertEqual(figures["regulating"], 1)

    def test_higher_peak_in_either_half(self):
        # peaks -0.990 V before 1.2 us and -1.000 V after, then the reverse
        for first, second in ((-0.990, -1.000), (-1.000, -0.990)):
            time, vbb, gclk, enable = run_of([-1.0])
            vbb = [value + 1.0 + (first if moment < 1.2e-6 else second) for moment, value in zip(time, vbb)]
            figures = steady_measure.steady(time, vbb, gclk, enable, VDD)
            self.assertAlmostEqual(figures["first_level_v"], first, delta=0.3e-3)
            self.assertAlmostEqual(figures["second_level_v"], second, delta=0.3e-3)
            self.assertAlmostEqual(figures["level_v"], max(first, second), delta=0.3e-3)
            self.assertAlmostEqual(figures["drift_mv"], 1e3 * (second - first), delta=0.5)

    def test_window_follows_enable_and_settle(self):
        time, vbb, gclk, enable = run_of([-0.995])
        enable = [VDD if moment >= 0.5e-6 else 0.0 for moment in time]
        with self.assertRaises(WaveformError):
            steady_measure.steady(time, vbb, gclk, enable, VDD)
        figures = steady_measure.steady(time, vbb, gclk, enable, VDD, settle=0.1e-6, length=1.6e-6)
        self.assertEqual(figures["bursts"], 8)

    def test_short_run_fails(self):
        with self.assertRaisesRegex(WaveformError, "does not cover"):
            steady_measure.steady(*run_of([-0.995], stop=2.0e-6), VDD)

    def test_enable_never_rises_fails(self):
        time, vbb, gclk, _ = run_of([-0.995])
        with self.assertRaisesRegex(WaveformError, "EN never rises"):
            steady_measure.steady(time, vbb, gclk, [0.0] * len(time), VDD)

    def test_out_of_band_is_not_regulating(self):
        figures = steady_measure.steady(*run_of([-0.880]), VDD)
        self.assertEqual(figures["regulating"], 0)

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(WaveformError, "not a number"):
            read_table(CASES / "steady_garbled.dat", ["v(vbb)", "v(xdut.gclk)", "v(en)"])


if __name__ == "__main__":
    unittest.main()
