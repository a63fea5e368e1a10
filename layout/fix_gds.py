import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18     # Rppd.d
MERGE_UM = 0.155        # closes gaps below the 0.31 um EXTBlock space (EXTB.b)


def main(path):
    layout = db.Layout()
    layout.read(path)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    dbu = layout.dbu
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty() or not cell.shapes(extblock).is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged()
        resistors = poly.interacting(bodies)
        block = resistors.sized(round(ENCLOSURE_UM / dbu))
        block = block.sized(round(MERGE_UM / dbu)).sized(-round(MERGE_UM / dbu))
        cell.shapes(extblock).insert(block)
        added += 1
    layout.write(path)
    print(f"fix_gds: EXTBlock added in {added} cell(s) of {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fix_gds.py GDS")
    main(sys.argv[1])
