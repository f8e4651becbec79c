"""Routed trim decoder GDS for the macro's layout."""

import re
import shutil
import sys

import klayout.db


def main():
    results, destination = sys.argv[1], sys.argv[2]
    source = f"{results}/6_final.gds"
    print(f"reading {source}")

    # check that the GDS holds the decoder alone at its top
    layout = klayout.db.Layout()
    layout.read(source)
    tops = [cell.name for cell in layout.top_cells()]
    if tops != ["refbuf_trimdec"]:
        sys.exit(f"{source} has the top cells {tops}, not refbuf_trimdec alone")

    # take the die from the routed DEF, from which the GDS was streamed
    with open(f"{results}/6_final.def") as handle:
        text = handle.read()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if not units or not die:
        sys.exit(f"{results}/6_final.def gives no die area")
    x0, y0, x1, y1 = (int(value) / int(units.group(1)) for value in die.groups())
    width, height = x1 - x0, y1 - y0

    shutil.copyfile(source, destination)
    area = width * height
    print(f"wrote {destination}: top cell {tops[0]}, die {width:g} x {height:g} um ({area:g} um2)")


if __name__ == "__main__":
    main()
