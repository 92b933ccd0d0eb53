#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py    ALSIB datasheet from the last sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_m40_1v62", "ff_85_1v98"]
TYPICAL = "tt"

# benches that hold no extracted netlist of their own
BENCH_SOURCES = {"model": "model", "sar": "logic bench", "flow": "logic flow"}

SPECTRUM_LOADS = [0, 20, 40]
SPECTRUM_BINS  = 400


PROCEDURE = "spice/alsib_trim_procedure.spice"
SCALES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def read_csv_rows(path, required):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
            header = rows[0].keys() if rows else []
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    missing = [name for name in required if name not in header]
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    return rows


def read_values(path):
    """Figures of one run in file order."""
    values = []
    for line_number, row in enumerate(read_csv_rows(path, ["row", "where", "value", "unit"]), start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} line {line_number}: value '{row['value']}' is not a number") from None
        if not math.isfinite(value) or not row["row"] or not row["where"]:
            raise DatasheetError(f"{path} line {line_number}: row, where or value is missing or not finite")
        values.append({"row": row["row"], "where": row["where"], "value": value, "unit": row["unit"] or ""})
    return values


def read_table(path):
    """Limit and status of each row of signoff's table.md, by its text."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("|"):
        raise DatasheetError(f"{path} holds no table")

    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for name in ("Row", "Limit", "Status"):
        if name not in header:
            raise DatasheetError(f"{path} has no column {name}")

    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: '{line}' has {len(cells)} cells, not {len(header)}")
        entry = dict(zip(header, cells))
        rows[entry["Row"]] = entry
    return rows


def read_specs(config, root):
    """The [[spec]] rows of a signoff configuration, its included limits first."""
    def load(path):
        try:
            with open(path, "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path} is not valid TOML: {error}") from None

    own = load(config)
    specs = []
    include = own.get("include")
    if include:
        specs += load(Path(root) / include).get("spec", [])
    specs += own.get("spec", [])
    for spec in specs:
        if "name" not in spec or "figure" not in spec or "about" not in spec:
            raise DatasheetError(f"{config}: a [[spec]] lacks its name, figure or about")
    return specs


def spice_number(text):
    """A SPICE value with its scale suffix (0.7u, 1k, -1.000)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_procedure(path):
    """Force, its resistance and the wait before the search, from the tester's procedure file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).lower() in ("v_force", "r_force", "t_force_wait"):
            try:
                found[match.group(1).lower()] = spice_number(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} '{match.group(2)}' is not a number") from None
    missing = [name for name in ("v_force", "r_force", "t_force_wait") if name not in found]
    if missing:
        raise DatasheetError(f"{path} sets no {', '.join(missing)}")
    if found["t_force_wait"] <= 0 or found["r_force"] <= 0:
        raise DatasheetError(f"{path}: the wait and the force's resistance must be positive")
    return found


def read_start_level(run):
    """VBB with EN low and no force, as the trim bench printed it at the typical corner."""
    log = Path(run) / "spec" / "trim" / TYPICAL / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {log}: {error.strerror}") from None
    match = re.search(r"^vbb_start_v\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{log} holds no vbb_start_v")
    try:
        return spice_number(match.group(1))
    except ValueError:
        raise DatasheetError(f"{log}: vbb_start_v '{match.group(1)}' is not a number") from None


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON: {error}") from None
    if "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path} holds no verdict or checks")
    written = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    report["written"] = written.strftime("%Y-%m-%d %H:%M UTC")
    return report


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def corner_of(where):
    """Corner named at the start of a where field (tt, 'ss_m40_1v62 temp=85', 'tt, sigma of 30')."""
    corner = where.replace(",", " ").split()[0]
    if corner not in CORNERS:
        raise DatasheetError(f"'{where}' names no corner of {', '.join(CORNERS)}")
    return corner


def bench_source(run, bench):
    """Extracted core, schematic or model, from the netlist that the bench's runs held."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return "not run"
    for netlist in netlists:
        if "extracted by Magic" in netlist.read_text(errors="replace")[:4000]:
            return "extracted core"
    return "schematic"


