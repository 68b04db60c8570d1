import math
from pathlib import Path

import numpy as np
import pytest

from nampath import spice

CASES = Path(__file__).parent / "cases"
ENVIRONMENT = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
               "SIGNOFF_TEMP": "85", "SIGNOFF_SEED": "1", "SIGNOFF_DIR": "/tmp/run",
               "SIGNOFF_HEADER": "/tmp/run/header.spice", "SIGNOFF_NETLIST": "/tmp/run/cells.spice"}


# ngspice for real

def test_rc_deck_runs(tmp_path):
    log = spice.run((CASES / "rc.sp").read_text(), "rc", tmp_path)
    assert spice.measured(log, "vout") == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert (tmp_path / "rc.log").is_file()


def test_broken_deck_raises(tmp_path):
    # ngspice drops the resistor with a warning and runs on
    with pytest.raises(spice.SimulationError, match="not a valid"):
        spice.run((CASES / "rc_broken.sp").read_text(), "rc_broken", tmp_path)


def test_failed_measure_raises(tmp_path):
    deck = (CASES / "rc.sp").read_text().replace("at=1n", "at=20n")
    with pytest.raises(spice.SimulationError, match="(?i)error"):
        spice.run(deck, "rc_late", tmp_path)


# wrdata files

def test_read_columns():
    data = spice.read_columns(CASES / "good.dat", 3)
    assert data.shape == (2, 3)
    assert data[1] == pytest.approx([1e-12, 1.1, 2.1])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, columns", [("good.dat", 4), ("ragged.dat", 3), ("nan.dat", 3),
                                           ("empty.dat", 3), ("absent.dat", 3)])
def test_garbled_data_raises(name, columns):
    with pytest.raises(spice.SimulationError):
        spice.read_columns(CASES / name, columns)


# logs

def test_measured_takes_the_last_value():
    log = "vout                =  6.321206e-01 at=  1.000000e-09\nvout = 6.5e-01\ni(vdd) = -1.2e-3\n"
    assert spice.measured(log, "vout") == 0.65
    assert spice.measured(log, "i(vdd)") == -1.2e-3


@pytest.mark.parametrize("log", ["", "vout_2 = 1\n", "vout = nan\n", "vout = inf\n", "vout = 1.2.3\n",
                                 "vout = failed\n"])
def test_missing_or_garbled_value_raises(log):
    with pytest.raises(spice.SimulationError):
        spice.measured(log, "vout")


def test_report(capsys):
    spice.report("loss_1940_db", 2.345678)
    assert capsys.readouterr().out == "loss_1940_db = 2.346\n"
    with pytest.raises(spice.SimulationError):
        spice.report("loss_1940_db", math.nan)


# conditions

def test_conditions():
    conditions = spice.Conditions(ENVIRONMENT)
    assert (conditions.process, conditions.vdd, conditions.temp) == ("ss", 1.08, 85.0)
    lines = conditions.preamble("resonator").splitlines()
    assert lines[:2] == ['.include "/tmp/run/header.spice"', '.include "/tmp/run/cells.spice"']
    assert lines[2].endswith('spice/resonator.spice"')


@pytest.mark.parametrize("key", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                 "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_unset_variable_raises(key):
    environment = dict(ENVIRONMENT)
    del environment[key]
    with pytest.raises(spice.SimulationError, match=key):
        spice.Conditions(environment)
    environment[key] = ""
    with pytest.raises(spice.SimulationError, match=key):
        spice.Conditions(environment)


def test_bench_exits_1_on_a_failed_simulation(capsys):
    def main():
        raise spice.SimulationError("no data file")
    with pytest.raises(SystemExit) as stop:
        spice.bench("trial", main)
    assert stop.value.code == 1
    assert "trial bench failed: no data file" in capsys.readouterr().err


def test_bench_passes_other_errors_on():
    def main():
        raise KeyError("slip")
    with pytest.raises(KeyError):
        spice.bench("trial", main, ValueError)


# the drawn core

def conditions_with(netlist):
    return spice.Conditions(dict(ENVIRONMENT, SIGNOFF_NETLIST=str(netlist)))


def test_extracted_core_passes():
    conditions_with(CASES / "core_extracted.spice").require_extracted("rfcore")


@pytest.mark.parametrize("netlist", ["core_schematic.spice", "good.dat", "missing.spice"])
def test_schematic_or_missing_core_raises(netlist):
    with pytest.raises(spice.SimulationError):
        conditions_with(CASES / netlist).require_extracted("rfcore")


def test_core_without_wires_raises(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text((CASES / "core_extracted.spice").read_text().replace("Cw0 rf_sw vss 3.4e-14\n", ""))
    with pytest.raises(spice.SimulationError):
        conditions_with(netlist).require_extracted("rfcore")
