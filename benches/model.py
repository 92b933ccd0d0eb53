# ----------------------------------------------------------------------------
# model.py    Real-number model against the transistors, one corner
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from iout_offstate import NetlistError, subcircuits  # noqa: E402
from iout_offstate import stock_cells as kit_cells  # noqa: E402
from steady_measure import steady  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

MODEL_SOURCE = ROOT / "rtl" / "alsib_model.sv"
MODEL_BENCH  = ROOT / "benches" / "model_tb.sv"
STEADY_DECK  = ROOT / "benches" / "steady.sp"
OFFSET_DECK  = ROOT / "benches" / "offset.sp"
TRIM_CODE    = ROOT / "spice" / "alsib_trim_code.spice"
PARAMS_FILE  = "alsib_model_params.vh"

HELD_LEVELS_V = (-0.5, -0.8, -1.1)
TRIP_CODES    = (0, 16, 31)
PERIOD_S      = 20e-9
C_OUT_F       = 100e-12
LOAD_A        = 20e-6
CSV_STEP_S    = 1e-9
STOCK_CELLS   = ("sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_1",
                 "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlclkp_2")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
STEADY_PARAMS = ("v_start", "t_enable", "t_settle", "t_window")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def figures_of(text, names):
    """Values of name = number lines, failing on a name that is missing or not finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError("not finite: " + ", ".join(bad))
    return found


def edge_charge_c(pumping_a, idle_a):
    """Charge of one GCLK edge from the mean source current while pumping and idle.

    The source holds VBB, so the pump's current leaves it as a negative
    current and the divider's returns to it as a positive one.
    """
    charge = (idle_a - pumping_a) * PERIOD_S / 2
    if charge <= 0:
        raise BenchError(f"the pump moves no charge ({pumping_a:.4g} A pumping, {idle_a:.4g} A idle)")
    return charge


def ramp_capacitance_f(ramp_a, idle_a, slope_v_per_s):
    capacitance = (idle_a - ramp_a) / slope_v_per_s
    if capacitance <= 0:
        raise BenchError(f"no capacitance on VBB ({ramp_a:.4g} A in the ramp, {idle_a:.4g} A idle)")
    return capacitance


def divider_resistance_ohm(vref, level_v, idle_a):
    """The divider's string from the current that it returns to the held VBB."""
    if idle_a <= 0:
        raise BenchError(f"no divider current into VBB ({idle_a:.4g} A)")
    return (vref - level_v) / idle_a


def fit_pump(vdd, levels, charges):
    """C_EFF and ETA of charge = C_EFF x (ETA x VDD + VBB), least squares over the held levels."""
    if len(levels) != len(charges) or len(levels) < 2:
        raise BenchError("the fit needs the charge at two or more levels")
    if len(set(levels)) != len(levels):
        raise BenchError("the fit needs distinct levels")
    count = len(levels)
    mean_v = sum(levels) / count
    mean_q = sum(charges) / count
    slope = (sum((level - mean_v) * (charge - mean_q) for level, charge in zip(levels, charges))
             / sum((level - mean_v) ** 2 for level in levels))
    if slope <= 0:
        raise BenchError(f"the charge does not fall as VBB falls (slope {slope:.4g} F)")
    open_v = mean_q / slope - mean_v
    return slope, open_v / vdd


def tap_ratio(code):
    return 1 / 2.2 + (code - 16) / 512


def tap_offset_v(level_v, code, vref):
    """Offset at the tap that puts the trip of this code at the measured level."""
    ratio = tap_ratio(code)
    return level_v * (1 - ratio) + ratio * vref


def trip_v(offset_v, code, vref):
    ratio = tap_ratio(code)
    return (offset_v - ratio * vref) / (1 - ratio)


def level_error_mv(model_level_v, transistor_level_v):
    return 1e3 * abs(model_level_v - transistor_level_v)


