# ------------------------------------------------------------------------------------------------------------
# resistor_layers.py  EXTBlock and nSD added to Magic's poly resistors
# ------------------------------------------------------------------------------------------------------------
"""Magic's generators write rppd and rhigh without EXTBlock, and rhigh without nSD, which the kit's own PCells
draw over the same areas as SalBlock and pSD. This copies them in each resistor cell of a GDS, in place.

    python layout/resistor_layers.py CELL.gds
"""
import sys

import klayout.db as db

PSD, NSD, SALBLOCK, EXTBLOCK = (14, 0), (7, 0), (28, 0), (111, 0)
COPIES = {"rhigh": [(SALBLOCK, EXTBLOCK), (PSD, NSD)], "rppd": [(SALBLOCK, EXTBLOCK)]}


def main(path: str) -> int:
    layout = db.Layout()
    layout.read(path)
    done = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        for source, target in COPIES.get(kind, []):
            shapes = db.Region(cell.shapes(layout.layer(*source)))
            if shapes.is_empty():
                print(f"resistor_layers: {cell.name} has no {source[0]}/{source[1]}", file=sys.stderr)
                return 1
            cell.shapes(layout.layer(*target)).insert(shapes.merged())
            done += 1
    if done:
        layout.write(path)
    print(f"resistor_layers: {done} layers added in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
