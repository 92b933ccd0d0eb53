# ----------------------------------------------------------------------------
# trim_mismatch.py    Trimmed level of one mismatch sample
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model import BenchError, deck_parameters, figures_of, framed, ngspice, stock_cells  # noqa: E402
from steady_measure import steady  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

MACRO_TOP    = ROOT / "spice" / "alsib.spice"
SEARCH_DECK  = ROOT / "benches" / "trim_search.sp"
STEADY_DECK  = ROOT / "benches" / "steady.sp"
CODE_TABLE   = ROOT / "benches" / "trim_mismatch_codes.txt"
RESULT_FILE  = "search_result.txt"

SEARCH_CORNER = "tt"
SEARCH_CODE   = 16
TAIL_SETTLE   = "0.1u"
TAIL_WINDOW   = "0.8u"
STOCK_CELLS   = ("sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")

# comparator input pair, whose threshold shift shows the sample's mismatch
FINGERPRINT = {
    "inp_delvto": "@m.xdut.xcomp.xm2.msky130_fd_pr__pfet_01v8[delvto]",
    "inn_delvto": "@m.xdut.xcomp.xm3.msky130_fd_pr__pfet_01v8[delvto]",
}


# ----------------------------------------------------------------------------
# Committed codes
# ----------------------------------------------------------------------------

def read_codes(text):
    """Seed -> code of a code table, failing on a garbled or repeated line."""
    codes = {}
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0] != ["seed", "code"]:
        raise BenchError("the code table does not begin with its column names 'seed code'")
    for fields in rows[1:]:
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise BenchError(f"garbled line in the code table: {' '.join(fields)}")
        seed, code = int(fields[0]), int(fields[1])
        if code > 31:
            raise BenchError(f"code {code} of seed {seed} is not from 0 to 31")
        if seed in codes:
            raise BenchError(f"seed {seed} appears twice in the code table")
        codes[seed] = code
    if not codes:
        raise BenchError("the code table holds no seed")
    return codes


def write_codes(codes, command):
    lines = [
        "# " + "-" * 76,
        "# trim_mismatch_codes.txt    Codes found at tt by each sample's search",
        "# " + "-" * 76,
        "# Generated from the tt searches of the trim_mismatch bench by",
        f"# {command}",
        "# The codes hold only for the wait in the trim procedure that they were found with.",
        "",
        "seed code",
    ]
    lines += [f"{seed:<4} {codes[seed]}" for seed in sorted(codes)]
    return "\n".join(lines) + "\n"


def collect_codes(folder):
    """Seed -> code found, from the search results of a run folder's tt samples."""
    codes = {}
    for path in sorted(Path(folder).glob(f"**/{RESULT_FILE}")):
        found = figures_of(path.read_text(), ["seed", "code_found"])
        seed, code = int(found["seed"]), int(found["code_found"])
        if seed in codes and codes[seed] != code:
            raise BenchError(f"seed {seed} found codes {codes[seed]} and {code}")
        codes[seed] = code
    if not codes:
        raise BenchError(f"no {RESULT_FILE} under {folder}")
    return codes


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sense_top(text):
    """The macro top without its pump, as the subcircuit alsib_sense."""
    lines = text.splitlines()
    pump = [line for line in lines if line.split()[:1] and line.split()[0].lower() == "xpump"]
    opening = [line for line in lines if re.match(r"^\.subckt\s+alsib\s", line, re.I)]
    closing = [line for line in lines if re.match(r"^\.ends\s+alsib\s*$", line, re.I)]
    if len(pump) != 1 or len(opening) != 1 or len(closing) != 1:
        raise BenchError("the macro top does not hold one .subckt alsib with one xpump")
    kept = []
    for line in lines:
        if line in pump:
            continue
        if line in opening:
            line = re.sub(r"^\.subckt\s+alsib\s", ".subckt alsib_sense ", line, flags=re.I)
        if line in closing:
            line = ".ends alsib_sense"
        kept.append(line)
    return "\n".join(kept) + "\n"


def replaced(text, changes):
    for old, new in changes:
        if text.count(old) != 1:
            raise BenchError(f"the deck does not hold '{old}' exactly once")
        text = text.replace(old, new)
    return text


def with_fingerprint(text):
    lines = "".join(f"let {name} = {vector}\necho \"{name} = $&{name}\"\n" for name, vector in FINGERPRINT.items())
    return replaced(text, [("\nquit\n.endc", "\n" + lines + "quit\n.endc")])


IDLE_DECK = """\
* supplies
vsup  vdd_src 0 {{vdd}}
rsup  vdd_src vdd 0.5
vrefs vref_src 0 {{vref}}
rref  vref_src vref 100

* clock low, EN low, code {code}, no load and no force
vclk  clk_src 0 0
xclk  clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xdut  vdd 0 vref clk en trim4 trim3 trim2 trim1 trim0 vbb cmp alsib
ren   en 0 1k
{pins}
cload vbb 0 100p
xcmp  cmp 0 0 vdd vdd cmp_n sky130_fd_sc_hd__inv_1

.control
op
let vbb_idle_v = v(vbb)
echo "vbb_idle_v = $&vbb_idle_v"
quit
.endc

.end
"""


def idle_deck(header, netlist, cells):
    pins = "\n".join(f"rt{bit} trim{bit} {'vdd' if (SEARCH_CODE >> bit) & 1 else '0'} 1k" for bit in range(5))
    body = f".include {MACRO_TOP}\n" + IDLE_DECK.format(code=SEARCH_CODE, pins=pins)
    return framed("ALSIB trim mismatch: VBB with EN low", body, header, netlist, cells)