def committed_code(text):
    match = re.search(r"^\s*\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.M | re.I)
    if not match or not 0 <= int(match.group(1)) <= 31:
        raise BenchError("no trim_code from 0 to 31 in the committed code")
    return int(match.group(1))


def deck_parameters(text, names):
    """Plain numeric .param values of a deck, in SI units, failing on a name that is missing."""
    found = {}
    for match in re.finditer(rf"^\s*\.param\s+(\w+)\s*=\s*({NUMBER})([fpnum]?)\s*$", text, re.M | re.I):
        found[match.group(1).lower()] = float(match.group(2)) * SCALES[match.group(3).lower()]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no plain .param " + ", ".join(missing) + " in the deck")
    return {name: found[name] for name in names}


def parameter_list(values):
    """Override list of the model's parameters, for inclusion inside #( )."""
    lines = [f"  .{name:<21}({value:.6e})" for name, value in values.items()]
    return ",\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stock_cells(netlist_text):
    try:
        return kit_cells(netlist_text, STOCK_CELLS)
    except NetlistError as error:
        raise BenchError(str(error)) from error


def framed(title, body, header, netlist, cells):
    return f"{title}\n.include {header}\n.include {netlist}\n{cells}{body.replace('$ROOT', str(ROOT))}"


def project_deck(template, header, netlist, cells, replace=None):
    lines = template.read_text().splitlines()
    body = "\n".join(lines[1:]) + "\n"
    if replace:
        old, new = replace
        if body.count(old) != 1:
            raise BenchError(f"{template.name} does not hold '{old}' exactly once")
        body = body.replace(old, new)
    return framed(lines[0], body, header, netlist, cells)


TAPS = " ".join(f"t{index}" for index in range(31, -1, -1))

HELD_DECK = """\
* supplies
vsup  vdd  0 {{vdd}}
vrefs vref 0 {{vref}}

* VBB pulled to the level over 200 ns and held, then ramped by 10 mV in 20 ns
vbb vbb 0 pwl(0 0 200n {level} 1040n {level} 1060n {ramp_top})

* gated clock, closed at 1 us
vclk    clk_src 0 pulse(0 {{vdd}} 5n 100p 100p 9.9n 20n)
xclk    clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
vgate   gate 0 pwl(0 {{vdd}} 1000n {{vdd}} 1000.1n 0)
xicg    clk gate 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_2
cw_gclk gclk 0 15f

* pump, divider and wire load on VBB, as in the macro top
xpump  vdd 0 gclk vbb alsib_pump
xdiv   0 vref vbb {taps} alsib_divider
cw_vbb vbb 0 30f

.ic v(xpump.n1)=0 v(xpump.n2)=0 v(xpump.n3)=0 v(xpump.n4)=0 v(xpump.n5)=0 v(xpump.n6)=0
+ v(xpump.pw1)=0 v(xpump.pw2)=0

.tran 0.05n 1060n
.save i(vbb)

* 19 periods of pumping between edges, idle after the last burst, and the ramp
.meas tran pumping_a avg i(vbb) from=600n to=980n
.meas tran idle_a    avg i(vbb) from=1015n to=1040n
.meas tran ramp_a    avg i(vbb) from=1045n to=1060n

.end
"""


def held_deck(level, header, netlist, cells):
    body = HELD_DECK.format(level=level, ramp_top=level + 0.01, taps=TAPS)
    return framed(f"ALSIB model bench: pump held at {level} V", body, header, netlist, cells)


RAMP_SLOPE_V_PER_S = 0.01 / 20e-9

SETTLE_TIMES_S = (1.5e-6, 3.5e-6)
SETTLE_START_S = 0.245e-6
SETTLE_STEP_V  = -1.0

SETTLE_DECK = """\
* supplies and code pins
vdd   vdd  0 {{vdd}}
vrefs vref 0 {{vref}}
{pins}

* VBB pulled from 0 V to -1.000 V over 450 ns, about as fast as a pump-down
vbb vbb_src 0 pwl(0 0 20n 0 470n -1.0)
rbb vbb_src vbb 100

* divider and selector, as in the macro top
xdiv  0 vref vbb {taps} alsib_divider
xsel  vdd 0 {taps} trim4 trim3 trim2 trim1 trim0 sense sense_ref alsib_tapsel
cw_sense     sense     0 5f
cw_sense_ref sense_ref 0 5f

* the same path held at -1.000 V from the start, the DC reference
vbb_dc vbb_dc 0 -1.0
xdiv_dc 0 vref vbb_dc {taps_dc} alsib_divider
xsel_dc vdd 0 {taps_dc} trim4 trim3 trim2 trim1 trim0 sense_dc sense_ref_dc alsib_tapsel
cw_sense_dc     sense_dc     0 5f
cw_sense_ref_dc sense_ref_dc 0 5f

.tran 1n {stop}
.save v(sense) v(sense_dc)
.meas tran sense_early find v(sense) at={early}
.meas tran sense_late  find v(sense) at={late}
.meas tran sense_dc    find v(sense_dc) at={late}

.end
"""


def settle_deck(code, header, netlist, cells):
    pins = "\n".join(f"vt{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5))
    body = SETTLE_DECK.format(pins=pins, taps=TAPS, taps_dc=TAPS.replace(" ", "_dc ") + "_dc", stop=f"{SETTLE_TIMES_S[1] + 10e-9:.4g}",
                              early=f"{SETTLE_TIMES_S[0]:.4g}", late=f"{SETTLE_TIMES_S[1]:.4g}")
    return framed(f"ALSIB model bench: tap settling after a pump-down, code {code}", body, header, netlist, cells)


def settling(early_v, late_v, dc_v):
    """Time constant and share of a VBB step that the tap misses at first, from two samples of its error.

    The error is referred to the tap and decays as exp(-t / tau) from the
    middle of the pull-down.
    """
    early, late = early_v - dc_v, late_v - dc_v
    if early == 0 or late == 0 or (early > 0) != (late > 0) or abs(late) >= abs(early):
        raise BenchError(f"the tap error does not decay ({1e3 * early:.4g} mV, then {1e3 * late:.4g} mV)")
    tau = (SETTLE_TIMES_S[1] - SETTLE_TIMES_S[0]) / math.log(early / late)
    start = early * math.exp((SETTLE_TIMES_S[0] - SETTLE_START_S) / tau)
    return tau, start / SETTLE_STEP_V


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(folder, name, text):
    """Runs one deck in its own folder and returns its output, failing on an ngspice error."""
    work = folder / name
    work.mkdir(exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        raise BenchError(f"ngspice failed, see {work / (name + '.log')}")
    return work, output


def run_model(folder, vdd, vref, code, start):
    binary = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", str(folder), "-o", str(binary),
                               str(MODEL_SOURCE), str(MODEL_BENCH)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stdout + compiled.stderr)
    table = folder / "model.dat"
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}", f"+vref={vref}", f"+load={LOAD_A}",
                             f"+trim={code}", f"+enable_ns={1e9 * start['t_enable']:.6g}",
                             f"+stop_ns={1e9 * steady_stop_s(start):.6g}", f"+table={table}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError(f"vvp failed, see {folder / 'model.log'}")
    return table


def steady_stop_s(start):
    return start["t_enable"] + start["t_settle"] + start["t_window"] + 5e-9


def vbb_figures(table, gclk, vdd, start):
    time, columns = read_table(table, ["v(vbb)", gclk, "v(en)"])
    found = steady(time, columns["v(vbb)"], columns[gclk], columns["v(en)"], vdd,
                   settle=start["t_settle"], length=start["t_window"])
    return time, columns["v(vbb)"], found


def write_waveform(path, time, values):
    """VBB on a 1 ns grid, the last sample at or before each grid point."""
    rows = ["time_s,vbb_v"]
    index = 0
    for point in range(int(round((time[-1] - time[0]) / CSV_STEP_S)) + 1):
        moment = time[0] + point * CSV_STEP_S
        while index + 1 < len(time) and time[index + 1] <= moment * (1 + 1e-12):
            index += 1
        rows.append(f"{moment:.4e},{values[index]:.6f}")
    path.write_text("\n".join(rows) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    jobs = max(1, int(os.environ.get("MODEL_JOBS", "3")))

    code = committed_code(TRIM_CODE.read_text())
    start = deck_parameters(STEADY_DECK.read_text(), STEADY_PARAMS)
    cells = stock_cells(netlist.read_text())

    # whole macro first, since it is the longest run
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        macro = pool.submit(ngspice, folder, "steady", project_deck(STEADY_DECK, header, netlist, cells))
        held = {level: pool.submit(ngspice, folder, f"held_{abs(level):.2f}".replace(".", "v"),
                                   held_deck(level, header, netlist, cells))
                for level in HELD_LEVELS_V}
        trips = {trip_code: pool.submit(ngspice, folder, f"trip_{trip_code}",
                                        project_deck(OFFSET_DECK, header, netlist, cells,
                                                     (".param trim = 16", f".param trim = {trip_code}")))
                 for trip_code in TRIP_CODES}
        settle = pool.submit(ngspice, folder, "settle", settle_deck(code, header, netlist, cells))

        # pump charge against VBB
        charges, capacitances, resistances, rows = [], [], [], ["vbb_v,iout_ua,charge_pc"]
        for level, job in held.items():
            found = figures_of(job.result()[1], ["pumping_a", "idle_a", "ramp_a"])
            charge = edge_charge_c(found["pumping_a"], found["idle_a"])
            charges.append(charge)
            capacitances.append(ramp_capacitance_f(found["ramp_a"], found["idle_a"], RAMP_SLOPE_V_PER_S))
            resistances.append(divider_resistance_ohm(vref, level, found["idle_a"]))
            rows.append(f"{level:.3f},{1e6 * 2 * charge / PERIOD_S:.3f},{1e12 * charge:.4f}")
        (folder / "iout_vs_vbb.csv").write_text("\n".join(rows) + "\n")
        c_eff, eta = fit_pump(vdd, list(HELD_LEVELS_V), charges)
        c_macro = sum(capacitances) / len(capacitances)
        divider_r = sum(resistances) / len(resistances)

        # trip levels and the offsets at the tap
        levels = {trip_code: 1e-3 * figures_of(job.result()[1], ["level_mv"])["level_mv"]
                  for trip_code, job in trips.items()}
        offsets = {trip_code: tap_offset_v(level, trip_code, vref) for trip_code, level in levels.items()}
        found = figures_of(settle.result()[1], ["sense_early", "sense_late", "sense_dc"])
        tau, lag = settling(found["sense_early"], found["sense_late"], found["sense_dc"])

        # model started settled, as the whole macro is
        values = {
            "C_OUT_F": C_OUT_F,
            "VBB_START_V": start["v_start"],
            "C_MACRO_F": c_macro,
            "DIVIDER_R_OHM": divider_r,
            "DIVIDER_LAG_RATIO": lag,
            "DIVIDER_TAU_S": tau,
            "PUMP_C_EFF_F": c_eff,
            "PUMP_ETA": eta,
            "COMP_OFFSET_CODE0_V": offsets[0],
            "COMP_OFFSET_CODE16_V": offsets[16],
            "COMP_OFFSET_CODE31_V": offsets[31],
        }
        (folder / PARAMS_FILE).write_text(parameter_list(values))
        model_time, model_vbb, model = vbb_figures(run_model(folder, vdd, vref, code, start), "v(xdut.gclk)",
                                                   vdd, start)
        write_waveform(folder / "model_vbb.csv", model_time, model_vbb)

        work, _ = macro.result()
    macro_time, macro_vbb, transistor = vbb_figures(work / "steady.dat", "v(xdut.gclk)", vdd, start)
    write_waveform(folder / "transistor_vbb.csv", macro_time, macro_vbb)

    printed = {
        "level_error_mv": level_error_mv(model["level_v"], transistor["level_v"]),
        "model_level_v": model["level_v"],
        "transistor_level_v": transistor["level_v"],
        "transistor_first_level_v": transistor["first_level_v"],
        "transistor_second_level_v": transistor["second_level_v"],
        "transistor_drift_mv": transistor["drift_mv"],
        "model_drift_mv": model["drift_mv"],
        "model_ripple_mv": model["ripple_mv"],
        "transistor_ripple_mv": transistor["ripple_mv"],
        "model_burst_periods": model["burst_periods"],
        "transistor_burst_periods": transistor["burst_periods"],
        "transistor_regulating": transistor["regulating"],
        "model_trim_code": code,
        "block_charge_pc_at_1v0": 1e12 * c_eff * (eta * vdd - 1.0),
        "block_c_eff_pf": 1e12 * c_eff,
        "block_eta": eta,
        "block_c_vbb_pf": 1e12 * c_macro,
        "block_divider_mohm": 1e-6 * divider_r,
        "block_tap_lag_ratio": lag,
        "block_tap_tau_us": 1e6 * tau,
        "block_trip_code0_v": levels[0],
        "block_trip_code16_v": levels[16],
        "block_trip_code31_v": levels[31],
        "block_offset_code16_mv": 1e3 * offsets[16],
        "block_step_mv": 1e3 * (levels[0] - levels[31]) / 31,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveformError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
