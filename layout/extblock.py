# EXTBlock over the poly resistors of a Magic GDS
import klayout.db as db

layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Copy each rppd's pSD (14/0) to EXTBlock (111/0)
#
# Magic writes rppd without EXTBlock, and without it neither signoff nor the
# kit's decks see a resistor. Magic grows the resistor's pSD from the poly by
# the 0.18 um that EXTBlock needs, so the two shapes are the same.
marked = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        marked += 1

# Rewrite the file only when a resistor was marked
if marked:
    layout.write(gds)
print(f"extblock: {marked} resistor cells marked in {gds}")
