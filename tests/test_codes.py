import math
from pathlib import Path

import pytest

from nampath import codes

CASES = Path(__file__).parent / "cases"


# table

def test_lookup_by_process_and_temperature():
    table = CASES / "codes.csv"
    assert codes.read(table) == {("tt", 27): 7, ("ss", 85): 9, ("ss", -30): 4, ("ff", -30): 2}
    assert codes.lookup("ss", 85.0, table) == 9
    assert codes.lookup("ss", -30, table) == 4
    assert codes.lookup("ss", 84.6, table) == 9


def test_missing_entry_raises():
    with pytest.raises(codes.CodeError, match="no code"):
        codes.lookup("tt", 85, CASES / "codes.csv")
    with pytest.raises(codes.CodeError, match="no code"):
        codes.lookup("ff", 85, CASES / "codes.csv")


@pytest.mark.parametrize("name, message", [
    ("codes_duplicate.csv", "two codes"),
    ("codes_range.csv", "outside"),
    ("codes_ragged.csv", "more fields"),
    ("codes_short.csv", "unreadable"),
    ("codes_header.csv", "unreadable"),
    ("codes_empty.csv", "no codes"),
    ("codes_absent.csv", "no code table"),
])
def test_garbled_table_raises(name, message):
    with pytest.raises(codes.CodeError, match=message):
        codes.read(CASES / name)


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
