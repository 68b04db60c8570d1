"""Image bench: one 1980 MHz tone through the whole filter, and the level in its image bin at 1940 MHz."""

from benches import filter as whole
from nampath import blocks, codes, spice
from nampath import filter as figures

TONE = 1980e6


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("twinband")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)

    spice.run(whole.deck(conditions, code, (TONE,), "image"), "image", conditions.folder)
    data = spice.read_columns(conditions.folder / "image.dat", 6)
    time, v_rf = data[:, 0], data[:, 1]
    levels = figures.image_levels(time, v_rf, TONE, blocks.F_LO, whole.SETTLE, whole.SETTLE + whole.WINDOW)

    image = figures.image_frequency(TONE, blocks.F_LO)
    spice.report("image_rejection_db", levels["rejection_db"])
    spice.report(f"tone_{TONE / 1e6:.0f}_dbm", levels["tone_dbm"])
    spice.report(f"image_{image / 1e6:.0f}_dbm", levels["image_dbm"])
    spice.report("code", code)


if __name__ == "__main__":
    spice.bench("image", main, codes.CodeError, ValueError)
