"""Common-mode error of the baseband nodes against a fixed target."""

import math


class CommonModeError(ValueError):
    pass


def worst_error(levels, target):
    """Largest distance of any level from the target, in the levels' unit."""
    levels = list(levels)
    if not levels:
        raise CommonModeError("no levels")
    if not all(isinstance(level, (int, float)) and math.isfinite(level) for level in levels) or not math.isfinite(target):
        raise CommonModeError(f"levels {levels} and target {target} must be finite numbers")
    return max(abs(level - target) for level in levels)
