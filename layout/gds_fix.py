# Adds what Magic leaves out of the GDS: EXTBlock (111/0) over each rppd and rhigh, on its pSD,
# and an rhigh's nSD (7/0) over the same.
# Run as: klayout -zz -r layout/gds_fix.py -rd src=IN.gds -rd dst=OUT.gds
import pya

layout = pya.Layout()
layout.read(src)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
fixed = {"rppd": 0, "rhigh": 0}
for cell in layout.each_cell():
    for kind in fixed:
        if cell.name.startswith(kind):
            body = pya.Region(cell.shapes(psd)).merged()
            cell.shapes(extblock).insert(body)
            if kind == "rhigh":
                cell.shapes(nsd).insert(body)
            fixed[kind] += 1
for kind, count in fixed.items():
    if not count:
        raise SystemExit(f"{src}: no {kind} cell found")
layout.write(dst)
