"""Strap, spine and via resistance of each switch path, as the layout script computed it, held to its limit."""

import math
import re
import sys

LIMIT_OHM = 0.5
PATHS = 4


class StrapError(ValueError):
    pass


def read(text):
    """{name: value} from 'name = value' lines; comments skipped, anything else raises."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not found:
            raise StrapError(f"unreadable line: {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise StrapError(f"unreadable value: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise StrapError(f"{found.group(1)} = {found.group(2)} is no resistance")
        figures[found.group(1)] = value
    return figures


def worst(figures, corner="high"):
    """Largest path resistance at the kit's high metal corner, every path present."""
    names = [f"strap_ohm_{corner}_path{path}" for path in range(PATHS)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise StrapError("the report lacks " + ", ".join(missing))
    return max(figures[name] for name in names)


def main(path):
    with open(path) as handle:
        value = worst(read(handle.read()))
    print(f"strap_ohm_high = {value:.3f} (at most {LIMIT_OHM})")
    return value <= LIMIT_OHM


if __name__ == "__main__":
    try:
        sys.exit(0 if main(sys.argv[1]) else 1)
    except (StrapError, OSError, IndexError) as error:
        print(f"straps: {error}", file=sys.stderr)
        sys.exit(1)
