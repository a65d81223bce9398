# Add EXTBlock over rppd resistors
import pya

path = gds
print(f"extblock: reading {path}")
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))

# Grow each resistor's poly by the implant margin and close small gaps
block = (poly.interacting(marker) + marker).merged().sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"extblock: {block.count()} shapes on 111/0")