def plain_status(status):
    """signoff's status without its netlist words, which ignore the extracted core."""
    for words in (" on the schematic", " on the layout"):
        status = status.replace(words, "")
    return status


def limit_text(spec):
    bounds = [f"{word} {spec[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in spec]
    return ", ".join(bounds) or "-"


def summarize(spec, values, table, source):
    about = spec["about"]
    entry = table.get(about, {"Limit": limit_text(spec), "Status": "not in this run"})

    found = [value for value in values if value["row"] == spec["name"]]
    units = {value["unit"] for value in found} - {spec.get("unit", "")}
    if units:
        raise DatasheetError(f"row {spec['name']} is in {spec.get('unit') or 'no unit'}, but the run gives"
                             f" {', '.join(sorted(units)) or 'no unit'}")
    corners = {corner: [] for corner in CORNERS}
    for value in found:
        corners[corner_of(value["where"])].append(value)

    numbers = [value["value"] for value in found]
    typical = [value["value"] for value in corners[TYPICAL] if value["where"] == TYPICAL]
    return {
        "name":    spec["name"],
        "about":   about,
        "unit":    spec.get("unit", ""),
        "limit":   entry["Limit"],
        "status":  plain_status(entry["Status"]),
        "source":  source,
        "corners": corners,
        "minimum": min(numbers) if numbers else None,
        "typical": typical[0] if len(typical) == 1 else None,
        "maximum": max(numbers) if numbers else None,
    }


def rows_of(run, config, root):
    specs = read_specs(config, root)
    values = read_values(Path(run) / "spec" / "values.csv")
    table = read_table(Path(run) / "spec" / "table.md")
    known = {spec["name"] for spec in specs}
    strays = sorted({value["row"] for value in values} - known)
    if strays:
        raise DatasheetError(f"{run}: values of rows that {config} does not hold: {', '.join(strays)}")
    rows = [summarize(spec, values, table, bench_source(run, spec["figure"].split(".")[0])) for spec in specs]
    if all(row["status"] == "not in this run" for row in rows):
        raise DatasheetError(f"{run}: no row of {config} is in the run's table")
    for row in rows:
        if row["status"] == "not in this run":
            print(f"note: row {row['name']} of {config} is not in the run in {run}", file=sys.stderr)
    return rows


def number(value):
    if value is None:
        return "-"
    if value != 0 and (abs(value) < 1e-3 or abs(value) >= 1e5):
        return f"{value:.3g}"
    return f"{value:.4g}"


def corner_cell(values, corner):
    if not values:
        return "-"
    if len(values) == 1:
        return number(values[0]["value"])
    if len(values) <= 3:
        return ", ".join(f"{number(value['value'])} ({value['where'][len(corner):].strip(' ,')})" for value in values)
    low = min(value["value"] for value in values)
    high = max(value["value"] for value in values)
    return f"{number(low)} to {number(high)} ({len(values)} runs)"


# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------

def bench_times(run):
    """Seconds of each run of each bench, from the times of its log files."""
    times = {}
    for folder in sorted(Path(run).glob("spec/*/*/")):
        for log in ("run.log", "command.log"):
            start, end = folder / f"{log}.cmd", folder / log
            if start.is_file() and end.is_file():
                times.setdefault(folder.parent.name, []).append(end.stat().st_mtime - start.stat().st_mtime)
                break
    return times


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def read_curve(path, names):
    """Named columns of a curve table, which holds a header line and then numbers."""
    rows = read_csv_rows(path, names)
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    columns = {name: [] for name in names}
    for line_number, row in enumerate(rows, start=2):
        for name in names:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {line_number}: {name} '{row[name]}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line_number}: {name} is not finite")
            columns[name].append(value)
    return columns


def read_pump_wave(path):
    """Time and VBB from the pump bench's wrdata table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or "v(vbb)" not in lines[0].split():
        raise DatasheetError(f"{path} has no column v(vbb)")
    column = lines[0].split().index("v(vbb)")

    time, vbb = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            time.append(float(fields[0]))
            vbb.append(float(fields[column]))
        except (ValueError, IndexError):
            raise DatasheetError(f"{path} line {line_number}: garbled") from None
    if len(time) < 2:
        raise DatasheetError(f"{path} holds fewer than two samples")
    return time, vbb


# columns of each curve, x first
CURVE_COLUMNS = {
    "iout":     ["vbb_v", "iout_ua"],
    "codes":    ["code", "trip_v", "level_v"],
    "spectrum": ["frequency_hz", "vbb_dbv"],
}


def curve_inputs(run, model):
    """Every file that a curve reads, by curve, and the files that are missing."""
    inputs = {
        "pump":     {corner: Path(run) / "spec" / "pump" / corner / "pump.dat" for corner in CORNERS},
        "iout":     {corner: Path(run) / "spec" / "model" / corner / "iout_vs_vbb.csv" for corner in CORNERS},
        "codes":    {"model": Path(model) / "codes.csv"},
        "spectrum": {f"{load} uA": Path(model) / f"spectrum_{load}ua.csv" for load in SPECTRUM_LOADS},
    }
    missing = [str(path) for files in inputs.values() for path in files.values() if not path.is_file()]
    return inputs, missing


def folder_source(files):
    """Extracted core or schematic, from the netlist beside each file, or model where there is none."""
    netlists = [Path(path).parent / "cells.spice" for path in files]
    if not any(netlist.is_file() for netlist in netlists):
        return "model"
    for netlist in netlists:
        if netlist.is_file() and "extracted by Magic" in netlist.read_text(errors="replace")[:4000]:
            return "extracted core"
    return "schematic"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout_size(gds, report):
    """Width and height of the drawn pump as the run checked it, against the run's own area."""
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} is missing; the DRC of the pump run writes it")
    area = report.get("figures", {}).get("alsib_pump.area_um2")
    if area is None:
        raise DatasheetError("the pump report records no alsib_pump.area_um2")

    import klayout.db
    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if abs(box.width() * box.height() - area) > 0.01 * area:
        raise DatasheetError(f"{gds} measures {box.width():.2f} x {box.height():.2f} um, which is not the"
                             f" {area:.0f} um2 of the pump report")
    return box.width(), box.height()


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

