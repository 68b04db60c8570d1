"""The top's abstract (LEF from Magic): its size and pins, held against the ports of spice/twinband.spice."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "twinband"
SUPPLIES = {"vdd_lo": "POWER", "vdd_a": "POWER", "vss": "GROUND"}


class LefError(ValueError):
    pass


def ports(path=ROOT / "spice" / "twinband.spice", cell=TOP):
    """The ports of the hand-written top, in order."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text())
    if not found:
        raise LefError(f"{path} has no .subckt {cell}")
    return found.group(1).split()


def read(text, macro=TOP):
    """(width, height) and {pin: (direction, use, rectangle count)} of one MACRO; anything unreadable raises."""
    body = re.search(rf"(?ms)^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$", text)
    if not body:
        raise LefError(f"no MACRO {macro} ... END {macro}")
    body = body.group(1)
    size = re.search(r"(?m)^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body)
    if not size:
        raise LefError(f"MACRO {macro} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if not (width > 0 and height > 0):
        raise LefError(f"MACRO {macro} is {width} by {height}")
    pins = {}
    for found in re.finditer(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body):
        name, text_of_pin = found.group(1), found.group(2)
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", text_of_pin)
        use = re.search(r"USE\s+(\w+)\s*;", text_of_pin)
        shapes = len(re.findall(r"(?m)^\s*(RECT|POLYGON)\s", text_of_pin))
        if not direction or not shapes:
            raise LefError(f"pin {name} has no DIRECTION or no shape")
        pins[name] = (direction.group(1), use.group(1) if use else "SIGNAL", shapes)
    if "OBS" not in body:
        raise LefError(f"MACRO {macro} has no obstructions")
    return (width, height), pins


def check(text, expected):
    """Every port a pin of the right use, and no other pin; returns the size."""
    size, pins = read(text)
    missing = [port for port in expected if port not in pins]
    extra = [pin for pin in pins if pin not in expected]
    if missing or extra:
        raise LefError(f"pins missing: {missing}; pins that are no port: {extra}")
    wrong = [pin for pin, use in SUPPLIES.items() if pins[pin][1] != use]
    if wrong:
        raise LefError(f"supply pins without their USE: {wrong}")
    return size


def main(path):
    width, height = check(Path(path).read_text(), ports())
    print(f"{TOP}: {width:.2f} x {height:.2f} um, {len(ports())} pins as the port table")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (LefError, OSError, IndexError) as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
