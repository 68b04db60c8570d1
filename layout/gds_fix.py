# Adds what Magic leaves out of the GDS: EXTBlock (111/0) over each rppd, on its pSD.
# Run as: klayout -zz -r layout/gds_fix.py -rd src=IN.gds -rd dst=OUT.gds
import pya

layout = pya.Layout()
layout.read(src)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
fixed = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(pya.Region(cell.shapes(psd)).merged())
        fixed += 1
if not fixed:
    raise SystemExit(f"{src}: no rppd cell found")
layout.write(dst)
