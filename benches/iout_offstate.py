# ----------------------------------------------------------------------------
# iout_offstate.py    Off-state charge of the pump switches, any netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "iout_offstate.sp"
CELL = "alsib_pump"
INSTANCE = "xpump"
STOCK_CELLS = ("sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__dlclkp_2")

# switch: kit device, gate, the pair of source and drain nets
SWITCHES = {
    "mn1": ("sky130_fd_pr__nfet_g5v0d10v5", "N6", {"N1", "VBB"}),
    "mn2": ("sky130_fd_pr__nfet_g5v0d10v5", "N5", {"N2", "VBB"}),
    "mp1": ("sky130_fd_pr__pfet_g5v0d10v5", "N3", {"N1", "VSS"}),
    "mp2": ("sky130_fd_pr__pfet_g5v0d10v5", "N4", {"N2", "VSS"}),
}

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def cards(text):
    """Joins continuation lines and drops comments, giving one card a line."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Returns name -> (ports, body cards) of every subcircuit, names in lower case."""
    found = {}
    current = None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(card)
    return found


def net_name(net):
    """The net a piece belongs to: N1__3 is a piece of N1 in an extracted RC netlist."""
    return re.sub(r"__\w+$", "", net).upper()


def devices(library, cell, path, nets, local=""):
    """Yields (path, model, [drain, gate, source, body]) of every MOS below cell, flattened.

    Nets of the top cell keep their names, and nets inside deeper cells get
    their instance path, so they never match a net of the top cell.
    """
    body = library[cell][1]
    for card in body:
        words = re.sub(r"'[^']*'|\{[^}]*\}", "", card).split()
        name = words[0].lower()
        if name[0] not in "xm":
            continue
        terminals = []
        for word in words[1:]:
            if "=" in word:
                break
            terminals.append(word.lower())
        model = terminals[-1]
        pins = terminals[:-1]
        mapped = [nets.get(pin, local + pin) for pin in pins]
        if model in library:
            inner_ports = library[model][0]
            if len(inner_ports) != len(pins):
                raise NetlistError(f"{name} has {len(pins)} pins for the {len(inner_ports)} ports of {model}")
            yield from devices(library, model, f"{path}.{name}", dict(zip(inner_ports, mapped)),
                               f"{local}{name}/")
        elif len(pins) == 4:
            yield f"{path}.{name}", model, mapped


def find_switches(text):
    """Returns switch -> list of current vectors of its devices, failing on a switch not found."""
    library = subcircuits(text)
    if CELL not in library:
        raise NetlistError(f"no subcircuit {CELL}")
    found = {switch: [] for switch in SWITCHES}
    for path, model, pins in devices(library, CELL, INSTANCE, {}):
        drain, gate, source, _ = (net_name(pin) for pin in pins)
        for switch, (kind, switch_gate, channel) in SWITCHES.items():
            if model == kind and gate == switch_gate and {drain, source} == channel:
                found[switch].append(current_vector(path, model))
    missing = [switch.upper() for switch, vectors in found.items() if not vectors]
    if missing:
        raise NetlistError("not found in " + CELL + ": " + ", ".join(missing))
    return found


def current_vector(path, model):
    # The kit's MOS is a subcircuit around one BSIM4 device named m<model>.
    if path.split(".")[-1].startswith("m"):
        return f"@{path}[id]"
    return f"@m.{path}.m{model}[id]"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def stock_cells(netlist_text, cells=STOCK_CELLS):
    """Copies the stimulus' standard cells from the kit, unless the netlist holds them."""
    defined = subcircuits(netlist_text)
    wanted = [cell for cell in cells if cell not in defined]
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    library = library / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = library.read_text()
    copied = []
    for cell in wanted:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise NetlistError(f"{cell} not in {library}")
        copied.append(match.group(0))
    return "\n".join(copied) + "\n"


def deck(template, vectors, header, netlist, cells):
    """The off-state deck with the found devices in place of the schematic's four."""
    lines = template.splitlines()
    title, rest = lines[0], "\n".join(lines[1:]) + "\n"
    for switch, found in vectors.items():
        kind = SWITCHES[switch][0]
        schematic = f"@m.{INSTANCE}.x{switch}.m{kind}[id]"
        if rest.count(schematic) != 2:
            raise NetlistError(f"the template does not read {schematic} once saved and once used")
        rest = rest.replace(f"+ {schematic}", "+ " + " ".join(found), 1)
        rest = rest.replace(schematic, " + ".join(f"abs({vector})" for vector in found), 1)
    rest = rest.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{cells}{rest}"


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    try:
        vectors = find_switches(text)
        run = folder / "offstate.sp"
        run.write_text(deck(TEMPLATE.read_text(), vectors, header, netlist, stock_cells(text)))
    except NetlistError as error:
        print(f"iout_offstate: {error}", file=sys.stderr)
        return 1

    for switch, found in vectors.items():
        print(f"* {switch.upper()}: {' '.join(found)}")
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
    (folder / "offstate.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        print(f"iout_offstate: ngspice failed, see {folder / 'offstate.log'}", file=sys.stderr)
        return 1

    found = figures(result.stdout)
    names = ["offq_mn1_pc", "offq_mn2_pc", "offq_mp1_pc", "offq_mp2_pc", "offstate_pct"]
    missing = [name for name in names if name not in found]
    if missing:
        print(f"iout_offstate: no {', '.join(missing)} in {folder / 'offstate.log'}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