DIAGRAM = """\
```
 VREF 1.2 V ─┬──────────────────────────────────────────────┐
             │ alsib_divider (res_high_po, 32 taps)         │
             ├── T[31:0] ──> alsib_tapsel <── TRIM[4:0]      │
             │               SENSE │ │ SENSE_REF (replica)  │
             │              alsib_comp <── CLK              │
             │                   │ DEC                      │
             │              alsib_ctrl <── CLK, EN ──> CMP  │
             │                   │ GCLK                     │
  VBB <──────┴──────────── alsib_pump (drawn: 6-phase drivers, doubler, core)
```"""

PINS = [
    ("VDD",       "supply", "1.62 to 1.98 V",   "Logic, pump drivers, comparator and deep n-well"),
    ("VSS",       "ground", "0 V",              "Substrate and comparator reference"),
    ("VREF",      "input",  "1.2 V",            "Top of the divider, at most 2 uA drawn"),
    ("CLK",       "input",  "50 MHz, 50% duty", "Comparator, regulation logic and pump"),
    ("EN",        "input",  "logic",            "1 enables the pump, asynchronous; the comparator runs regardless"),
    ("TRIM[4:0]", "input",  "logic",            "Tap code (0 about -0.880 V, 16 about -1.000 V, 31 about -1.120 V)"),
    ("VBB",       "output", "-1.000 V",         "Negative bias into 100 pF and 20 uA"),
    ("CMP",       "output", "logic",            "Decision registered on the falling edge of CLK, 1 while VBB is above the trip level"),
]

CONDITIONS = [
    ("Supply VDD",            "1.62", "1.80", "1.98", "V"),
    ("Temperature",           "-40",  "27",   "85",   "C"),
    ("Reference VREF",        "",     "1.20", "",     "V"),
    ("Clock CLK, 50% duty",   "",     "50",   "",     "MHz"),
    ("Load current from VBB", "",     "20",   "",     "uA"),
    ("Load capacitance",      "",     "100",  "",     "pF"),
]

