"""Switch bench: R_SW static and effective at 1780 MHz, C_rf, C_bb and Z_cm of an x node."""

import sys

from nampath import power, spice, switching, tones


def main():
    conditions = spice.Conditions()
    for name, value in switching.figures(conditions).items():
        spice.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, switching.SwitchingError, tones.ToneError, power.PowerError) as error:
        print(f"switch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
