"""ngspice runs for the command benches, and the figures that they print."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nampath import wires

ROOT = Path(__file__).resolve().parent.parent

# ngspice goes on after many of these, so the log is read as well as the exit code.
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname|measure .* failed|is not a valid .* line")


class SimulationError(RuntimeError):
    pass


# the cells that a drawn cell's schematic instantiates
LEAVES = {"rfcore": ("switch_bank", "phase_gen", "lo_driver", "gate_bias"),
          "resonator": ("gm_cell", "res_caps", "cap_bank"),
          "twinband": ("dc_block", "rfcore", "resonator", "bias")}


def subcircuit(netlist, cell):
    """The lines inside one subcircuit of a netlist's text, or None where it has none."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist)
    return found.group(0).splitlines()[1:-1] if found else None


class Conditions:
    """The corner that signoff sets in the environment of a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.included = self.netlist
        self.wires = None

    def require_extracted(self, cell):
        """Fail unless the netlist holds cell as drawn: flat, with wire capacitance."""
        body = subcircuit(self.netlist.read_text() if self.netlist.is_file() else "", cell)
        if body is None:
            raise SimulationError(f"{self.netlist} holds no {cell}")
        wires = [line for line in body if line[:1] in "Cc"]
        instances = [line for line in body if line[:1] in "Xx" and line.split()[-1] in LEAVES.get(cell, ())]
        if not wires or instances:
            raise SimulationError(f"{cell} in {self.netlist} is the schematic, not the extracted layout")

    def use_wires(self, folder=None):
        """Place the layout's wire resistances in the drawn switch paths and rf line from here on.

        The slow corners take the high metal resistance. A netlist copy with the resistors goes into the
        run folder, and the decks include it in place of the netlist.
        """
        figures = wires.load() if folder is None else wires.load(folder)
        self.wires = wires.series(figures, wires.corner_of(self.process))
        text = self.netlist.read_text()
        for cell in ("rfcore", "twinband"):
            if subcircuit(text, cell) is not None:
                text = wires.insert(text, cell, self.wires)
        self.included = self.folder / "wired.spice"
        self.included.write_text(text)
        return self.wires

    def preamble(self, *levels):
        """Models, corner and cells, then the hand-written levels named, from spice/, but for those that the
        netlist already holds as drawn."""
        netlist = self.included.read_text() if self.included.is_file() else ""
        lines = [f'.include "{self.header}"', f'.include "{self.included}"']
        lines += [f'.include "{ROOT / "spice" / (level + ".spice")}"' for level in levels
                  if subcircuit(netlist, level) is None]
        return "\n".join(lines)


def run(deck, name, folder):
    """Run one deck in folder and return its log. Any error, or a non-zero exit, raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"ngspice did not start: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    if found := ERRORS.search(text):
        raise SimulationError(f"ngspice: '{found.group(0).strip()}' in {log}")
    return text


def read_columns(path, columns):
    """A wrdata file as an array of the given number of columns; an empty or ragged file raises."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {columns} finite columns, found shape {data.shape}")
    return data


def measured(log, name):
    """The value that '.meas' or 'print' gave for name in a log; absence or failure raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+|nan|inf)", log)
    if not found:
        raise SimulationError(f"the log has no value for {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {found[-1]}")
    return value


def report(name, value, digits=4):
    """One figure in the form signoff reads."""
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


def bench(name, main, *errors):
    """Run a command bench's main; a failed simulation or measurement exits 1 with its reason."""
    try:
        main()
    except (SimulationError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
