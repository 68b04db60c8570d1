"""Wire resistance that C-only extraction leaves out: the layout scripts' figures, their budgets, and the
resistors that the benches place in series where the layout draws the wires."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "build" / "layout"
PATHS = 4
# figures files that make layout writes
STRAPS = "rfcore_straps.txt"
DC_BLOCK = "dc_block_wires.txt"
RESONATOR = "resonator_wires.txt"
TOP = "twinband_wires.txt"
# the resonator's x pin that each path's bb line reaches: I takes bb0 and bb2, Q bb1 and bb3
X_PINS = ("xp", "xp", "xn", "xn")
# budgets at the kit's high metal corner
LIMITS = {"strap_ohm": 0.5, "bb_ohm": 0.3, "rf_ohm": 0.3, "rf_pf": 0.05}


class WireError(ValueError):
    pass


def read(text):
    """{name: value} from 'name = value' lines; comments skipped, anything else raises."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not found:
            raise WireError(f"unreadable line: {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise WireError(f"unreadable value: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise WireError(f"{found.group(1)} = {found.group(2)} is no resistance or capacitance")
        figures[found.group(1)] = value
    return figures


def load(folder=LAYOUT, names=(STRAPS, DC_BLOCK, RESONATOR, TOP)):
    """Every figure of the named files in folder; a missing file raises."""
    figures = {}
    for name in names:
        path = Path(folder) / name
        try:
            text = path.read_text()
        except OSError as error:
            raise WireError(f"no wire figures: {error}") from None
        figures.update(read(text))
    return figures


def figure(figures, name):
    if name not in figures:
        raise WireError(f"the wire figures lack {name}")
    return figures[name]


def bb_line(figures, path, tag=""):
    """A bb line from the core's pin to res_caps inside the resonator."""
    return figure(figures, f"bb_ohm{tag}_path{path}") + figure(figures, f"x_ohm{tag}_{X_PINS[path]}")


@dataclass
class Wires:
    """Series resistance of each switch path (straps and bb line) and of the rf line, ohm."""
    paths: list
    rf: float


def series(figures, corner="typ"):
    """The resistances at the typical metal corner, or at the high one (corner='high')."""
    tag = "" if corner == "typ" else "_high"
    if corner not in ("typ", "high"):
        raise WireError(f"no metal corner {corner}")
    paths = [figure(figures, f"strap_ohm{tag}_path{path}") + bb_line(figures, path, tag) for path in range(PATHS)]
    rf = sum(figure(figures, f"{name}{tag}") for name in ("rf_top_ohm", "rf_ohm", "rf_sw_ohm"))
    return Wires(paths=paths, rf=rf)


def corner_of(process):
    """The slow corners take the high metal resistance, the others the typical."""
    return "high" if process == "ss" else "typ"


def budgets(figures):
    """(name, value, limit) of each budget at the high metal corner, the worst path for the per-path ones."""
    worst_strap = max(figure(figures, f"strap_ohm_high_path{path}") for path in range(PATHS))
    worst_bb = max(bb_line(figures, path, "_high") for path in range(PATHS))
    rf = series(figures, "high").rf
    return [("strap_ohm_high", worst_strap, LIMITS["strap_ohm"]),
            ("bb_ohm_high", worst_bb, LIMITS["bb_ohm"]),
            ("rf_ohm_high", rf, LIMITS["rf_ohm"]),
            ("rf_pf", figure(figures, "rf_pf"), LIMITS["rf_pf"])]


# netlist

def terminals(fields):
    return fields[1:5] if fields[0][:1] in "Xx" and len(fields) > 5 else []


def insert(netlist, cell, wires):
    """The netlist with cell's switch paths, and its rf line where it has one, broken by wire resistors.

    A switch is an nMOS between rf_sw and bb<k>; its bb<k> terminal moves to bb<k>_wire, which a resistor
    joins to bb<k>. In a cell with an rf port, every cap_rfcmim terminal on rf moves to rf_wire, joined
    to rf by the rf line's resistor. Each path needs a switch, and a cell with rf needs its DC block.
    """
    lines = netlist.splitlines()
    begin = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", line)), None)
    if begin is None:
        raise WireError(f"the netlist holds no {cell}")
    end = next((index for index in range(begin, len(lines)) if re.match(r"(?i)\.ends", lines[index])), None)
    if end is None:
        raise WireError(f"{cell} has no .ends")
    ports = lines[begin].split()[2:]
    found = [0] * PATHS
    plates = 0
    for index in range(begin + 1, end):
        fields = lines[index].split()
        if not fields:
            continue
        nets = terminals(fields)
        if "sg13_lv_nmos" in fields and "rf_sw" in (nets[0], nets[2]):
            for path in range(PATHS):
                bb = f"bb{path}"
                if bb in (nets[0], nets[2]):
                    fields = [f"{bb}_wire" if field == bb else field for field in fields[:5]] + fields[5:]
                    found[path] += 1
        if "rf" in ports and "cap_rfcmim" in fields and "rf" in fields[1:4]:
            fields = [fields[0]] + ["rf_wire" if field == "rf" else field for field in fields[1:4]] + fields[4:]
            plates += 1
        lines[index] = " ".join(fields)
    missing = [path for path in range(PATHS) if not found[path]]
    if missing:
        raise WireError(f"{cell} has no switch between rf_sw and bb{missing[0]}")
    added = [f"Rwire_bb{path} bb{path}_wire bb{path} {resistance:.6g}" for path, resistance in enumerate(wires.paths)]
    if "rf" in ports:
        if not plates:
            raise WireError(f"{cell} has no cap_rfcmim on rf")
        added.append(f"Rwire_rf rf rf_wire {wires.rf:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main(folder=LAYOUT):
    ok = True
    for name, value, limit in budgets(load(folder)):
        unit = "pF" if name.endswith("pf") else "ohm"
        print(f"{name} = {value:.3f} {unit} (at most {limit})")
        ok &= value <= limit
    return ok


if __name__ == "__main__":
    try:
        sys.exit(0 if main(*sys.argv[1:2]) else 1)
    except (WireError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
