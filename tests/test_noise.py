import math
from pathlib import Path

import numpy as np
import pytest

from nampath import noise, spice, split, zin
from nampath import filter as figures

CASES = Path(__file__).parent / "cases"
F_LO = 1960e6
F = 1940e6
ROOM = 27 + noise.KELVIN
T0 = noise.T_REFERENCE
# R_sh of a bare 4-path over R_th + R_SW
PLAIN = 1 / (math.pi ** 2 / 8 - 1)


def log(name):
    return (CASES / name).read_text()


# ngspice's own log: a poly resistor beside 10 kohm, 1 A at 20 MHz

def test_passive_network_has_no_excess_noise():
    result = noise.spectrum(log("noise_passive.log"))
    impedance = result.total / 2.9077561951e-12
    assert noise.excess_factor(result.total, impedance, 27.0) == pytest.approx(1.0, abs=2e-3)
    # twice the resistance halves it
    assert noise.excess_factor(result.total, 2 * impedance, 27.0) == pytest.approx(0.5, abs=1e-3)


def test_shares_follow_the_conductances():
    result = noise.spectrum(log("noise_passive.log"))
    impedance = result.total / 2.9077561951e-12
    share = noise.shares(result, {"load": ("rload",), "poly": ("xres.",)})
    assert share["load"] == pytest.approx(impedance / 10e3, rel=1e-3)
    assert share["load"] + share["poly"] == pytest.approx(1.0, rel=1e-6)
    assert share["other"] == 0
    assert noise.mechanisms(result)["resistor"] == pytest.approx(1.0, rel=1e-6)


def test_poly_resistor_is_found_and_noisy():
    result = noise.spectrum(log("noise_passive.log"))
    found = noise.poly_resistors(result, prefix="n.xres.", required=["n.xres.xcaps.xr1.nr1"])
    assert list(found) == ["n.xres.xcaps.xr1.nr1"]
    assert found["n.xres.xcaps.xr1.nr1"] == pytest.approx(5.1113850658e-09)


def test_silent_poly_resistor_raises():
    result = noise.spectrum(log("noise_silent_poly.log"))
    with pytest.raises(noise.NoiseError, match="no thermal noise"):
        noise.poly_resistors(result)
    with pytest.raises(noise.NoiseError, match="no noise entry"):
        noise.poly_resistors(noise.spectrum(log("noise_passive.log")), required=["n.xres.xcaps.xr2.nr1"])


@pytest.mark.parametrize("name, reason", [("noise_no_contributor.log", "no noise contributor"),
                                          ("noise_two_points.log", "one onoise_spectrum"),
                                          ("noise_unbalanced.log", "do not add up"),
                                          ("noise_garbled.log", "not a number")])
def test_garbled_log_raises(name, reason):
    with pytest.raises(noise.NoiseError, match=reason):
        noise.spectrum(log(name))


def test_empty_log_raises():
    with pytest.raises(noise.NoiseError):
        noise.spectrum("")


def test_solver_and_temperature():
    assert noise.require_sparse(log("noise_passive.log")) == 1
    assert noise.analysis_temperature(log("noise_passive.log")) == 27.0
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.require_sparse(log("noise_klu.log"))
    with pytest.raises(noise.NoiseError, match="solver"):
        noise.require_sparse("frequency = 2e7\n")
    mixed = log("noise_passive.log") + "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    with pytest.raises(noise.NoiseError, match="one analysis temperature"):
        noise.analysis_temperature(mixed)


# figures

