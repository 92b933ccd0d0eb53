# ----------------------------------------------------------------------------
# model_runs.py    Long runs of the real-number model
# ----------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from pump_measure import measure  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

MODEL_SOURCE = ROOT / "rtl" / "alsib_model.sv"
MODEL_BENCH  = ROOT / "benches" / "model_tb.sv"

VDD_V         = 1.8
VREF_V        = 1.2
FORCE_V       = -1.000
FORCE_OHM     = 1000.0
TARGET_V      = -1.000
LEVEL_BAND_V  = 0.025
SPECTRUM_LOADS_UA = (0, 20, 40)
SETTLE_NS     = 10e3
RECORD_NS     = 100e3
SPUR_COUNT    = 8
GRID_STEP_V   = 0.5e-3


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

class Model:
    """The compiled testbench, with the model's defaults or a parameter list."""

    def __init__(self, folder, parameters=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "model_tb.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.binary)]
        if parameters:
            (self.folder / "alsib_model_params.vh").write_text(
                ",\n".join(f"  .{name}({value:.9e})" for name, value in parameters.items()) + "\n")
            command += ["-DMODEL_PARAMS", "-I", str(self.folder)]
        compiled = subprocess.run(command + [str(MODEL_SOURCE), str(MODEL_BENCH)], cwd=self.folder,
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RunError("iverilog failed: " + compiled.stdout + compiled.stderr)

    def run(self, name, **plusargs):
        table = self.folder / f"{name}.dat"
        arguments = [f"+{key}={value}" for key, value in plusargs.items()]
        result = subprocess.run(["vvp", "-n", str(self.binary), f"+table={table}"] + arguments,
                                cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise RunError(f"vvp failed on {name}: {result.stdout}{result.stderr}")
        return table, result.stdout


def trip_of(output):
    for line in output.splitlines():
        if line.startswith("trip_v = "):
            return float(line.split("=")[1])
    raise RunError("the testbench printed no trip_v")


def regulation(model, name, code):
    """Pump bench conditions: level, ripple and pump-down of one code."""
    table, output = model.run(name, vdd=VDD_V, vref=VREF_V, load=20e-6, trim=code, enable_ns=5, stop_ns=4020)
    time, columns = read_table(table, ["v(vbb)", "v(xdut.gclk)", "v(en)"])
    figures = measure(time, columns["v(vbb)"], columns["v(xdut.gclk)"], columns["v(en)"], VDD_V)
    figures["trip_v"] = trip_of(output)
    return figures


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def spectrum(values, step_s):
    """Single-sided amplitude spectrum in dBV of a Hann-windowed record, DC removed."""
    samples = numpy.asarray(values, dtype=float)
    if samples.size < 16 or not numpy.all(numpy.isfinite(samples)):
        raise RunError("the record is too short or not finite")
    window = numpy.hanning(samples.size)
    amplitude = 2 * numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window)) / window.sum()
    frequency = numpy.fft.rfftfreq(samples.size, step_s)
    return frequency, 20 * numpy.log10(numpy.maximum(amplitude, 1e-15))


def largest_spurs(frequency, level_dbv, count):
    """The count highest local maxima above DC, highest first."""
    peaks = [index for index in range(2, len(level_dbv) - 1)
             if level_dbv[index] >= level_dbv[index - 1] and level_dbv[index] > level_dbv[index + 1]]
    peaks.sort(key=lambda index: level_dbv[index], reverse=True)
    return [(float(frequency[index]), float(level_dbv[index])) for index in peaks[:count]]


def forced_level_v(divider_ohm, vref=VREF_V):
    """VBB under the tester's force, raised by the divider current through its resistance."""
    return (FORCE_V / FORCE_OHM + vref / divider_ohm) / (1 / FORCE_OHM + 1 / divider_ohm)


def searched_code(trips, forced_v):
    """Code the trim search ends on: highest code tripping at or above the forced level, plus one."""
    above = [code for code, trip in enumerate(trips) if trip >= forced_v]
    if not above:
        return 0
    return min(max(above) + 1, 31)


def interpolate(grid_x, grid_y, value):
    return float(numpy.interp(value, grid_x, grid_y))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def codes(out):
    model = Model(out / "work")
    rows = ["code,trip_v,level_v,ripple_mv,pumpdown_us"]
    levels = []
    for code in range(32):
        found = regulation(model, f"code{code}", code)
        levels.append(found["level_v"])
        rows.append(f"{code},{found['trip_v']:.6f},{found['level_v']:.6f},{found['ripple_mv']:.3f},"
                    f"{found.get('pumpdown_us', math.nan):.4f}")
    (out / "codes.csv").write_text("\n".join(rows) + "\n")
    steps = [1e3 * (levels[code] - levels[code + 1]) for code in range(31)]
    print(f"model_code0_level_v = {levels[0]:.6g}")
    print(f"model_code16_level_v = {levels[16]:.6g}")
    print(f"model_code31_level_v = {levels[31]:.6g}")
    print(f"model_step_min_mv = {min(steps):.4g}")
    print(f"model_step_max_mv = {max(steps):.4g}")


def spectra(out):
    model = Model(out / "work")
    for load in SPECTRUM_LOADS_UA:
        table, _ = model.run(f"spectrum_{load}ua", vdd=VDD_V, vref=VREF_V, load=load * 1e-6, trim=16,
                             enable_ns=5, stop_ns=SETTLE_NS + RECORD_NS, sample_ns=1, record_ns=SETTLE_NS)
        time, columns = read_table(table, ["v(vbb)"])
        step = (time[-1] - time[0]) / (len(time) - 1)
        frequency, level = spectrum(columns["v(vbb)"], step)
        rows = ["frequency_hz,vbb_dbv"] + [f"{f:.1f},{d:.2f}" for f, d in zip(frequency, level)]
        (out / f"spectrum_{load}ua.csv").write_text("\n".join(rows) + "\n")
        print(f"model_resolution_{load}ua_hz = {1 / (time[-1] - time[0]):.4g}")
        for rank, (spur_hz, spur_dbv) in enumerate(largest_spurs(frequency, level, SPUR_COUNT), start=1):
            print(f"model_spur{rank}_{load}ua_mhz = {1e-6 * spur_hz:.4f}")
            print(f"model_spur{rank}_{load}ua_dbv = {spur_dbv:.2f}")


def mismatch(out, draws, sigma_mv, seed):
    # Regulated level against trip, from code 16 with its offset moved. The
    # level follows the trip alone, so every draw is looked up in this grid.
    nominal = Model(out / "work")
    _, output = nominal.run("nominal", vdd=VDD_V, vref=VREF_V, load=20e-6, trim=16, stop_ns=1)
    nominal_trip = trip_of(output)
    defaults = defaults_of(MODEL_SOURCE.read_text())
    ratio16 = defaults["DIVIDER_RATIO16"]
    step_ratio = defaults["DIVIDER_STEP_RATIO"]
    offsets = [defaults["COMP_OFFSET_CODE0_V"], defaults["COMP_OFFSET_CODE16_V"], defaults["COMP_OFFSET_CODE31_V"]]

    grid_trips, grid_levels = [], []
    shift = -0.035
    while shift <= 0.020 + 1e-9:
        moved = Model(out / "grid", {"COMP_OFFSET_CODE16_V": offsets[1] + shift * (1 - ratio16)})
        found = regulation(moved, "grid", 16)
        grid_trips.append(found["trip_v"])
        grid_levels.append(found["level_v"])
        shift += GRID_STEP_V * 2
    order = numpy.argsort(grid_trips)
    grid_trips = numpy.asarray(grid_trips)[order]
    grid_levels = numpy.asarray(grid_levels)[order]

    forced = forced_level_v(defaults["DIVIDER_R_OHM"])
    generator = numpy.random.default_rng(seed)
    rows = ["draw,untrimmed_mv,code,trip_v,level_v"]
    levels, untrimmed, outside = [], [], 0
    for draw in range(draws):
        moved_mv = sigma_mv * generator.standard_normal()
        trips = []
        for code in range(32):
            ratio = ratio16 + (code - 16) * step_ratio
            offset = numpy.interp(code, [0, 16, 31], offsets) + 1e-3 * moved_mv * (1 - ratio16)
            trips.append((offset - ratio * VREF_V) / (1 - ratio))
        code = searched_code(trips, forced)
        level = interpolate(grid_trips, grid_levels, trips[code])
        if not grid_trips[0] <= trips[code] <= grid_trips[-1]:
            outside += 1
        levels.append(level)
        untrimmed.append(1e3 * (trips[16] - nominal_trip))
        rows.append(f"{draw},{untrimmed[-1]:.3f},{code},{trips[code]:.6f},{level:.6f}")
    (out / "mismatch.csv").write_text("\n".join(rows) + "\n")

    levels = numpy.asarray(levels)
    failing = int(numpy.sum(numpy.abs(levels - TARGET_V) > LEVEL_BAND_V))
    print(f"model_draws = {draws}")
    print(f"model_untrimmed_sigma_mv = {numpy.std(untrimmed):.4g}")
    print(f"model_forced_level_v = {forced:.6g}")
    print(f"model_trimmed_mean_v = {levels.mean():.6g}")
    print(f"model_trimmed_sigma_mv = {1e3 * levels.std():.4g}")
    print(f"model_trimmed_min_v = {levels.min():.6g}")
    print(f"model_trimmed_max_v = {levels.max():.6g}")
    print(f"model_trimmed_outside_band = {failing}")
    print(f"model_draws_off_grid = {outside}")


def defaults_of(text):
    """Default values of the model's real parameters, as written in its source."""
    found = {}
    for line in text.splitlines():
        words = line.split("//")[0].replace(",", " ").split()
        if len(words) >= 5 and words[:2] == ["parameter", "real"] and words[3] == "=":
            found[words[2]] = eval(" ".join(words[4:]), {"__builtins__": {}})
    if "DIVIDER_RATIO16" not in found:
        raise RunError("no parameters read from the model")
    return found


def main():
    parser = argparse.ArgumentParser(description="Long runs of the ALSIB real-number model")
    parser.add_argument("run", choices=["codes", "spectrum", "mismatch"])
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--sigma-mv", type=float, default=10.811)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if arguments.run == "codes":
        codes(out)
    elif arguments.run == "spectrum":
        spectra(out)
    else:
        mismatch(out, arguments.draws, arguments.sigma_mv, arguments.seed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, WaveformError, OSError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        sys.exit(1)