def search_deck(idle_v, header, netlist, cells):
    lines = SEARCH_DECK.read_text().splitlines()
    body = replaced("\n".join(lines[1:]) + "\n", [(".param v_idle  = 0\n", f".param v_idle  = {idle_v:.6f}\n")])
    body = sense_top(MACRO_TOP.read_text()) + with_fingerprint(body)
    return framed(lines[0], body, header, netlist, cells)


def tail_deck(code, header, netlist, cells):
    lines = STEADY_DECK.read_text().splitlines()
    body = replaced("\n".join(lines[1:]) + "\n", [
        (".include $ROOT/spice/alsib_trim_code.spice\n", f".param trim_code = {code}\n"),
        (".param t_settle  = 0.2u\n", f".param t_settle  = {TAIL_SETTLE}\n"),
        (".param t_window  = 2u\n", f".param t_window  = {TAIL_WINDOW}\n"),
    ])
    return framed(f"{lines[0]}: regulated tail at code {code}", with_fingerprint(body), header, netlist, cells)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def timed(folder, name, text, spent):
    """Runs one deck and records the CPU seconds of its ngspice process in spent[name]."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = ngspice(folder, name, text)
    spent[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return result


def same_mismatch(search, tail):
    """Fails unless both decks drew the same mismatch for the comparator's input pair."""
    for name in FINGERPRINT:
        if not math.isclose(search[name], tail[name], rel_tol=1e-9, abs_tol=1e-12):
            raise BenchError(f"the search and the tail drew different mismatch ({name} {search[name]:.6g} "
                             f"against {tail[name]:.6g})")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = int(os.environ["SIGNOFF_SEED"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = Path(os.environ.get("TRIM_CODES", CODE_TABLE))

    cells = stock_cells(netlist.read_text())
    # The tt run still searches without a table, so the table can be made from it.
    try:
        committed = read_codes(table.read_text())
    except OSError as error:
        if corner != SEARCH_CORNER:
            raise BenchError(f"cannot read the code table {table}: {error.strerror}") from None
        print(f"note: cannot read the code table {table}: {error.strerror}")
        committed = {}
    printed = {"seed": seed}
    spent = {}

    # search at tt only, as in production
    search = None
    if corner == SEARCH_CORNER:
        _, output = timed(folder, "idle", idle_deck(header, netlist, cells), spent)
        idle_v = figures_of(output, ["vbb_idle_v"])["vbb_idle_v"]
        _, output = timed(folder, "search", search_deck(idle_v, header, netlist, cells), spent)
        search = figures_of(output, ["code", "range_read", "vbb_start_v", "vbb_search_v"] + list(FINGERPRINT))
        code = int(round(search["code"]))
        (folder / RESULT_FILE).write_text(f"seed = {seed}\ncode_found = {code}\n")
        printed.update({
            "vbb_idle_v": idle_v,
            "vbb_search_v": search["vbb_search_v"],
            "out_of_range": int(search["range_read"] > vdd / 2),
            "code_found": code,
        })
        if seed in committed:
            printed["code_change"] = abs(code - committed[seed])
        else:
            print(f"note: seed {seed} has no committed code in {table}, so code_change is not printed")
    elif seed in committed:
        code = committed[seed]
    else:
        raise BenchError(f"seed {seed} has no committed code in {table}")
    printed["code"] = code

    # regulated tail from the settled operating point
    text = tail_deck(code, header, netlist, cells)
    work, output = timed(folder, "tail", text, spent)
    tail = figures_of(output, list(FINGERPRINT))
    if search:
        same_mismatch(search, tail)
    start = deck_parameters(text, ("t_settle", "t_window"))
    time, columns = read_table(work / "steady.dat", ["v(vbb)", "v(xdut.gclk)", "v(en)"])
    level = steady(time, columns["v(vbb)"], columns["v(xdut.gclk)"], columns["v(en)"], vdd,
                   settle=start["t_settle"], length=start["t_window"])
    printed.update({
        "level_v": level["level_v"],
        "first_level_v": level["first_level_v"],
        "second_level_v": level["second_level_v"],
        "ripple_mv": level["ripple_mv"],
        "bursts": level["bursts"],
        "inp_delvto_mv": 1e3 * tail["inp_delvto"],
        "inn_delvto_mv": 1e3 * tail["inn_delvto"],
    })

    printed.update({f"cpu_{name}_s": seconds for name, seconds in spent.items()})
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


def table_main(arguments):
    codes = collect_codes(arguments.run)
    missing = sorted(set(range(1, arguments.samples + 1)) - set(codes))
    if missing:
        raise BenchError(f"no code found for seed {', '.join(map(str, missing))} in {arguments.run}")
    command = "make trim-mismatch-codes"
    if Path(arguments.output).resolve() != CODE_TABLE:
        command = (f"python3 benches/trim_mismatch.py --table {arguments.run} --samples {arguments.samples}"
                   f" --output {arguments.output}")
    Path(arguments.output).write_text(write_codes(codes, command))
    print(f"{len(codes)} codes into {arguments.output}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="trim mismatch bench, or its code table from a tt run")
    parser.add_argument("--table", dest="run", help="run folder whose tt searches give the code table")
    parser.add_argument("--samples", type=int, default=8, help="seeds 1 to this many must have a code")
    parser.add_argument("--output", default=str(CODE_TABLE))
    arguments = parser.parse_args()
    try:
        sys.exit(table_main(arguments) if arguments.run else main())
    except (BenchError, WaveformError, KeyError, ValueError, OSError) as error:
        print(f"trim_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
