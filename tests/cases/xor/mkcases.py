#!/usr/bin/env python3
"""Builds the XOR gate's test inputs in build/ at test time (tests/t_xor.tcl).

Kit geometry is read from the kit's GDS when the test runs and written only
under build/; nothing of the kit is kept in the repository.

  mkcases.py kitcopy KIT KITCELL OUT NAME ORIENT [MOVE]
      OUT holds cell NAME with KITCELL's diff 65/20, tap 65/44, poly 66/20 and
      met1 68/20 shapes (flattened), in orientation ORIENT (R0 R90 R180 R270
      MX M45 MY M135), its boundary's lower-left corner moved to 0,0, with
      that boundary on 236/0.
      MOVE "LAYER:DX" (nm) shifts the first shape of that layer (in the
      kit cell's own order) by DX in x: a case just off the kit cell.
  mkcases.py rows KIT CELL_A CELL_B OUT NAME ROW [MOVE_A] [MOVE_B]
      a double-height NAME: CELL_A in the lower row (R0), CELL_B flipped (MX) in
      the upper row, ROW um a row; MOVE_A / MOVE_B as above, "-" for none.
  mkcases.py synth OUT_KIT OUT_CELL ORDER NEAR
      a synthetic kit of two cells P and Q (rectangles written here, no kit
      geometry), in ORDER "PQ" or "QP", and OUT_CELL: cell NAME
      brthold__th23st_1 that is P or Q (NEAR) with one met1 rectangle moved
      by 10 nm, so its closest kit cell is NEAR, the other is far.
"""
import sys
import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]
NAMES = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "met1": (68, 20)}
ORIENTS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180,
           "R270": db.Trans.R270, "MX": db.Trans.M0, "M45": db.Trans.M45,
           "MY": db.Trans.M90, "M135": db.Trans.M135}


def kit_shapes(kly, name, move):
    c = kly.cell(name)
    if c is None:
        raise SystemExit("no kit cell %s" % name)
    bl = kly.find_layer(236, 0)
    box = c.bbox_per_layer(bl) if bl is not None else c.bbox()
    mlayer, dx = None, 0
    if move and move != "-":
        mname, d = move.split(":")
        mlayer, dx = NAMES[mname], int(d)
    out = {}
    for ld in LAYERS:
        li = kly.find_layer(*ld)
        polys = []
        if li is not None:
            it = c.begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_box() or it.shape().is_polygon() or it.shape().is_path():
                    polys.append(it.shape().polygon.transformed(it.trans()))
                it.next()
        if ld == mlayer:
            if not polys:
                raise SystemExit("no shape on %s to move" % (ld,))
            polys[0] = polys[0].moved(dx, 0)
        out[ld] = polys
    return out, box


def put(ly, cell, shapes, trans):
    for ld, polys in shapes.items():
        li = ly.layer(*ld)
        for p in polys:
            cell.shapes(li).insert(p.transformed(trans))


def kitcopy(kit, kcell, out, name, orient, move=None):
    kly = db.Layout()
    kly.read(kit)
    shapes, box = kit_shapes(kly, kcell, move)
    ly = db.Layout()
    ly.dbu = kly.dbu
    c = ly.create_cell(name)
    t = ORIENTS[orient]
    tb = t * box
    tt = db.Trans(-tb.left, -tb.bottom) * t
    put(ly, c, shapes, tt)
    # the kit cell's boundary (236/0) goes with it, as a copy would carry it
    c.shapes(ly.layer(236, 0)).insert(box.transformed(tt))
    ly.write(out)


def rows(kit, a, b, out, name, row, move_a="-", move_b="-"):
    kly = db.Layout()
    kly.read(kit)
    sa, boxa = kit_shapes(kly, a, move_a)
    sb, boxb = kit_shapes(kly, b, move_b)
    if boxa.width() != boxb.width():
        raise SystemExit("%s and %s differ in width" % (a, b))
    r = round(float(row) / kly.dbu)
    ly = db.Layout()
    ly.dbu = kly.dbu
    c = ly.create_cell(name)
    put(ly, c, sa, db.Trans(-boxa.left, -boxa.bottom))
    # MX maps the row 0..r onto -r..0; moved up by 2r it lies on r..2r
    put(ly, c, sb, db.Trans(-boxb.left, 2 * r + boxb.bottom) * db.Trans.M0)
    ly.write(out)


def synth(out_kit, out_cell, order, near):
    # two cells, 2.76 x 2.72 um, on the compared layers; they differ in every layer
    cells = {
        "P": {(65, 20): [(200, 300, 1000, 900), (1500, 300, 2400, 900)],
              (66, 20): [(500, 100, 650, 2600)],
              (68, 20): [(0, -240, 2760, 240), (0, 2480, 2760, 2960), (300, 1200, 900, 1500)]},
        "Q": {(65, 20): [(200, 1500, 1000, 2400), (1500, 1500, 2400, 2400)],
              (66, 20): [(1800, 100, 1950, 2600)],
              (68, 20): [(0, -240, 2760, 240), (0, 2480, 2760, 2960), (1500, 1000, 2500, 1800)]},
    }
    ly = db.Layout()
    ly.dbu = 0.001
    bl = ly.layer(236, 0)
    for n in order:
        c = ly.create_cell("synthetic_" + n)
        c.shapes(bl).insert(db.Box(0, 0, 2760, 2720))
        for ld, rects in cells[n].items():
            for r in rects:
                c.shapes(ly.layer(*ld)).insert(db.Box(*r))
    ly.write(out_kit)
    ly2 = db.Layout()
    ly2.dbu = 0.001
    c = ly2.create_cell("brthold__th23st_1")
    for ld, rects in cells[near].items():
        for i, r in enumerate(rects):
            b = db.Box(*r)
            if ld == (68, 20) and i == 2:
                b = b.moved(10, 0)
            c.shapes(ly2.layer(*ld)).insert(b)
    ly2.write(out_cell)


if __name__ == "__main__":
    cmd, args = sys.argv[1], sys.argv[2:]
    {"kitcopy": kitcopy, "rows": rows, "synth": synth}[cmd](*args)
