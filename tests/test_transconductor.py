import numpy as np
import pytest

from nampath import transconductor


def tanh_sweep(limit=0.7e-3, gm=7e-3, sign=1.0):
    volts = np.arange(-0.6, 0.6001, 0.005)
    return np.column_stack([volts, sign * limit * np.tanh(gm * volts / limit)])


# known answers

def test_limit_of_a_tanh_pair():
    value, sign = transconductor.limit(tanh_sweep())
    assert value == pytest.approx(0.7e-3, rel=1e-3)
    assert sign == 1.0
    assert transconductor.limit(tanh_sweep(limit=1.4e-3, gm=28e-3))[0] == pytest.approx(1.4e-3, rel=1e-3)


def test_limit_keeps_the_sign_and_ignores_the_row_order():
    value, sign = transconductor.limit(tanh_sweep(sign=-1.0)[::-1])
    assert value == pytest.approx(0.7e-3, rel=1e-3)
    assert sign == -1.0


def test_unequal_ends_are_averaged_in_both_orders():
    sweep = tanh_sweep()
    sweep[sweep[:, 0] > 0, 1] *= 1.01
    assert transconductor.limit(sweep)[0] == pytest.approx(0.7035e-3, rel=1e-3)
    sweep = tanh_sweep()
    sweep[sweep[:, 0] < 0, 1] *= 1.01
    assert transconductor.limit(sweep)[0] == pytest.approx(0.7035e-3, rel=1e-3)


# garbled input

def test_an_unsaturated_sweep_raises():
    with pytest.raises(transconductor.TransconductorError, match="still moves"):
        transconductor.limit(tanh_sweep(gm=1e-3))


def test_ends_of_one_sign_raise():
    sweep = tanh_sweep()
    sweep[:, 1] = np.abs(sweep[:, 1])
    with pytest.raises(transconductor.TransconductorError, match="opposite sign"):
        transconductor.limit(sweep)


def test_a_short_or_ragged_table_raises():
    with pytest.raises(transconductor.TransconductorError):
        transconductor.limit(tanh_sweep()[:5])
    with pytest.raises(transconductor.TransconductorError):
        transconductor.limit(tanh_sweep()[:, :1])
    sweep = tanh_sweep()
    sweep[3, 1] = np.nan
    with pytest.raises(transconductor.TransconductorError):
        transconductor.limit(sweep)
