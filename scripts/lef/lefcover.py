#!/usr/bin/env python3
"""Check that the LEF's shapes on each routing layer and nwell are the GDS's shapes.

  $PYTHON_EXE scripts/lef/lefcover.py GDS CELL RECTS
RECTS: one line a rectangle, "LAYER X1 Y1 X2 Y2" (um): every RECT of the
macro's pins and OBS, written by scripts/lef/verdict.tcl from the LEF.
For each routing layer (li1 67/20, met1 68/20, met2 69/20, met3 70/20, met4
71/20, met5 72/20) and nwell (64/20) that the GDS draws or the LEF names, the
union of the LEF's rectangles on it and the cell's shapes on it (its own and
those of its instances) are compared both ways:
  - GDS minus LEF empty: nothing drawn is left out of the abstract (a router
    would run a wire through a shape it was not told of);
  - LEF minus GDS empty: the abstract shows nothing that is not drawn.
Rectangles on pwell are not read here: the GDS draws no pwell (Magic writes
only its labels); scripts/lef/pinshapes.py checks them against the labels. Prints one line a layer:
  PASS|FAIL LAYER: detail
then "lefcover: N layers, M failed". Exit 0 when all pass, 1 when one fails,
2 when the check cannot run (unreadable input, a layer this script does not
know, no rectangle at all).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
from klgds import Unreadable, klayout_db, open_cell, rows  # noqa: E402

db = klayout_db("lefcover")

COMPARED = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72, "nwell": 64}
NOT_READ = ("pwell",)


def main(argv):
    if len(argv) != 4:
        print("usage: lefcover.py GDS CELL RECTS")
        return 2
    gds, cname, rectsf = argv[1:]
    try:
        ly, cell = open_cell(db, "lefcover", gds, cname)
    except Unreadable as e:
        print(e)
        return 2
    dbu = ly.dbu
    lef = {}
    n = 0
    try:
        for w in rows("lefcover", rectsf, 5):
            layer = w[0]
            x1, y1, x2, y2 = [float(v) for v in w[1:]]
            n += 1
            if layer in NOT_READ:
                continue
            if layer not in COMPARED:
                raise ValueError("layer %s is not one this script knows" % layer)
            lef.setdefault(layer, db.Region()).insert(
                db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    except (Unreadable, ValueError) as e:
        print(e if isinstance(e, Unreadable) else "lefcover: cannot read %s: %s" % (rectsf, e))
        return 2
    if n == 0:
        print("lefcover: no rectangles in %s" % rectsf)
        return 2

    nl = 0
    nfail = 0
    for name, l in COMPARED.items():
        li = ly.find_layer(l, 20)
        g = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        r = lef.get(name, db.Region()).merged()
        if g.is_empty() and r.is_empty():
            continue
        nl += 1
        left_out = (g - r).area() * dbu * dbu
        extra = (r - g).area() * dbu * dbu
        ok = left_out == 0 and extra == 0
        if not ok:
            nfail += 1
        print("%s %s: drawn but not in the LEF %.6f um2, in the LEF but not drawn %.6f um2 (GDS %.4f um2, LEF %.4f um2)"
              % ("PASS" if ok else "FAIL", name, left_out, extra, g.area() * dbu * dbu, r.area() * dbu * dbu))
    if nl == 0:
        print("lefcover: no compared layer in the GDS or the LEF")
        return 2
    print("lefcover: %d layers, %d failed" % (nl, nfail))
    return 1 if nfail else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as e:
        print("lefcover: crashed: %r" % e)
        sys.exit(2)
