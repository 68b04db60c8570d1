"""Cap codes as a die uses them: its production code, found once at 27 C, plus an offset for its temperature."""

import csv
from pathlib import Path

DATA = Path(__file__).resolve().parent.parent / "data"
PRODUCTION = DATA / "production_codes.csv"
OFFSETS = DATA / "code_offsets.csv"
PRODUCTION_TEMP = 27.0
TEMP_RANGE = (-30.0, 85.0)
BIN_MAX = 15.0

# the die that each process of the corners stands for; its passives follow the corner
DIES = {"tt": "tt", "ss": "ss", "ff": "ff"}


class CodeError(LookupError):
    pass


def rows(path, fields):
    """The rows of a CSV table with these columns; comments skipped, anything missing or extra raises."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CodeError(f"no code table: {error}") from None
    table = list(csv.DictReader(lines))
    if not table:
        raise CodeError(f"{path} holds no codes")
    for row in table:
        if None in row or any(row.get(field) is None for field in fields):
            raise CodeError(f"{path}: row {row} does not have the fields {', '.join(fields)}")
    return table


def code_of(text, path):
    try:
        code = int(text)
    except (TypeError, ValueError):
        raise CodeError(f"{path}: '{text}' is no code") from None
    if not 0 <= code <= 15:
        raise CodeError(f"{path}: code {code} is outside 0 to 15")
    return code


def read_production(path=PRODUCTION):
    """{die: code} as production finds it at 27 C."""
    codes = {}
    for row in rows(path, ("die", "code")):
        die = row["die"].strip()
        if die in codes:
            raise CodeError(f"{path}: two codes for die {die}")
        codes[die] = code_of(row["code"], path)
    return codes


def read_offsets(path=OFFSETS):
    """[(from, to, offset)] covering -30 to 85 C without a gap, each band at most 15 C wide."""
    bands = []
    for row in rows(path, ("temp_from_c", "temp_to_c", "offset")):
        try:
            low, high, offset = float(row["temp_from_c"]), float(row["temp_to_c"]), int(row["offset"])
        except ValueError:
            raise CodeError(f"{path}: unreadable row {row}") from None
        if not 0 < high - low <= BIN_MAX:
            raise CodeError(f"{path}: band {low} to {high} C is not 0 to {BIN_MAX:g} C wide")
        bands.append((low, high, offset))
    bands.sort()
    if bands[0][0] > TEMP_RANGE[0] or bands[-1][1] < TEMP_RANGE[1]:
        raise CodeError(f"{path}: the bands do not reach from {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    for (_, high, _), (low, _, _) in zip(bands, bands[1:]):
        if low != high:
            raise CodeError(f"{path}: bands meet at {high} and {low} C")
    return bands


def offset(temp, bands):
    """The offset of the band holding temp; a band holds its lower edge, the last one its upper edge too."""
    temp = float(temp)
    for index, (low, high, value) in enumerate(bands):
        if low <= temp < high or (index == len(bands) - 1 and temp == high):
            return value
    raise CodeError(f"no offset for {temp:g} C")


def lookup(die, temp, production=PRODUCTION, offsets=OFFSETS):
    """The code a die applies at this temperature: its production code plus the band's offset."""
    codes = read_production(production)
    if die not in codes:
        raise CodeError(f"{production} has no production code for die {die}")
    code = codes[die] + offset(temp, read_offsets(offsets))
    if not 0 <= code <= 15:
        raise CodeError(f"die {die} at {temp:g} C needs code {code}, outside 0 to 15")
    return code


def for_corner(process, temp, production=PRODUCTION, offsets=OFFSETS):
    """The code of the die that a corner of this process stands for."""
    if process not in DIES:
        raise CodeError(f"no die stands for process {process}")
    return lookup(DIES[process], temp, production, offsets)


def bits(code):
    """code3 .. code0 as 0 or 1, most significant first."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise CodeError(f"code {code!r} is not an integer from 0 to 15")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
