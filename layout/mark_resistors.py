"""Add the EXTBlock and nSD layers that Magic leaves out of its rppd and rhigh cells."""

import sys

import klayout.db as db

PSD, SALBLOCK, EXTBLOCK, NSD = (14, 0), (28, 0), (111, 0), (7, 0)
# closes EXTB.b gaps (0.31 um)
CLOSE = 160


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    for cell in layout.each_cell():
        model = cell.name.split("_")[0]
        if model not in ("rhigh", "rppd"):
            continue

        # The kit's deck takes a resistor without EXTBlock for no device, so EXTBlock covers its
        # pSD and SalBlock as in the kit's own cells.
        psd = db.Region(cell.shapes(layout.layer(*PSD)))
        cover = (psd + db.Region(cell.shapes(layout.layer(*SALBLOCK)))).merged()
        cover = cover.sized(CLOSE).sized(-CLOSE)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(db.Region([db.Box(shape.bbox()) for shape in cover.each()]).merged())

        # rhigh nSD as pSD (Rhi.b)
        if model == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(psd)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
