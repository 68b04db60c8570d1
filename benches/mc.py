"""Mismatch bench: one sample's resonator and switch-bank runs, then the model with that sample's figures."""

from benches.filter import SETTLE, TONES, WINDOW
from nampath import codes, model, spice, switching, tones
from nampath import filter as figures


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("rfcore")
    conditions.require_extracted("resonator")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)

    # block runs of this sample, then the model
    runs = model.from_blocks(conditions, code, short=True)
    gains = model.gains(runs.circuit, [(-30.0, frequency) for frequency in TONES], SETTLE, WINDOW,
                        conditions.folder / "model_filter")
    result = figures.figures(dict(zip(TONES, gains)))

    spice.report("loss_db", max(result["loss_1940_db"], result["loss_1980_db"]))
    spice.report("supp_1860_db", result["supp_1860_db"])
    spice.report("supp_1780_db", result["supp_1780_db"])
    spice.report("code", code)
    for frequency, gain in zip(TONES, gains):
        spice.report(f"gain_{frequency / 1e6:.0f}_db", gain)
    for tag, run in (("i", runs.node), ("q", runs.q_node)):
        spice.report(f"f0_{tag}_mhz", run.f0_hz / 1e6)
        spice.report(f"q_{tag}", run.q)
        spice.report(f"rp_{tag}_ohm", run.peak_ohm)
    for name in ("r_sw_eff_ohm", "c_rf_pf", "ramp_ps"):
        spice.report(name, runs.switch[name])
    for k in range(4):
        spice.report(f"window_{k}_pct", runs.switch[f"window_{k}_pct"])
        spice.report(f"g_share_{k}", runs.switch[f"g_share_{k}"])
    for name, value in runs.gm_cell.items():
        spice.report(name, value)


if __name__ == "__main__":
    spice.bench("mc", main, codes.CodeError, switching.SwitchingError, tones.ToneError, ValueError)