SOURCE_WORDS = {
    "extracted core": "a bench that holds the pump as extracted by Magic and any other block as its schematic",
    "schematic":      "the schematic netlists alone",
    "model":          "the real-number model",
    "logic bench":      "the trim logic's register-transfer code in Icarus, around the real-number model",
    "logic flow":     "the trim logic's OpenROAD flow",
    "not run":        "a bench that has not run",
}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def heading_lines(alsib, pump, alsib_report, pump_report):
    return [
        "# ALSIB negative gate-bias generator",
        "",
        "This datasheet is generated by `make datasheet` (doc/datasheet/generate.py), and changes are made in"
        " the generator rather than here. Its figures come from the sign-off run in"
        f" {alsib} (signoff {alsib_report.get('version', '?')}, report written {alsib_report['written']},"
        f" verdict {alsib_report['verdict']}) and from the run of the drawn pump in {pump}"
        f" (report written {pump_report['written']}, verdict {pump_report['verdict']}).",
        "",
    ]


def description_lines():
    return [
        "## 1. Description",
        "",
        "ALSIB is a negative gate-bias generator built as a hard macro on SKY130. It holds VBB at -1.000 V under"
        " a 20 uA load into 100 pF for the gates of the off-state devices of a 2.4 GHz antenna switch, from 1.62"
        " to 1.98 V and -40 to 85 C, and its level is trimmed in production.",
        "",
        "A two-phase cross-coupled hybrid charge pump with an auxiliary pump, after \"High Speed Back-Bias Voltage"
        " (VBB) Generator with Improved Pumping Current\" (Section 3), pulls charge out of VBB at 50 MHz. A"
        " res_high_po divider from VREF to VBB, a 5-bit tap selector and a StrongARM comparator with PMOS inputs"
        " decide at every rising edge of CLK whether the next period pumps. The regulation logic then passes one"
        " pump period through a clock gate for each decision to pump. The loop is a pulse-skipping regulator with"
        " no linear amplifier, and its limit cycle is bounded by the ripple and burst-length rows.",
        "",
        "The block diagram is shown below.",
        "",
        DIAGRAM,
        "",
    ]


def pin_lines():
    return ["## 2. Pins", "", "The pins of the macro are listed below.", ""] + \
        table(["Pin", "Direction", "Range", "Function"], PINS) + [""]


def conditions_lines(rows, procedure, start_level):
    committed = next((row["typical"] for row in rows if row["name"] == "trim_committed"), None)
    code = "" if committed is None else f" The code committed to the TRIM pins in this run is {committed:.0f}."
    return [
        "## 3. Conditions of use",
        "",
        "### 3.1 Operating conditions",
        "",
        "The macro is specified over the conditions below. VREF is a bench reference that is not generated"
        " in the macro.",
        "",
    ] + table(["Condition", "Min", "Typ", "Max", "Unit"], CONDITIONS) + [
        "",
        "### 3.2 Trim",
        "",
        "The level is trimmed once in production at 27 C with the steps below.",
        "",
        "1. The 20 uA load is switched off and EN is held low. VBB then rests at"
        f" {start_level:+.3f} V at typical, set by the divider current and the disabled pump.",
        f"2. VBB is forced to {procedure['v_force']:.3f} V through {procedure['r_force'] / 1e3:g} kOhm, and the"
        f" search starts no sooner than {procedure['t_force_wait'] * 1e6:g} us after the force is applied.",
        "3. The successive-approximation search sets each TRIM bit from the MSB down and reads CMP at least"
        " 16 CLK cycles after each change of code. It keeps a bit where CMP is 0 and clears it where CMP is 1.",
        "4. One code is added to the result (held at 31), and that code is committed to the TRIM pins.",
        "5. EN is raised, the load is switched on and the force is released.",
        "",
        "The divider current raises VBB by about 1.6 mV during the force, and the added code places the trip up"
        " to one step below the forced level, so the rise during the loop's latency brings the least negative"
        " point of VBB back towards -1.000 V." + code,
        "",
        "### 3.3 Start-up and enable",
        "",
        "The supplies can ramp from 0 V with EN high and the code on TRIM. The registers and latches start in"
        " unknown states, which can cost one extra burst at most, because the comparator rewrites its decision"
        " within the first period. EN reaches the clock gate only through its register, so a change of EN never"
        " shortens a GCLK pulse. After EN rises with VBB at 0 V the pump runs at full rate until VBB crosses the"
        " trip level.",
        "",
    ]


