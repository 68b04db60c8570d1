import pytest

from nampath import straps

REPORT = """# metal between the rf_sw and bb pins
strap_ohm_path0 = 0.290
strap_ohm = 0.299
strap_ohm_high_path0 = 0.480
strap_ohm_high_path1 = 0.468
strap_ohm_high_path2 = 0.474
strap_ohm_high_path3 = 0.484
"""


def test_worst_high_path():
    assert straps.worst(straps.read(REPORT)) == pytest.approx(0.484)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_worst_in_either_order(order):
    figures = {f"strap_ohm_high_path{path}": 0.1 for path in range(4)}
    figures["strap_ohm_high_path1"], figures["strap_ohm_high_path2"] = order
    assert straps.worst(figures) == pytest.approx(0.6)


def test_over_the_limit_fails(tmp_path):
    report = tmp_path / "straps.txt"
    report.write_text(REPORT.replace("0.484", "0.52"))
    assert not straps.main(report)
    report.write_text(REPORT)
    assert straps.main(report)


@pytest.mark.parametrize("text", [REPORT.replace("strap_ohm_high_path3 = 0.484\n", ""),
                                  REPORT + "strap ohm high\n",
                                  REPORT.replace("0.468", "nan"),
                                  REPORT.replace("0.468", "-0.4"),
                                  REPORT.replace("0.468", "1e"),
                                  ""])
def test_missing_or_garbled_report_raises(text):
    with pytest.raises(straps.StrapError):
        straps.worst(straps.read(text))
