# ----------------------------------------------------------------------------
# sar.py    Trim search benches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "alsib_trim_sar.sv"
MODEL = ROOT / "rtl" / "alsib_model.sv"
TESTS = ROOT / "tests" / "sar"

# name: sources after the search's own RTL, run arguments, figures it prints
BENCHES = {
    "model": ([MODEL, TESTS / "alsib_trim_sar_model_tb.sv"], [],
              ("failures", "codes_found")),
    "logic": ([TESTS / "trip_comparator.sv", TESTS / "alsib_trim_sar_tb.sv"], ["+summary_only"],
              ("failures", "codes_found", "reset_unknowns")),
    "reset": ([TESTS / "alsib_trim_sar_reset_tb.sv"], [],
              ("failures", "reset_unknowns")),
}

SUMMARY = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def summary(log, names, bench):
    found = {}
    for name, value in SUMMARY.findall(log):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"the {bench} bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"the {bench} bench printed {name} = {value}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the {bench} bench printed no {', '.join(missing)}")
    return found


# Misses add up over the benches. Codes come from the bench around the
# model alone, because the behavioural comparator of the other knows no level.
def combine(results):
    return {
        "failures": sum(result["failures"] for result in results.values()),
        "codes_found": results["model"]["codes_found"],
        "reset_unknowns": results["logic"]["reset_unknowns"] + results["reset"]["reset_unknowns"],
    }


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run(command, log_path, what):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:])
        raise BenchError(f"{what} stopped with status {result.returncode} (log: {log_path})")
    return result.stdout


def simulate(name, work):
    sources, arguments, names = BENCHES[name]
    image = work / f"sar_{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL)] + [str(source) for source in sources],
        work / f"sar_{name}_compile.log", f"compiling the {name} bench")
    log = run(["vvp", "-n", str(image)] + arguments, work / f"sar_{name}.log", f"the {name} bench")
    return summary(log, names, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        results = {name: simulate(name, work) for name in BENCHES}
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in combine(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
