from pathlib import Path

import pytest

from nampath import fingers

CASES = Path(__file__).parent / "cases"


def merged():
    return fingers.merge((CASES / "fingers.spice").read_text().splitlines())


def test_parallel_fingers_join():
    nmos = [line for line in merged() if "sg13_lv_nmos" in line]
    assert nmos == ["X0 a g b vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u pre_layout=0"]


def test_other_length_stays_apart():
    pmos = [line for line in merged() if "sg13_lv_pmos" in line]
    assert len(pmos) == 2
    assert all("ng=1" in line for line in pmos)


def test_capacitors_between_the_same_nets_add():
    caps = [line for line in merged() if line.startswith("C")]
    assert caps == ["C0 a vss 4e-15", "C2 a b 1e-15"]


def test_other_lines_pass():
    lines = merged()
    assert "X4 a b vss rppd l=3.2u w=2u" in lines
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("line", ["X0 a g b vss sg13_lv_nmos ad=0.76p w=4u l=0.13u",
                                  "X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4q l=0.13u",
                                  "X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u m=2",
                                  "C0 a vss",
                                  "X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps8.68u w=4u l=0.13u"])
def test_garbled_lines_raise(line):
    with pytest.raises(fingers.FingerError):
        fingers.merge([line])


def test_file_without_subcircuit_raises(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(fingers.FingerError):
        fingers.main(str(source), str(tmp_path / "out.spice"))


# cap_rfcmim plates

PLATE = ["* one 10 um cap_rfcmim",
         ".subckt dc top bottom vss",
         "X0 top bottom vss cap_rfcmim l=10u w=10u wfeed=5u",
         "C0 bottom vss 3e-15",
         "C1 top vss 1e-15",
         ".ends dc"]


def test_plate_substrate_counted_once():
    # Metal5 of 11.2 um a side: 125.44 um2 at 7.136 aF and 44.8 um at 27.527 aF, 2.128 fF
    lines = fingers.plates(PLATE)
    assert lines[3].split()[:3] == ["C0", "bottom", "vss"]
    assert float(lines[3].split()[3]) == pytest.approx(3e-15 - 2.128e-15, rel=1e-3)
    assert lines[4] == "C1 top vss 1e-15"


def test_plate_capacitor_in_either_order():
    lines = fingers.plates([line.replace("C0 bottom vss", "C0 vss bottom") for line in PLATE])
    assert float(lines[3].split()[3]) == pytest.approx(0.872e-15, rel=1e-2)


def test_plate_without_its_capacitor_fails():
    with pytest.raises(fingers.FingerError, match="no extracted capacitor"):
        fingers.plates([line for line in PLATE if not line.startswith("C0")])


def test_plate_capacitor_too_small_fails():
    with pytest.raises(fingers.FingerError, match="less than"):
        fingers.plates([line.replace("3e-15", "1e-15") if line.startswith("C0") else line for line in PLATE])


# shorted dummies and thin couplings

def test_shorted_dummies_dropped():
    lines = ["X0 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1",
             "X1 vss vdd vss vss sg13_lv_nmos w=1u l=1u ng=1",
             "X2 vss vss cap_cmim w=10u l=10u",
             "X3 a vss cap_cmim w=10u l=10u",
             "X4 a a vss rhigh w=0.5u l=10u"]
    assert fingers.shorted(lines) == lines[1:2] + lines[3:]


THIN = [".subckt cell a b c rf vss",
        "C0 a b 5e-17",
        "C1 b a 3e-17",
        "C2 a c 2e-16",
        "C3 a rf 1e-17",
        "C4 c vss 1e-15",
        ".ends cell"]


def test_small_couplings_go_to_ground_at_both_ends():
    lines = fingers.thin(THIN)
    assert "C0 a b 5e-17" not in lines and "C1 b a 3e-17" not in lines
    assert {"C2 a c 2e-16", "C3 a rf 1e-17", "C4 c vss 1e-15"} <= set(lines)
    grounded = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cthin")}
    assert grounded == pytest.approx({"a": 8e-17, "b": 8e-17})
    assert lines[-1] == ".ends cell"


def test_each_net_keeps_its_capacitance():
    def total(lines, net):
        return sum(float(line.split()[3]) for line in lines if line.startswith("C") and net in line.split()[1:3])
    for net in ("a", "b", "c", "rf"):
        assert total(fingers.thin(THIN), net) == pytest.approx(total(THIN, net))
