import numpy as np
import pytest

from nampath import blocks, spice

F_LO = 1960e6
START = 4e-9
RAMP = 1e-9
PERIOD = 1 / F_LO


def deck(held, reference):
    return f"""* LO from a held legal state against the free-running LO
.param vdd=1.2
{held}
{reference.replace("lo_", "ref_")}
.control
tran 1p {START + 3 * PERIOD:.6g} 0 1p
linearize v(lo_ip_source) v(lo_in_source) v(lo_qp_source) v(lo_qn_source) v(ref_ip_source) v(ref_in_source) v(ref_qp_source) v(ref_qn_source)
set wr_singlescale
wrdata lo.dat v(lo_ip_source) v(lo_in_source) v(lo_qp_source) v(lo_qn_source) v(ref_ip_source) v(ref_in_source) v(ref_qp_source) v(ref_qn_source)
.endc
.end
"""


def test_held_lo_joins_the_running_lo(tmp_path):
    spice.run(deck(blocks.lo_from_legal(F_LO, START, RAMP), blocks.lo_sources(F_LO, START)), "lo", tmp_path)
    data = spice.read_columns(tmp_path / "lo.dat", 9)
    time, held, running = data[:, 0], data[:, 1:5], data[:, 5:9]

    # I high and Q low while held: lo_ip and lo_qn up, lo_in and lo_qp down
    before = (time > RAMP) & (time < START)
    assert held[before] == pytest.approx(np.tile([1.2, 0, 0, 1.2], (before.sum(), 1)), abs=1e-9)

    # the same edges as the running LO once each of its pins has risen once
    after = time > START + PERIOD
    assert np.max(np.abs(held[after] - running[after])) < 1e-3


def test_held_lo_is_not_the_lo_shifted_by_an_edge(tmp_path):
    shifted = blocks.lo_sources(F_LO, START + blocks.EDGE_10_90 / 0.8)
    spice.run(deck(blocks.lo_from_legal(F_LO, START, RAMP), shifted), "lo", tmp_path)
    data = spice.read_columns(tmp_path / "lo.dat", 9)
    after = data[:, 0] > START + PERIOD
    assert np.max(np.abs(data[after, 1:5] - data[after, 5:9])) > 0.5


def test_ramp_after_start_raises():
    with pytest.raises(ValueError):
        blocks.lo_from_legal(F_LO, 1e-9, 2e-9)