def test_noise_figure():
    result = noise.Spectrum(total=2.0, devices={"rsource": 1.0, "rx": math.sqrt(3)}, parts={})
    assert noise.noise_figure_db(result, "rsource") == pytest.approx(10 * math.log10(4), rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.noise_figure_db(result, "rload")
    with pytest.raises(noise.NoiseError):
        noise.noise_figure_db(noise.Spectrum(total=1.0, devices={"rsource": 2.0}, parts={}), "rsource")


def test_worst_in_both_orders():
    assert noise.worst({"1940": 9.1, "1980": 9.3}) == ("1980", 9.3)
    assert noise.worst({"1940": 9.3, "1980": 9.1}) == ("1940", 9.3)
    with pytest.raises(noise.NoiseError):
        noise.worst({})
    with pytest.raises(noise.NoiseError):
        noise.worst({"1940": math.nan, "1980": 9.1})


def test_excess_factor_raises_on_a_dead_port():
    with pytest.raises(noise.NoiseError):
        noise.excess_factor(1e-9, 0.0, 27.0)
    with pytest.raises(noise.NoiseError):
        noise.excess_factor(0.0, 1e3, 27.0)


# elements at one frequency

def test_series_and_shunt_elements():
    w = 2 * math.pi * F
    assert noise.series("x", "a", "b", 3 - 4j, F, None, ROOM) == [
        "rx a x_mid 3 noisy=0", f"cx x_mid b {1 / (w * 4):.9g}"]
    assert noise.series("x", "a", "b", 4j, F, T0, ROOM) == [f"lx a b {4 / w:.9g}"]
    assert noise.series("x", "a", "b", 0, F, T0, ROOM) == ["vx a b 0"]
    assert noise.shunt("x", "a", "b", 0.02 - 0.01j, F, 2 * ROOM, ROOM) == [
        f"rx a b 50 dtemp={ROOM:.9g}", f"lx a b {1 / (w * 0.01):.9g}"]
    assert noise.shunt("x", "a", "b", 0, F, T0, ROOM) == []
    with pytest.raises(noise.NoiseError):
        noise.series("x", "a", "b", -1 + 1j, F, T0, ROOM)
    with pytest.raises(noise.NoiseError):
        noise.shunt("x", "a", "b", -0.01, F, T0, ROOM)


def run_nf(tmp_path, lines, name="rf"):
    text = spice.run(noise.rf_deck(F, lines, ROOM), name, tmp_path)
    noise.require_sparse(text)
    assert noise.analysis_temperature(text) == pytest.approx(27.0)
    return noise.noise_figure_db(noise.spectrum(text), "rsource"), text


def test_noiseless_shunts_add_nothing(tmp_path):
    lines = noise.shunt("x", "rf", "0", 1 / 50 + 0.01j, F, None, ROOM)
    assert run_nf(tmp_path, lines)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kelvin, expected", [(T0, 2.0), (2 * T0, 3.0)])
def test_shunt_resistor_equal_to_the_source(tmp_path, kelvin, expected):
    lines = noise.shunt("x", "rf", "0", 1 / 50, F, kelvin, ROOM)
    assert run_nf(tmp_path, lines)[0] == pytest.approx(10 * math.log10(expected), abs=1e-4)


def test_series_pair_in_the_shunt_branch(tmp_path):
    # 20 ohm at T0 and 30 ohm at 3 T0: 1 + 50 (20 + 90) / 50^2
    lines = [*noise.series("a", "rf", "m", 20, F, T0, ROOM), *noise.shunt("b", "m", "0", 1 / 30, F, 3 * T0, ROOM)]
    assert run_nf(tmp_path, lines)[0] == pytest.approx(10 * math.log10(1 + 50 * 110 / 50 ** 2), abs=1e-4)


# the filter's equivalent from block figures

def bare(c_rf=0.0, r_sw=5.0):
    return zin.Blocks(r_sw=r_sw, z_bb=1000.0, z_cm=0.0, c_rf=c_rf, z_dc=zin.capacitor(math.inf), y_plate=0.0,
                      r_th=figures.R_THEVENIN)


@pytest.mark.parametrize("circuit, expected", [(T0, 17.5 / 30 * T0), (2 * T0, (5 * 2 * T0 + 12.5 * T0) / 30)])
def test_shunt_temperature_without_c_rf(circuit, expected):
    # each harmonic sees R_SW + 25 ohm: 12.5 ohm of it the source's, 12.5 ohm the noiseless load's
    assert noise.shunt_temperature(F, F_LO, bare(), circuit) == pytest.approx(expected, rel=1e-9)


def test_large_c_rf_leaves_the_switch():
    assert noise.shunt_temperature(F, F_LO, bare(c_rf=1e-6), 2 * T0) == pytest.approx(2 * T0, rel=1e-3)


def test_equivalent_against_hand_figures(tmp_path):
    equation = bare()
    excess = 2.0
    model = noise.equivalent(F, F_LO, equation, excess, ROOM)
    assert model.r_sh == pytest.approx(PLAIN * 30, rel=1e-9)
    nf, text = run_nf(tmp_path, model.lines)

    g_res, g_sh = 1 / (2000 / math.pi ** 2), 1 / (PLAIN * 30)
    t_sh = (5 * ROOM + 12.5 * T0) / 30
    branch = 5 + 1 / (g_res + g_sh)
    heat = 5 * ROOM + (g_res * excess * ROOM + g_sh * t_sh) / (g_res + g_sh) ** 2
    assert nf == pytest.approx(10 * math.log10(1 + 50 * heat / (T0 * branch ** 2)), abs=1e-4)

    gain = complex(spice.measured(text, "gain_re"), spice.measured(text, "gain_im"))
    expected = split.loss_db(zin.equation(np.array([F]), F_LO, equation), [F])[0]
    assert noise.loss_db(gain, F) == pytest.approx(expected, abs=1e-4)


def test_equivalent_below_one_raises():
    with pytest.raises(noise.NoiseError):
        noise.equivalent(F, F_LO, bare(), 0.5, ROOM)
