"""Code bench for make codes: centre and |Z_BB| at the carriers' offset at every code, one die at one temperature."""

from benches import trim
from nampath import codes, resonance, spice


def main():
    conditions = spice.Conditions()
    figures, _ = trim.sweep(conditions)
    for code, (f0, _, _, z_carrier) in figures.items():
        spice.report(f"f0_code{code}_mhz", f0 / 1e6)
        spice.report(f"z20_code{code}_ohm", z_carrier)


if __name__ == "__main__":
    spice.bench("codes", main, codes.CodeError, resonance.ResonanceError)
