#!/usr/bin/env python3
"""The boundary of a cell in its GDS: the one rectangle on prBoundary (235/4).

  $PYTHON_EXE scripts/lib/gdsbox.py GDS CELL
Prints "boundary X1 Y1 X2 Y2" (um, to the GDS's database unit) and exits 0.
Exits 2, with a line saying why, when the GDS does not read, the cell is not
in it, or the cell itself (not its instances) holds on 235/4 anything but one
rectangle: a cell without its boundary has no size to read, and this script
does not fall back on the bounding box of the other layers.

Read by the LEF gate (scripts/lef/verdict.tcl: SIZE and ORIGIN against it)
and the Liberty gate (scripts/liberty/gate.tcl: area against it), a reader of
the GDS apart from the LEF writer and the Liberty writer, which take the size
from Magic's FIXED_BBOX through the LEF.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from klgds import Unreadable, klayout_db, open_cell, rows  # noqa: E402

db = klayout_db("gdsbox")

BOUNDARY = (235, 4)


def main(argv):
    if len(argv) != 3:
        print("usage: gdsbox.py GDS CELL")
        return 2
    gds, cname = argv[1:]
    try:
        ly, cell = open_cell(db, "gdsbox", gds, cname)
    except Unreadable as e:
        print(e)
        return 2
    li = ly.find_layer(*BOUNDARY)
    if li is None:
        print("gdsbox: %s has no layer %d/%d (prBoundary)" % (gds, BOUNDARY[0], BOUNDARY[1]))
        return 2
    shapes = list(cell.shapes(li).each())
    if len(shapes) != 1:
        print("gdsbox: cell %s holds %d shapes on %d/%d, want one rectangle"
              % (cname, len(shapes), BOUNDARY[0], BOUNDARY[1]))
        return 2
    s = shapes[0]
    if s.is_box():
        b = s.box
    elif s.is_polygon() and s.polygon.is_box():
        b = s.polygon.bbox()
    else:
        print("gdsbox: the shape of cell %s on %d/%d is not a rectangle" % (cname, BOUNDARY[0], BOUNDARY[1]))
        return 2
    if b.empty() or b.width() <= 0 or b.height() <= 0:
        print("gdsbox: the boundary of cell %s is empty" % cname)
        return 2
    d = ly.dbu
    print("boundary %.4f %.4f %.4f %.4f" % (b.left * d, b.bottom * d, b.right * d, b.top * d))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as e:
        print("gdsbox: crashed: %r" % e)
        sys.exit(2)
