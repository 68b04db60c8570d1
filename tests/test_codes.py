import math
from pathlib import Path

import pytest

from nampath import codes

CASES = Path(__file__).parent / "cases"
PRODUCTION = CASES / "production.csv"
OFFSETS = CASES / "offsets.csv"


# production code plus the temperature band's offset

def test_code_is_production_plus_offset():
    assert codes.read_production(PRODUCTION) == {"tt": 5, "ss": 3}
    assert codes.lookup("tt", 27, PRODUCTION, OFFSETS) == 5
    assert codes.lookup("ss", 85, PRODUCTION, OFFSETS) == 1
    assert codes.lookup("ss", -30, PRODUCTION, OFFSETS) == 6
    assert codes.lookup("tt", -16, PRODUCTION, OFFSETS) == 8


def test_band_holds_its_lower_edge():
    bands = codes.read_offsets(OFFSETS)
    assert codes.offset(-15, bands) == 2
    assert codes.offset(-15.01, bands) == 3
    assert codes.offset(85, bands) == -2
    assert codes.offset(75, bands) == -2


def test_temperature_outside_the_bands_raises():
    bands = codes.read_offsets(OFFSETS)
    for temp in (-31, 85.5):
        with pytest.raises(codes.CodeError, match="no offset"):
            codes.offset(temp, bands)


def test_missing_die_raises():
    with pytest.raises(codes.CodeError, match="no production code"):
        codes.lookup("ff", 27, PRODUCTION, OFFSETS)


def test_code_pushed_out_of_range_raises(tmp_path):
    table = tmp_path / "production.csv"
    table.write_text("die,code\nss,1\n")
    with pytest.raises(codes.CodeError, match="outside 0 to 15"):
        codes.lookup("ss", 85, table, OFFSETS)


def test_corner_takes_its_process_die():
    assert codes.for_corner("ss", 85, PRODUCTION, OFFSETS) == 1
    with pytest.raises(codes.CodeError, match="no die"):
        codes.for_corner("sf", 27, PRODUCTION, OFFSETS)


@pytest.mark.parametrize("name, message", [
    ("production_duplicate.csv", "two codes"),
    ("production_range.csv", "outside"),
    ("production_short.csv", "fields"),
    ("production_empty.csv", "no codes"),
    ("production_absent.csv", "no code table"),
])
def test_garbled_production_table_raises(name, message):
    with pytest.raises(codes.CodeError, match=message):
        codes.read_production(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("offsets_gap.csv", "meet"),
    ("offsets_wide.csv", "wide"),
    ("offsets_short_range.csv", "reach"),
    ("offsets_garbled.csv", "unreadable"),
    ("offsets_absent.csv", "no code table"),
])
def test_garbled_offset_table_raises(name, message):
    with pytest.raises(codes.CodeError, match=message):
        codes.read_offsets(CASES / name)


def test_committed_tables_cover_every_corner():
    for process, temp in (("tt", 27), ("ss", 85), ("ss", -30), ("ff", -30)):
        assert 0 <= codes.for_corner(process, temp) <= 15


# bits

def test_bits_most_significant_first():
    assert codes.bits(8) == [1, 0, 0, 0]
    assert codes.bits(5) == [0, 1, 0, 1]
    assert codes.bits(15) == [1, 1, 1, 1]
    assert codes.bits(0) == [0, 0, 0, 0]


@pytest.mark.parametrize("code", [16, -1, 3.0, math.nan, True, "7"])
def test_code_out_of_range_raises(code):
    with pytest.raises(codes.CodeError):
        codes.bits(code)
