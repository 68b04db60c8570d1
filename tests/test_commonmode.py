import pytest

from nampath.commonmode import CommonModeError, worst_error


def test_known_answer():
    assert worst_error([0.21, 0.195], 0.2) == pytest.approx(0.01)


def test_low_side_counts():
    assert worst_error([0.2, 0.17], 0.2) == pytest.approx(0.03)


@pytest.mark.parametrize("levels", [[0.23, 0.19], [0.19, 0.23]])
def test_worst_in_either_order(levels):
    assert worst_error(levels, 0.2) == pytest.approx(0.03)


@pytest.mark.parametrize("levels", [[], [float("nan")], ["0.2"], [0.2, float("inf")]])
def test_garbled_levels_raise(levels):
    with pytest.raises(CommonModeError):
        worst_error(levels, 0.2)
