#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_measure.py    Regulation figures of the pump bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, bursts, crossings, first_crossing, read_table, window  # noqa: E402

PERIOD       = 20e-9
TARGET       = -1.000
BAND         = 0.100
PUMPED       = -0.900
WINDOW_START = 2.5e-6
WINDOW_STOP  = 4.0e-6
LEAST_BURSTS = 3


def measure(time, vbb, gclk, enable, vdd):
    """Figures of one run: VBB, the gated clock and EN against time."""
    figures = {}
    enabled = first_crossing(time, enable, vdd / 2, rising=True)
    if enabled is None:
        raise WaveformError("EN never rises")

    start, stop = enabled + WINDOW_START, enabled + WINDOW_STOP
    level = window(time, vbb, start, stop)
    edges = [edge for edge in crossings(time, gclk, vdd / 2, rising=True) if start <= edge <= stop]
    groups = bursts(edges, PERIOD)

    figures["level_v"] = max(level)
    figures["ripple_mv"] = 1e3 * (max(level) - min(level))
    figures["bursts"] = len(groups)
    figures["burst_periods"] = max((len(group) for group in groups), default=0)
    within = all(abs(value - TARGET) <= BAND for value in level)
    figures["regulating"] = int(within and len(groups) >= LEAST_BURSTS)

    pumped = first_crossing(time, vbb, PUMPED, rising=False, after=enabled)
    if pumped is not None:
        figures["pumpdown_us"] = 1e6 * (pumped - enabled)
    return figures


def main(folder, vdd):
    time, columns = read_table(Path(folder) / "pump.dat", ["v(vbb)", "v(xdut.gclk)", "v(en)"])
    figures = measure(time, columns["v(vbb)"], columns["v(xdut.gclk)"], columns["v(en)"], vdd)
    if "pumpdown_us" not in figures:
        print("note: VBB never reached -0.900 V, so pumpdown_us is not measured")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (WaveformError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
