#!/usr/bin/env python3
"""Check that each LEF pin rectangle lies on a shape of its own net in the GDS.

  $PYTHON_EXE scripts/lef/pinshapes.py GDS CELL PINS
PINS: one line a rectangle, "PIN LAYER X1 Y1 X2 Y2" (um), written by
scripts/lef/verdict.tcl from the LEF. Prints one line a rectangle:
  PASS|FAIL PIN LAYER X1 Y1 X2 Y2: detail
and ends with "pinshapes: N rectangles, M failed". Exit 0 when all pass, 1
when one fails, 2 when the check cannot run.

Nets come from KLayout's LayoutToNetlist on the GDS: li1 67/20, mcon 67/44,
met1 68/20, via 68/44, met2 69/20, via2 69/44, met3 70/20 connected in that
order, and nwell 64/20 on its own; names from text on each layer's label (/5)
and pin (/16) datatypes (nwell: 64/5, 64/16). Diffusion and poly are left out,
so no net runs through a transistor. For a rectangle on a conductor layer:
  - it lies wholly on that layer's shapes (the rectangle minus the layer is empty);
  - the net under it (probed at the rectangle's centre) carries a label named
    as the pin.
The GDS has no pwell drawing (Magic writes only its labels, 64/59 and 122/16),
so for a rectangle on pwell: it overlaps no nwell, overlaps the cell's box
(from the boundary layer 235/4 or 236/0, else the bounding box), and the cell
has a text of the pin's name on 64/59 or 122/16.
Then each well label of the cell (a text on 64/59 or 122/16 for pwell, on
64/5 or 64/16 for nwell) must lie in a rectangle of the pin of its name on
that well: a port the LEF leaves out (a second pwell port of a double-height
cell) fails here. One line "FAIL label NAME WELL X Y: ..." a label that is
not, and "pinshapes: K well labels, L not in a rectangle of their pin".
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
from klgds import Unreadable, klayout_db, open_cell, rows  # noqa: E402

db = klayout_db("pinshapes")

CONDUCTORS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70}
VIAS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44)}
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3"]


def main(argv):
    if len(argv) != 4:
        print("usage: pinshapes.py GDS CELL PINS")
        return 2
    gds, cname, pinsf = argv[1:]
    try:
        ly, cell = open_cell(db, "pinshapes", gds, cname)
    except Unreadable as e:
        print(e)
        return 2
    try:
        rects = [(w[0], w[1], [float(v) for v in w[2:]]) for w in rows("pinshapes", pinsf, 6)]
    except (Unreadable, ValueError) as e:
        print(e if isinstance(e, Unreadable) else "pinshapes: cannot read %s: %s" % (pinsf, e))
        return 2
    if not rects:
        print("pinshapes: no rectangles in %s" % pinsf)
        return 2

    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    layers = {}

    def lay(l, d):
        return ly.find_layer(l, d)

    for name in STACK:
        if name in CONDUCTORS:
            l, d = CONDUCTORS[name], 20
        else:
            l, d = VIAS[name]
        li = lay(l, d)
        layers[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(layers[a])
        l2n.connect(layers[a], layers[b])
    l2n.connect(layers[STACK[-1]])
    li = lay(64, 20)
    layers["nwell"] = l2n.make_layer(li, "nwell") if li is not None else l2n.make_layer("nwell")
    l2n.connect(layers["nwell"])
    texts = {}
    for name, l in list(CONDUCTORS.items()) + [("nwell", 64)]:
        for d in (5, 16):
            li = lay(l, d)
            if li is None:
                continue
            t = l2n.make_text_layer(li, "%s_t%d" % (name, d))
            l2n.connect(layers[name], t)
            texts[(name, d)] = t
    l2n.extract_netlist()

    # raw regions for coverage
    def region(l, d):
        li = lay(l, d)
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    cover = {n: region(l, 20) for n, l in CONDUCTORS.items()}
    cover["nwell"] = region(64, 20)
    pw_texts = set()
    for l, d in ((64, 59), (122, 16)):
        li = lay(l, d)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                pw_texts.add(it.shape().text_string)
            it.next()
    box = None
    for l, d in ((235, 4), (236, 0)):
        li = lay(l, d)
        if li is not None and not cell.bbox_per_layer(li).empty():
            box = cell.bbox_per_layer(li)
            break
    if box is None:
        box = cell.bbox()

    nfail = 0
    for pin, layer, (x1, y1, x2, y2) in rects:
        r = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
        tag = "%s %s %.3f %.3f %.3f %.3f" % (pin, layer, x1, y1, x2, y2)
        ok, detail = False, ""
        if r.empty() or r.width() <= 0 or r.height() <= 0:
            detail = "empty rectangle"
        elif layer == "pwell":
            over = db.Region(r) & cover["nwell"]
            inbox = db.Region(r) & db.Region(box)
            if not over.is_empty():
                detail = "overlaps nwell (%.4f um2)" % (over.area() * dbu * dbu)
            elif inbox.is_empty():
                detail = "outside the cell box %s" % box
            elif pin not in pw_texts:
                detail = "no pwell text '%s' in the cell (texts: %s)" % (pin, sorted(pw_texts))
            else:
                ok, detail = True, "off nwell, in the cell box, pwell labelled %s" % pin
        elif layer in cover:
            miss = db.Region(r) - cover[layer]
            if not miss.is_empty():
                detail = "%.4f um2 of the rectangle is not on %s" % (miss.area() * dbu * dbu, layer)
            else:
                c = r.center()
                net = l2n.probe_net(layers[layer], db.DPoint(c.x * dbu, c.y * dbu))
                if net is None:
                    detail = "no net found under the rectangle on %s" % layer
                else:
                    names = [n for n in (net.name or "").split(",") if n]
                    if pin in names:
                        ok, detail = True, "on %s, net labelled %s" % (layer, net.name)
                    elif not names:
                        detail = "on %s, but the net under it has no label" % layer
                    else:
                        detail = "on %s, but the net under it is labelled %s" % (layer, net.name)
        else:
            detail = "layer %s is not checked by this script" % layer
        if not ok:
            nfail += 1
        print("%s %s: %s" % ("PASS" if ok else "FAIL", tag, detail))
    print("pinshapes: %d rectangles, %d failed" % (len(rects), nfail))

    # every well label in a rectangle of its pin on that well
    nlab = 0
    nlfail = 0
    for well, kinds in (("pwell", ((64, 59), (122, 16))), ("nwell", ((64, 5), (64, 16)))):
        for l, d in kinds:
            li = lay(l, d)
            if li is None:
                continue
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    nlab += 1
                    name = sh.text_string
                    p = it.trans() * sh.text_pos
                    inside = [(x1, y1, x2, y2) for pin, layer, (x1, y1, x2, y2) in rects
                              if pin == name and layer == well and
                              db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)).contains(p)]
                    if not inside:
                        nlfail += 1
                        print("FAIL label %s %s %.3f %.3f: in no %s rectangle of pin %s in the LEF"
                              % (name, well, p.x * dbu, p.y * dbu, well, name))
                it.next()
    print("pinshapes: %d well labels, %d not in a rectangle of their pin" % (nlab, nlfail))
    return 1 if (nfail or nlfail) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as e:
        print("pinshapes: crashed: %r" % e)
        sys.exit(2)
