# the kit's deck reads metal from its drawing datatype (20), and the flow's GDS has the block's pins
# on the pin datatype (16) only, so a run-time copy gets them on both before the DRC
import pya

layout = pya.Layout()
layout.read(source)

copied = 0
for metal in range(67, 73):
    pins = layout.find_layer(metal, 16)
    if pins is None:
        continue
    drawing = layout.layer(metal, 20)
    for cell in layout.each_cell():
        copied += cell.shapes(pins).size()
        cell.shapes(drawing).insert(cell.shapes(pins))

if copied == 0:
    raise RuntimeError(f"{source}: no pin shapes on datatype 16")
layout.write(target)
print(f"{copied} pin shapes copied to datatype 20")
