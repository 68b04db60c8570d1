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
