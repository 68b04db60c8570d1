import csv
import math
from dataclasses import replace

import numpy as np
import pytest

from nampath import datasheet, model, records

F_LO = 1960e6
PERIOD = 1 / F_LO


def switches(width=0.25, ramp=20e-12):
    on = tuple(k * PERIOD / 4 for k in range(4))
    off = tuple(start + width * PERIOD for start in on)
    return model.Switches(f_lo=F_LO, on=on, off=off, g_on=(0.2, 0.21, 0.19, 0.2), ramp=ramp)


def circuit():
    node = model.Resonator(c_xg=1e-12, c_xf=2e-13, g_q=1e-5, c_yf=1e-12, g_out=1e-6, g_cm=1e-4, gm=7e-3, i_lim=4e-4)
    return model.Circuit(r_source=50.0, r_load=50.0, c_load=1e-12, c_plate=0.5e-12, g_plate=0.0, c_dc=30e-12,
                         c_rf=0.8e-12, switches=switches(), i_path=node, q_path=node)


# known answers

def test_compression_interpolates_between_the_points_either_side():
    blocker = [-30.0, -20.0, -10.0, 0.0]
    # 0.5 dB down at -10, 1.5 dB down at 0: 1 dB is half way
    assert records.compression_point(blocker, [-2.0, -2.1, -2.5, -3.5]) == pytest.approx(-5.0)
    # 0.2 and 1.0 dB: 1 dB falls on the point itself
    assert records.compression_point(blocker, [-2.0, -2.0, -2.2, -3.0]) == pytest.approx(0.0)
    # a quarter of the way from -20 to -10
    assert records.compression_point(blocker, [-2.0, -2.0, -6.0, -9.0]) == pytest.approx(-17.5)


def test_compression_in_the_first_interval_and_at_another_drop():
    assert records.compression_point([-30.0, -28.0], [1.0, -1.0]) == pytest.approx(-29.0)
    assert records.compression_point([-30.0, -20.0, -10.0], [0.0, -1.0, -5.0], drop_db=3.0) == pytest.approx(-15.0)


def test_compression_is_taken_from_the_first_gain_not_the_largest():
    # 0.5 dB of expansion first; from the largest gain it would read 4.0
    assert records.compression_point([-10.0, 0.0, 10.0], [-2.0, -1.5, -4.0]) == pytest.approx(6.0)


def test_compression_takes_the_first_crossing():
    # falls past 1 dB at -20, recovers, falls again: the first crossing counts
    assert records.compression_point([-30.0, -20.0, -10.0, 0.0], [0.0, -2.0, -0.5, -3.0]) == pytest.approx(-25.0)


def test_a_curve_that_never_falls_gives_none():
    assert records.compression_point([-30.0, -20.0, -10.0], [-2.0, -2.5, -2.99]) is None
    assert records.compression_point([-30.0, -20.0, -10.0], [-2.0, -1.0, 0.0]) is None


def test_groups_keep_images_apart_and_runs_within_the_slots():
    sweep = list(np.arange(1700e6, 2100e6 + 1, 10e6))
    runs = records.groups(sweep, F_LO)
    assert sorted(f for run in runs for f in run) == sorted(sweep)
    for run in runs:
        assert 0 < len(run) <= model.SLOTS
        assert not any(math.isclose(f + g, 2 * F_LO) for f in run for g in run if f != g)
        # one side of the LO per run, the LO alone in its own
        assert len({np.sign(f - F_LO) for f in run}) == 1
    assert [F_LO] in runs


def test_groups_split_both_sides_in_either_order():
    below = [F_LO - k * 1e6 for k in range(1, 6)]
    above = [2 * F_LO - f for f in below]
    for tones in (below + above, above[::-1] + below[::-1], [f for pair in zip(below, above) for f in pair]):
        runs = records.groups(tones, F_LO, size=2)
        assert [len(run) for run in runs] == [2, 2, 1, 2, 2, 1]
        for run in runs:
            assert all(f < F_LO for f in run) or all(f > F_LO for f in run)


def test_retuned_keeps_the_share_of_the_period_and_the_ramp():
    original = circuit()
    for f_lo in (1930e6, 1990e6, F_LO / 2):
        moved = records.retuned(original, f_lo)
        assert moved.switches.f_lo == f_lo
        assert [t * f_lo for t in moved.switches.on] == pytest.approx([0.0, 0.25, 0.5, 0.75])
        assert [t * f_lo for t in moved.switches.off] == pytest.approx([0.25, 0.5, 0.75, 1.0])
        assert moved.switches.ramp == original.switches.ramp
        assert moved.switches.g_on == original.switches.g_on
        assert replace(moved, switches=original.switches) == original


def test_retuned_keeps_unequal_windows_in_place():
    original = replace(circuit(), switches=replace(switches(), on=(0.0, 0.26 * PERIOD, 0.49 * PERIOD, 0.75 * PERIOD),
                                                     off=(0.24 * PERIOD, 0.5 * PERIOD, 0.75 * PERIOD, 1.01 * PERIOD)))
    moved = records.retuned(original, 2 * F_LO)
    assert moved.switches.on == pytest.approx([0.0, 0.13 * PERIOD, 0.245 * PERIOD, 0.375 * PERIOD])
    assert moved.switches.off == pytest.approx([0.12 * PERIOD, 0.25 * PERIOD, 0.375 * PERIOD, 0.505 * PERIOD])
    assert records.retuned(moved, F_LO) == original


def test_write_reads_back_as_a_record(tmp_path):
    path = tmp_path / "compression.csv"
    records.write(path, ["blocker_dbm", "gain_db"], [["-30.0", "-2.100"], ["-28.0", "-2.350"]], "ss_hot")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and lines[0].endswith("ss_hot")
    assert list(csv.reader(lines[1:])) == [["blocker_dbm", "gain_db"], ["-30.0", "-2.100"], ["-28.0", "-2.350"]]
    table = datasheet.record(path)
    assert table["blocker_dbm"] == pytest.approx([-30.0, -28.0])
    assert table["gain_db"] == pytest.approx([-2.1, -2.35])


# garbled input

def test_a_drop_that_is_not_positive_raises():
    # the first point is the reference, so a curve cannot have fallen there; only the drop can be wrong
    for drop in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(records.RecordError):
            records.compression_point([-30.0, -20.0, -10.0], [-2.0, -2.5, -4.0], drop_db=drop)


def test_powers_that_do_not_rise_raise():
    for blocker in ([-30.0, -20.0, -20.0], [-10.0, -20.0, -30.0], [-30.0, float("nan"), -10.0]):
        with pytest.raises(records.RecordError):
            records.compression_point(blocker, [-2.0, -2.5, -4.0])


def test_gains_that_are_short_or_not_finite_raise():
    with pytest.raises(records.RecordError):
        records.compression_point([-30.0, -20.0, -10.0], [-2.0, -2.5])
    with pytest.raises(records.RecordError):
        records.compression_point([-30.0], [-2.0])
    with pytest.raises(records.RecordError):
        records.compression_point([-30.0, -20.0, -10.0], [-2.0, float("inf"), -4.0])
    with pytest.raises(records.RecordError):
        records.compression_point([[-30.0, -20.0]], [[-2.0, -4.0]])
