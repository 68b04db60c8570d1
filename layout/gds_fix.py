# Adds what Magic leaves out of the GDS: EXTBlock (111/0) over each rppd and rhigh, on its pSD,
# and an rhigh's nSD (7/0) over the same. kinds names the resistor kinds that the block must hold.
# Run as: klayout -zz -r layout/gds_fix.py -rd src=IN.gds -rd dst=OUT.gds -rd kinds="rppd rhigh"
import pya

layout = pya.Layout()
layout.read(src)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
expected = kinds.split()
unknown = [kind for kind in expected if kind not in ("rppd", "rhigh")]
if unknown:
    raise SystemExit(f"gds_fix: unknown resistor kind {unknown}")
fixed = {"rppd": 0, "rhigh": 0}
for cell in layout.each_cell():
    for kind in fixed:
        if cell.name.startswith(kind):
            body = pya.Region(cell.shapes(psd)).merged()
            # a block that places an already fixed cell from its GDS gets no second copy
            body -= pya.Region(cell.shapes(extblock))
            cell.shapes(extblock).insert(body)
            if kind == "rhigh":
                cell.shapes(nsd).insert(body - pya.Region(cell.shapes(nsd)))
            fixed[kind] += 1
for kind, count in fixed.items():
    if kind in expected and not count:
        raise SystemExit(f"{src}: no {kind} cell found")
    if kind not in expected and count:
        raise SystemExit(f"{src}: {count} {kind} cells where none were expected")
layout.write(dst)
