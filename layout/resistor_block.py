import sys

import pya

# Magic draws rppd without its EXTBlock, so LVS would see no resistor. Add it as the kit's PCell
# does: the heads and the body, grown 0.2 um across and 0.18 um along.
source, target = sys.argv[1], sys.argv[2]
layout = pya.Layout()
layout.read(source)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(body))
    if region.is_empty():
        sys.exit(f"{cell.name} has no poly")
    cell.shapes(block).insert(region.bbox().enlarged(200, 180))
    count += 1
if count == 0:
    sys.exit("no rppd cell in " + source)
layout.write(target)
