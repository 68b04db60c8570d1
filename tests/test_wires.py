import pytest

from nampath import wires

STRAPS = """# metal between the rf_sw and bb pins
strap_ohm_path0 = 0.29
strap_ohm_path1 = 0.28
strap_ohm_path2 = 0.29
strap_ohm_path3 = 0.30
strap_ohm_high_path0 = 0.48
strap_ohm_high_path1 = 0.47
strap_ohm_high_path2 = 0.47
strap_ohm_high_path3 = 0.484
"""
RESONATOR = "x_ohm_xp = 0.01\nx_ohm_high_xp = 0.015\nx_ohm_xn = 0.02\nx_ohm_high_xn = 0.025\n"
DC_BLOCK = "rf_ohm = 0.02\nrf_ohm_high = 0.025\nrf_sw_ohm = 0.015\nrf_sw_ohm_high = 0.02\n"
TOP = """bb_ohm_path0 = 0.10
bb_ohm_path1 = 0.11
bb_ohm_path2 = 0.12
bb_ohm_path3 = 0.13
bb_ohm_high_path0 = 0.20
bb_ohm_high_path1 = 0.21
bb_ohm_high_path2 = 0.22
bb_ohm_high_path3 = 0.23
rf_top_ohm = 0.05
rf_top_ohm_high = 0.06
rf_pf = 0.04
"""

NETLIST = """* two cells
.subckt rfcore rf_sw bb0 bb1 bb2 bb3 vss
X0 bb0 g0 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X1 rf_sw g1 bb1 vss sg13_lv_nmos w=224u l=0.13u ng=56
X2 bb2 g2 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X3 bb3 g3 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X4 bb0 bb1 vss vss sg13_lv_nmos w=1u l=1u ng=1
C0 bb0 vss 1e-15
.ends rfcore
.subckt twinband rf vss
X0 bb0 g0 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X1 bb1 g1 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X2 bb2 g2 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X3 bb3 g3 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56
X5 rf_sw rf vss cap_rfcmim l=70.7u w=70.7u wfeed=5u
C1 rf vss 2e-14
.ends twinband
"""


def layout(tmp_path, straps=STRAPS, dc_block=DC_BLOCK, top=TOP, resonator=RESONATOR):
    for name, text in ((wires.STRAPS, straps), (wires.DC_BLOCK, dc_block), (wires.TOP, top),
                       (wires.RESONATOR, resonator)):
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def test_series_sums_each_path_and_the_rf_line(tmp_path):
    figures = wires.load(layout(tmp_path))
    typical = wires.series(figures)
    # straps, bb line, and the resonator's own line to res_caps: xp for paths 0 and 1, xn for 2 and 3
    assert typical.paths == pytest.approx([0.40, 0.40, 0.43, 0.45])
    assert typical.rf == pytest.approx(0.085)
    high = wires.series(figures, "high")
    assert high.paths == pytest.approx([0.695, 0.695, 0.715, 0.739])
    assert high.rf == pytest.approx(0.105)


def test_slow_corners_take_the_high_metal():
    assert wires.corner_of("ss") == "high"
    assert wires.corner_of("tt") == "typ"
    assert wires.corner_of("ff") == "typ"


def test_budgets_take_the_worst_path_in_either_order(tmp_path):
    for first, last in ((0.2, 0.29), (0.29, 0.2)):
        top = TOP.replace("bb_ohm_high_path0 = 0.20", f"bb_ohm_high_path0 = {first}")
        top = top.replace("bb_ohm_high_path3 = 0.23", f"bb_ohm_high_path3 = {last}")
        alike = "x_ohm_xp = 0.01\nx_ohm_high_xp = 0.02\nx_ohm_xn = 0.01\nx_ohm_high_xn = 0.02\n"
        budgets = {name: value for name, value, _ in
                   wires.budgets(wires.load(layout(tmp_path, top=top, resonator=alike)))}
        assert budgets["bb_ohm_high"] == pytest.approx(0.31)
        assert budgets["strap_ohm_high"] == pytest.approx(0.484)
        assert budgets["rf_ohm_high"] == pytest.approx(0.105)
        assert budgets["rf_pf"] == pytest.approx(0.04)


def test_over_a_budget_fails(tmp_path):
    assert wires.main(layout(tmp_path))
    assert not wires.main(layout(tmp_path, top=TOP.replace("rf_pf = 0.04", "rf_pf = 0.08")))
    assert not wires.main(layout(tmp_path, straps=STRAPS.replace("0.484", "0.52")))


@pytest.mark.parametrize("missing", ["top", "resonator", "straps", "dc_block"])
def test_missing_figures_file_fails(tmp_path, missing):
    with pytest.raises(wires.WireError, match="no wire figures"):
        wires.load(layout(tmp_path, **{missing: None}))


@pytest.mark.parametrize("text", [TOP.replace("bb_ohm_path3 = 0.13\n", ""),
                                  TOP + "bb ohm\n",
                                  TOP.replace("0.11", "nan"),
                                  TOP.replace("0.11", "-0.11"),
                                  TOP.replace("0.11", "1e"),
                                  ""])
def test_missing_or_garbled_figures_raise(tmp_path, text):
    with pytest.raises(wires.WireError):
        wires.series(wires.load(layout(tmp_path, top=text)))


def test_switch_paths_broken_by_their_wires():
    text = wires.insert(NETLIST, "rfcore", wires.Wires(paths=[0.1, 0.2, 0.3, 0.4], rf=0.05))
    core = text.split(".ends rfcore")[0]
    assert "X0 bb0_wire g0 rf_sw vss sg13_lv_nmos" in core
    assert "X1 rf_sw g1 bb1_wire vss sg13_lv_nmos" in core
    assert "X4 bb0 bb1 vss vss" in core
    assert "C0 bb0 vss 1e-15" in core
    assert "Rwire_bb3 bb3_wire bb3 0.4" in core
    assert "Rwire_rf" not in core
    # the other cell is left as it was
    assert text.split(".ends rfcore")[1] == NETLIST.split(".ends rfcore")[1]


def test_rf_line_broken_at_the_pin():
    text = wires.insert(NETLIST, "twinband", wires.Wires(paths=[0.1] * 4, rf=0.05))
    top = text.split(".subckt twinband")[1]
    assert "X5 rf_sw rf_wire vss cap_rfcmim" in top
    assert "C1 rf vss 2e-14" in top
    assert "Rwire_rf rf rf_wire 0.05" in top


def test_missing_switch_or_dc_block_fails():
    with pytest.raises(wires.WireError, match="bb2"):
        wires.insert(NETLIST.replace("X2 bb2 g2 rf_sw", "X2 bb2 g2 other"), "rfcore", wires.Wires([0.1] * 4, 0.0))
    with pytest.raises(wires.WireError, match="cap_rfcmim"):
        wires.insert(NETLIST.replace("cap_rfcmim", "cap_cmim"), "twinband", wires.Wires([0.1] * 4, 0.1))
    with pytest.raises(wires.WireError, match="no nocell"):
        wires.insert(NETLIST, "nocell", wires.Wires([0.1] * 4, 0.1))
