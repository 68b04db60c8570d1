"""Switch bench: R_SW static and effective at 1780 MHz, C_rf, C_bb and Z_cm of an x node."""

from nampath import power, spice, switching, tones


def main():
    conditions = spice.Conditions()
    conditions.use_wires()
    for name, value in switching.figures(conditions).items():
        spice.report(name, value)


if __name__ == "__main__":
    spice.bench("switch", main, switching.SwitchingError, tones.ToneError, power.PowerError)
