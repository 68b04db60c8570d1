import re
from pathlib import Path

import pytest

from nampath import lef

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "twinband.lef").read_text()
ROOT = Path(__file__).resolve().parent.parent


def test_port_table_pins_and_size():
    assert lef.check(GOOD, lef.ports()) == (700.0, 600.0)
    size, pins = lef.read(GOOD)
    assert pins["vss"][1] == "GROUND"
    assert pins["lo_ip"][0] == "INPUT"


def without_pin(text, pin):
    return re.sub(rf"(?ms)^  PIN {pin}$.*?^  END {pin}\n", "", text)


@pytest.mark.parametrize("pin", ["rf", "code0", "vdd_a"])
def test_missing_pin_fails(pin):
    with pytest.raises(lef.LefError, match="missing"):
        lef.check(without_pin(GOOD, pin), lef.ports())


def test_extra_pin_fails():
    with pytest.raises(lef.LefError, match="no port"):
        lef.check(GOOD.replace("PIN iref", "PIN iref2").replace("END iref", "END iref2"), lef.ports())


def test_supply_without_its_use_fails():
    with pytest.raises(lef.LefError, match="USE"):
        lef.check(GOOD.replace("USE GROUND", "USE SIGNAL"), lef.ports())


@pytest.mark.parametrize("text", [GOOD.replace("SIZE 700.000 BY 600.000 ;", ""),
                                  GOOD.replace("END twinband", "END other"),
                                  GOOD.replace("  OBS", "  NOTHING"),
                                  GOOD.replace("        RECT 30.000", "        garbled 30.000"),
                                  GOOD[:len(GOOD) // 2],
                                  ""])
def test_garbled_lef_fails(text):
    with pytest.raises(lef.LefError):
        lef.check(text, lef.ports())


def symbol_pins(path):
    pins = re.findall(r"name=(\w+) dir=\w+ sim_pinnumber=(\d+)", Path(path).read_text())
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


def test_symbol_pins_follow_the_subcircuit():
    assert symbol_pins(ROOT / "xschem" / "twinband.sym") == lef.ports()
