# Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, in place.
# Magic's output rule for it finds no poly, so the kit's DRC deck would miss it.
# Run: klayout -zz -r layout/extblock.py -rd gds=FILE
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
resistors = (poly + body).merged().interacting(body)
block = resistors.sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"extblock: {block.count()} shapes over {body.count()} rppd bodies")
