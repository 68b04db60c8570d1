"""The cap-code table: one code for each process and junction temperature."""

import csv
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "data" / "cap_codes.csv"


class CodeError(LookupError):
    pass


def read(path=TABLE):
    rows = {}
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CodeError(f"no code table: {error}") from None
    for row in csv.DictReader(lines):
        if None in row:
            raise CodeError(f"{path}: row {row} has more fields than the header")
        try:
            key = (row["process"].strip(), round(float(row["temp_c"])))
            code = int(row["code"])
        except (AttributeError, KeyError, OverflowError, TypeError, ValueError) as error:
            raise CodeError(f"{path}: unreadable row {row}: {error}") from None
        if not 0 <= code <= 15:
            raise CodeError(f"{path}: code {code} for {key} is outside 0 to 15")
        if key in rows:
            raise CodeError(f"{path}: two codes for {key}")
        rows[key] = code
    if not rows:
        raise CodeError(f"{path} holds no codes")
    return rows


def lookup(process, temp, path=TABLE):
    """The code for a part of this process at this temperature; a missing entry raises."""
    rows = read(path)
    key = (process, round(float(temp)))
    if key not in rows:
        raise CodeError(f"{path} has no code for process {process} at {key[1]} C")
    return rows[key]


def bits(code):
    """code3 .. code0 as 0 or 1, most significant first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise CodeError(f"code {code!r} is not an integer from 0 to 15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
