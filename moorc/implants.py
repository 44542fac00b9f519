"""Finds diffusion and tap that their implant does not enclose by 0.125 um (the kit's n/psdm.5a and 5b).

The sign-off DRC passes an implant whose edge lies on the edge of its diffusion or tap, with no enclosure at
all, so this stands in for those two rules. Both implants are merged before the test, so a butting edge between
a tap and a diffusion of the other type is covered by the other implant.
"""

import argparse
import sys

import klayout.db as db

ENCLOSURE = 0.125
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
OCTAGON = 1


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def bare(path):
    """(layer, box in um) of each piece of the 0.125 um margin round diffusion or tap that no implant covers."""
    layout = db.Layout()
    layout.read(path)
    cells = layout.top_cells()
    if len(cells) != 1:
        raise ValueError(f"{path}: {len(cells)} top cells")
    top = cells[0]
    implant = (region(layout, top, "nsdm") + region(layout, top, "psdm")).merged()
    margin = int(round(ENCLOSURE / layout.dbu))
    found = []
    for name in ("diff", "tap"):
        uncovered = region(layout, top, name).merged().sized(margin, OCTAGON) - implant
        found += [(name, piece.bbox().to_dtype(layout.dbu)) for piece in uncovered.each()]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    misses = 0
    for path in args.gds:
        found = bare(path)
        for name, box in found:
            print(f"{path}: {name} without {ENCLOSURE} um of implant at {box}")
        misses += len(found)
        if not found:
            print(f"{path}: every diffusion and tap enclosed by {ENCLOSURE} um of implant")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