def characteristics_lines(rows, pump_rows, alsib, pump):
    def line(row):
        cells = [row["about"]]
        cells += [corner_cell(row["corners"][corner], corner) for corner in CORNERS]
        cells += [number(row["minimum"]), number(row["maximum"]), row["unit"], row["limit"], row["source"], row["status"]]
        return cells

    header = ["Row", f"{TYPICAL} (typ)"] + CORNERS[1:] + ["Min", "Max", "Unit", "Limit", "Source", "Status"]
    sources = sorted({row["source"] for row in rows})
    legend = " ".join(f"{source.capitalize()} means {SOURCE_WORDS.get(source, source)}." for source in sources)
    return [
        "## 4. Electrical characteristics",
        "",
        "Each row of the specification is listed below at every corner. The typical figure is the one at tt,"
        " and Min and Max run over every corner, temperature and sample of the row. A dash marks a corner at"
        " which the row is not run. The source column gives the netlist that the row's bench held, as read"
        " from the bench's own folder in the run. " + legend,
        "",
        f"Table 4.1 comes from `signoff run signoff/alsib.toml` in {alsib}.",
        "",
    ] + table(header, [line(row) for row in rows]) + [
        "",
        f"The drawn pump is also judged alone by `signoff run signoff/pump.toml`, whose bench holds the extracted"
        f" pump and its drivers and no other block. Table 4.2 comes from that run in {pump}.",
        "",
    ] + table(header, [line(row) for row in pump_rows]) + [""]


def curves_lines(figures, missing):
    lines = [
        "## 5. Typical performance curves",
        "",
    ]
    if missing:
        lines += ["The following inputs were missing, so their curves are not drawn:", ""]
        lines += [f"- {path}" for path in missing] + [""]
    for index, (title, image, caption) in enumerate(figures, start=1):
        lines += [f"Figure 5.{index} shows {caption}", "", f"![{title}]({image})", ""]
    return lines


def layout_lines(pump_report, size, layout_image):
    lvs = pump_report["checks"].get("lvs", {})
    drc = pump_report["checks"].get("drc", {})
    pex = pump_report["checks"].get("pex", {})
    area = pump_report.get("figures", {}).get("alsib_pump.area_um2")
    width, height = size
    results = [
        ("Size of the drawn pump", f"{width:.2f} x {height:.2f} um"),
        ("Area of the drawn pump", "-" if area is None else f"{area:,.0f} um2"),
        ("DRC", "; ".join(item["text"] for item in drc.get("items", [])) or "not run"),
        ("DRC rules left out", "; ".join(drc.get("notes", [])) or "none"),
        ("LVS", "; ".join(item["text"] for item in lvs.get("items", [])) or "not run"),
        ("Extracted wiring", "; ".join(item["text"].split(" in ")[0] for item in pex.get("items", [])) or "not run"),
    ]
    return [
        "## 6. Layout",
        "",
        "The pump (core, doubler and its six-phase drivers) is drawn by layout/alsib_pump.tcl. The divider,"
        " tap selector, comparator and regulation logic are not drawn yet, so the macro's outline is not given."
        " The figures of the drawing are listed below, from the run of the drawn pump.",
        "",
    ] + table(["Item", "Figure"], results) + [
        "",
        "The drawing is shown below, rendered by doc/plots/plot_layout.py from build/layout/alsib_pump.gds.",
        "",
        f"![Layout of alsib_pump]({layout_image})",
        "",
    ]


