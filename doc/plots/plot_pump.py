#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_pump.py    VBB and GCLK of a pump bench run, as PNG
# ----------------------------------------------------------------------------
"""Draws doc/plots/pump_tt.png from the table that the pump bench writes.

Usage: plot_pump.py RUN_FOLDER VDD OUTPUT.png (needs matplotlib).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from waveform import read_table  # noqa: E402


def main(folder, vdd, output):
    time, columns = read_table(Path(folder) / "pump.dat", ["v(vbb)", "v(xdut.gclk)"])
    micro = [moment * 1e6 for moment in time]

    figure, (whole, close) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)
    whole.plot(micro, columns["v(vbb)"], linewidth=0.8)
    whole.axhline(-1.0, color="grey", linewidth=0.5, linestyle="--")
    whole.set_ylabel("VBB (V)")
    whole.set_title("Pump bench at tt, schematic: pump-down and regulation")

    span = [index for index, moment in enumerate(micro) if 3.0 <= moment <= 3.6]
    close.plot([micro[i] for i in span], [columns["v(vbb)"][i] for i in span], linewidth=0.8, label="VBB")
    gate = close.twinx()
    gate.plot([micro[i] for i in span], [columns["v(xdut.gclk)"][i] / vdd for i in span],
              color="tab:orange", linewidth=0.6)
    gate.set_ylabel("GCLK (share of VDD)")
    close.set_xlabel("time (us)")
    close.set_ylabel("VBB (V)")

    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])
