"""Records too long for transistors: suppression against frequency, blocker compression and LO tuning, on the model."""

import numpy as np

from nampath import codes, model, records, spice, switching, tones
from nampath import filter as figures

SETTLE = 60e-9
# tones on a 10 MHz grid with the LO at 1960 MHz
WINDOW = 100e-9
SWEEP = np.arange(1700e6, 2100e6 + 1, 10e6)
BLOCKER = 1860e6
BLOCKER_DBM = np.arange(-30.0, 12.1, 2.0)
WANTED_DBM = -30.0
LO_TUNING = np.arange(1930e6, 1990e6 + 1, 10e6)


def gains_at(circuit, tone_list, folder, settle=SETTLE, window=WINDOW):
    return model.gains(circuit, tone_list, settle, window, folder)


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("rfcore")
    conditions.require_extracted("resonator")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)
    runs = model.from_blocks(conditions, code)
    circuit = runs.circuit
    f_lo = circuit.switches.f_lo
    folder = conditions.folder

    # suppression against frequency
    response = {}
    for index, frequencies in enumerate(records.groups(list(SWEEP), f_lo)):
        found = gains_at(circuit, [(WANTED_DBM, f) for f in frequencies], folder / f"sweep_{index}")
        response.update(zip(frequencies, found))
    weaker = min(response[f] for f in figures.PASSBAND)
    rows = [[f"{f / 1e6:.0f}", f"{response[f]:.3f}", f"{weaker - response[f]:.3f}"] for f in SWEEP]
    records.write(folder / "suppression.csv", ["frequency_mhz", "gain_db", "suppression_db"], rows,
                  conditions.corner)
    spice.report("sweep_supp_1860_db", weaker - response[1860e6])
    spice.report("sweep_supp_min_below_1880_db", min(weaker - response[f] for f in SWEEP if f <= 1880e6))

    # blocker compression, the wanted tones in both passbands
    rows, wanted = [], []
    for level in BLOCKER_DBM:
        tone_list = [(WANTED_DBM, f) for f in figures.PASSBAND] + [(level, BLOCKER)]
        found = gains_at(circuit, tone_list, folder / f"blocker_{level:+.0f}", window=50e-9)
        wanted.append(min(found[:2]))
        rows.append([f"{level:.1f}", f"{found[0]:.3f}", f"{found[1]:.3f}", f"{found[2]:.3f}"])
    records.write(folder / "compression.csv", ["blocker_dbm", "gain_1940_db", "gain_1980_db", "gain_1860_db"],
                  rows, conditions.corner)
    point = records.compression_point(BLOCKER_DBM, wanted)
    if point is None:
        spice.report("blocker_p1db_above_dbm", float(BLOCKER_DBM[-1]))
    else:
        spice.report("blocker_p1db_dbm", point)

    # LO tuning: carriers 20 MHz either side, the transmitter leak 100 MHz below
    rows = []
    for lo in LO_TUNING:
        offsets = (-20e6, 20e6, -100e6)
        tone_list = [(WANTED_DBM, lo + offset) for offset in offsets]
        found = gains_at(records.retuned(circuit, lo), tone_list, folder / f"lo_{lo / 1e6:.0f}")
        rows.append([f"{lo / 1e6:.0f}", f"{found[0]:.3f}", f"{found[1]:.3f}", f"{min(found[:2]) - found[2]:.3f}"])
        spice.report(f"tuning_{lo / 1e6:.0f}_loss_db", -min(found[:2]))
        spice.report(f"tuning_{lo / 1e6:.0f}_supp_db", min(found[:2]) - found[2])
    records.write(folder / "tuning.csv", ["lo_mhz", "gain_low_db", "gain_high_db", "suppression_tx_db"], rows,
                  conditions.corner)
    spice.report("code", code)


if __name__ == "__main__":
    spice.bench("records", main, codes.CodeError, switching.SwitchingError, tones.ToneError, ValueError)