def read_ci_wall(path):
    """Seconds on the line 'CI wall time: N s' that .ci/run prints once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"CI log {path} can't be read: {error}") from error
    found = re.findall(r"^CI wall time: (.*)$", text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"CI log {path} holds {len(found)} lines of CI wall time, not one")
    match = re.fullmatch(r"(\d+) s", found[0].strip())
    if not match:
        raise DatasheetError(f"CI log {path}: unreadable CI wall time '{found[0]}'")
    return int(match.group(1))


def runtime_lines(alsib_report, pump_report, times, ci_wall=None):
    bench_rows = []
    total = 0.0
    for bench, seconds in sorted(times.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        bench_rows.append((bench, len(seconds), f"{min(seconds):.0f} to {max(seconds):.0f}", f"{sum(seconds) / 60:.1f}"))
    checks = [(f"signoff/alsib.toml, {name}", f"{check['seconds']:.0f}")
              for name, check in alsib_report["checks"].items() if check.get("seconds")]
    checks += [(f"signoff/pump.toml, {name}", f"{check['seconds']:.0f}")
               for name, check in pump_report["checks"].items() if check.get("seconds")]
    wall = sum(check.get("seconds", 0.0) for report in (alsib_report, pump_report) for check in report["checks"].values())
    return [
        "## 7. CI and run time",
        "",
        "CI runs `make test`, which netlists the schematics, draws the pump, runs the unit tests and then"
        " `signoff run` on signoff/pump.toml and signoff/alsib.toml. The aim is 15 minutes of wall time on"
        " 8 cores. The wall time of each sign-off check is listed below, as recorded in the run's reports. The"
        " netlist, layout and unit-test steps are not recorded there and are left out.",
        "",
    ] + table(["Check", "Wall time (s)"], checks) + [
        "",
        f"The checks took {wall / 60:.1f} minutes of wall time in all, so the aim of 15 minutes is"
        f" {'met' if wall <= 15 * 60 else 'not met'} by the checks alone.",
        "",
    ] + ([
        f"The last run of .ci/run on a clean clone whose log was given to the generator took {ci_wall} s"
        f" ({ci_wall / 60:.1f} minutes) of wall time, so the aim of 15 minutes is"
        f" {'met' if ci_wall <= 15 * 60 else 'not met'} in CI. That run is a separate run from the one above.",
        "",
    ] if ci_wall is not None else [
        "No log of .ci/run was given to the generator, so CI's own wall time is not recorded here.",
        "",
    ]) + [
        "The time of each bench is listed below. It is taken from the times at which each run's log was opened"
        " and last written, not from a CPU counter. Each ngspice run is single-threaded, so that time stands for"
        f" its CPU time. The benches of {alsib_report.get('name', 'the whole macro')} took {total / 60:.1f}"
        f" CPU-minutes, or {total / 60 / 8:.1f} minutes on 8 cores if they were packed without a gap.",
        "",
    ] + table(["Bench", "Runs", "Each (s)", "In all (CPU-min)"], bench_rows) + [""]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def draw_curves(inputs, missing, plots, output, alsib, model, pump_source):
    """Draws every curve whose inputs are all present, and returns the figures for section 5."""
    def ready(name):
        return all(str(path) not in missing for path in inputs[name].values())

    def image(name):
        return Path(plots) / f"datasheet_{name}.png"

    def link(path):
        return os.path.relpath(path, Path(output).parent)

    figures = []
    if not any(ready(name) for name in inputs):
        return figures

    import curves
    if ready("pump"):
        waves = {corner: read_pump_wave(path) for corner, path in inputs["pump"].items()}
        curves.pump(waves, image("pump"))
        figures.append(("Pump-down and regulation", link(image("pump")),
                        f"VBB of the pump bench from enable through pump-down and regulation at each corner, into"
                        f" 100 pF and 20 uA, with a close view of regulation from 3.0 to 3.4 us. The run is"
                        f" {alsib}/spec/pump/ ({pump_source})."))
    if ready("iout"):
        series = {corner: read_curve(path, CURVE_COLUMNS["iout"]) for corner, path in inputs["iout"].items()}
        curves.columns(series, CURVE_COLUMNS["iout"], image("iout"), marker="o")
        figures.append(("Output current against VBB", link(image("iout")),
                        f"the output current with the clock held on against VBB at each corner, from the held"
                        f" runs that set the model's pump parameters. The run is {alsib}/spec/model/"
                        f" ({folder_source(inputs['iout'].values())})."))
    if ready("codes"):
        series = {"model": read_curve(inputs["codes"]["model"], CURVE_COLUMNS["codes"])}
        curves.columns(series, CURVE_COLUMNS["codes"], image("codes"), marker="o")
        figures.append(("Level against trim code", link(image("codes")),
                        f"the trip level and the regulated level against the TRIM code at tt. The run is {model}"
                        f" (model)."))
    if ready("spectrum"):
        series = {load: read_curve(path, CURVE_COLUMNS["spectrum"]) for load, path in inputs["spectrum"].items()}
        curves.spectra(series, CURVE_COLUMNS["spectrum"], image("spectrum"), SPECTRUM_BINS)
        figures.append(("Ripple spectrum", link(image("spectrum")),
                        f"the spectrum of VBB in regulation at loads of 0, 20 and 40 uA, drawn as the highest"
                        f" bin in each of {SPECTRUM_BINS} equal spans of frequency. The run is {model} (model)."))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the ALSIB datasheet from a sign-off run.")
    parser.add_argument("--alsib", default="build/signoff/alsib", help="run of signoff/alsib.toml")
    parser.add_argument("--pump", default="build/signoff/pump", help="run of signoff/pump.toml")
    parser.add_argument("--config", default="signoff/alsib.toml")
    parser.add_argument("--pump-config", default="signoff/pump.toml")
    parser.add_argument("--model", default="build/model", help="folder of the model's curve tables")
    parser.add_argument("--layout-image", default="doc/plots/alsib_pump_layout.png")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--root", default=".", help="folder that included limits files are relative to")
    parser.add_argument("--ci-log", help="log of .ci/run, for CI's wall time")
    arguments = parser.parse_args(argv)

    try:
        alsib_report = read_report(Path(arguments.alsib) / "report.json")
        pump_report = read_report(Path(arguments.pump) / "report.json")
        rows = rows_of(arguments.alsib, arguments.config, arguments.root)
        pump_rows = rows_of(arguments.pump, arguments.pump_config, arguments.root)

        inputs, missing = curve_inputs(arguments.alsib, arguments.model)
        for path in missing:
            print(f"error: curve input {path} is missing", file=sys.stderr)

        size = layout_size(Path(arguments.pump) / "drc" / "checked.gds", pump_report)
        if not Path(arguments.layout_image).is_file():
            raise DatasheetError(f"{arguments.layout_image} is missing; doc/plots/plot_layout.py draws it")
        Path(arguments.plots).mkdir(parents=True, exist_ok=True)
        figures = draw_curves(inputs, missing, arguments.plots, arguments.output, arguments.alsib, arguments.model,
                              bench_source(arguments.alsib, "pump"))
        layout_link = os.path.relpath(arguments.layout_image, Path(arguments.output).parent)

        lines = heading_lines(arguments.alsib, arguments.pump, alsib_report, pump_report)
        procedure = read_procedure(Path(arguments.root) / PROCEDURE)
        start_level = read_start_level(arguments.alsib)
        lines += description_lines() + pin_lines() + conditions_lines(rows, procedure, start_level)
        lines += characteristics_lines(rows, pump_rows, arguments.alsib, arguments.pump)
        lines += curves_lines(figures, missing)
        lines += layout_lines(pump_report, size, layout_link)
        ci_wall = read_ci_wall(arguments.ci_log) if arguments.ci_log else None
        lines += runtime_lines(alsib_report, pump_report, bench_times(arguments.alsib), ci_wall)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {arguments.output}")
    if missing:
        print(f"error: {len(missing)} curve inputs are missing, so {arguments.output} lacks their curves",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    sys.exit(main())
