#!/usr/bin/env python3
"""XOR of a cell's diffusion, poly and met1 against every cell of a kit GDS.

Run with the python that has the klayout module ($PYTHON_EXE):
  $PYTHON_EXE scripts/klayout/xor.py --gds CELL.gds --cell NAME --kit KIT.gds
        [--row 2.72] [--report FILE]

Layers compared (the kit's GDS numbers): diff 65/20, poly 66/20, met1 68/20.
A kit cell is "equal" when the XOR is empty on all three. tap 65/44 is read
and its XOR area reported for the closest match, but it is not part of the
verdict (a copy of a kit cell with other taps is still a copy).

Placements compared, each in all 8 orientations (R0 R90 R180 R270 and the four
mirrors), the kit cell's boundary box moved so its lower-left corner lies on
the placement box's lower-left corner:
  full   the whole cell (box: 0,0 .. width,height)
  rowN   row N of the cell (box: 0,N*row .. width,(N+1)*row), both the cell's
         and the kit cell's shapes cut to that box, so a double-height cell
         cannot hide a single-height kit cell in one row.
A box is the boundary layer 236/0 (or 235/4) when the cell has one, else the
bounding box of the compared layers with y from 0 to rows*row for the cell.

Exit 0: no kit cell is equal. Exit 1: some kit cell is equal. Exit 2: the check
could not run (missing or unreadable file, no such cell, a compared layer empty
in the cell, no kit cell read). The report names the closest kit cell (least
total XOR area over the three layers) with its placement and areas.
"""
import argparse
import sys
import time

try:
    import klayout.db as db
except ImportError as e:  # a missing module is a failure, never a pass
    print("xor: cannot import klayout.db: %s" % e)
    sys.exit(2)

LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("met1", 68, 20)]
INFO_LAYERS = [("tap", 65, 44)]
BOUNDARY = [(236, 0), (235, 4)]
ORIENTS = [("R0", db.Trans.R0), ("R90", db.Trans.R90), ("R180", db.Trans.R180),
           ("R270", db.Trans.R270), ("MX", db.Trans.M0), ("M45", db.Trans.M45),
           ("MY", db.Trans.M90), ("M135", db.Trans.M135)]
NM = 0.001  # all geometry is compared on a 1 nm grid


class Fail(Exception):
    pass


def regions(layout, cell, specs):
    """Merged region a layer (1 nm units), from the cell and its subcells."""
    out = {}
    scale = layout.dbu / NM
    for name, l, d in specs:
        li = layout.find_layer(l, d)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if abs(scale - 1.0) > 1e-9:
                r = r.transformed(db.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def boundary(layout, cell, regs):
    scale = layout.dbu / NM
    for l, d in BOUNDARY:
        li = layout.find_layer(l, d)
        if li is not None:
            b = cell.dbbox_per_layer(li)
            if not b.empty():
                return db.Box(round(b.left / NM), round(b.bottom / NM),
                              round(b.right / NM), round(b.top / NM)), True
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    return box, False


def area_um2(region):
    return region.area() * NM * NM


def compare(target, kit, kit_box, place_box, clip, names, best=None):
    """XOR areas a layer (of names) for each orientation of the kit cell placed
    at place_box. target: the cell's regions, already cut to place_box when clip.
    best: a list holding the least total XOR area found so far; an orientation
    whose lower bound (the sum over layers of |area(cell) - area(kit cell)|,
    which no XOR can undercut) is above zero and not below it is skipped, so
    neither the least area nor an empty XOR can be missed. Returns a list of
    (orientation, areas) for those computed, and the number skipped."""
    res, skipped = [], 0
    tarea = {n: target[n].area() for n in names}
    karea = {n: kit[n].area() for n in names}
    for oname, rot in ORIENTS:
        tb = rot * kit_box
        tt = db.Trans(place_box.left - tb.left, place_box.bottom - tb.bottom) * rot
        ks = {}
        for name in names:
            k = kit[name].transformed(tt)
            if clip:
                k = k & db.Region(place_box)
            ks[name] = k
        if best is not None and best:
            lb = sum(abs(tarea[n] - (ks[n].area() if clip else karea[n])) for n in names) * NM * NM
            if lb > 0 and lb >= best[0]:
                skipped += 1
                continue
        areas = {n: area_um2(target[n] ^ ks[n]) for n in names}
        if best is not None:
            tot = sum(areas.values())
            if not best or tot < best[0]:
                best[:] = [tot]
        res.append((oname, areas))
    return res, skipped


def closest(results):
    """The entry with the least total XOR area over the verdict layers.
    results: list of dicts with keys cell, place, orient, areas. Ties keep the
    first. Returns None for an empty list."""
    best = None
    for r in results:
        tot = sum(r["areas"][n] for n, _, _ in LAYERS)
        if best is None or tot < best[0]:
            best = (tot, r)
    return None if best is None else best[1]


def total(r):
    return sum(r["areas"][n] for n, _, _ in LAYERS)


def run(args):
    t0 = time.time()
    ly = db.Layout()
    try:
        ly.read(args.gds)
    except Exception as e:
        raise Fail("cannot read %s: %s" % (args.gds, e))
    cell = ly.cell(args.cell)
    if cell is None:
        raise Fail("no cell %s in %s" % (args.cell, args.gds))
    tgt = regions(ly, cell, LAYERS + INFO_LAYERS)
    for name, _, _ in LAYERS:
        if tgt[name].is_empty():
            raise Fail("cell %s has no %s shapes" % (args.cell, name))
    box, has_b = boundary(ly, cell, {n: tgt[n] for n, _, _ in LAYERS})
    row = round(args.row / NM)
    if not has_b:
        # no boundary layer: x from the compared layers, y from 0 to whole rows
        nrows = max(1, round(box.top / row))
        box = db.Box(box.left, 0, box.right, nrows * row)
    nrows = max(1, round(box.height() / row))
    places = [("full", box, False)]
    if nrows > 1:
        for i in range(nrows):
            places.append(("row%d" % i, db.Box(box.left, box.bottom + i * row,
                                              box.right, box.bottom + (i + 1) * row), True))

    kly = db.Layout()
    try:
        kly.read(args.kit)
    except Exception as e:
        raise Fail("cannot read kit GDS %s: %s" % (args.kit, e))
    # the cell's regions a placement (cut to the row box for rows)
    ptargets = {}
    for pname, pbox, clip in places:
        ptargets[pname] = {n: (r & db.Region(pbox)) if clip else r for n, r in tgt.items()}
    verdict_names = [n for n, _, _ in LAYERS]
    results, nkit, nfallback, nskip = [], 0, 0, 0
    kitregs = {}
    best_so_far = []
    for kc in kly.each_cell():
        kr = regions(kly, kc, LAYERS + INFO_LAYERS)
        if all(kr[n].is_empty() for n, _, _ in LAYERS):
            continue
        kbox, kb = boundary(kly, kc, {n: kr[n] for n, _, _ in LAYERS})
        nfallback += 0 if kb else 1
        nkit += 1
        kitregs[kc.name] = (kr, kbox)
        for pname, pbox, clip in places:
            res, sk = compare(ptargets[pname], kr, kbox, pbox, clip, verdict_names, best_so_far)
            nskip += sk
            for oname, areas in res:
                results.append({"cell": kc.name, "place": pname, "orient": oname,
                                "areas": areas})
    if nkit == 0:
        raise Fail("no kit cell with %s shapes in %s" %
                   ("/".join(n for n, _, _ in LAYERS), args.kit))

    equal = [r for r in results if all(r["areas"][n] == 0 for n, _, _ in LAYERS)]
    best = closest(results)
    # the reported-only layers, for the closest placement
    kr, kbox = kitregs[best["cell"]]
    pl = [p for p in places if p[0] == best["place"]][0]
    for oname, areas in compare(ptargets[pl[0]], kr, kbox, pl[1], pl[2],
                                [n for n, _, _ in INFO_LAYERS])[0]:
        if oname == best["orient"]:
            best["areas"].update(areas)
    lines = []
    lines.append("xor: cell %s (%s), box %.3f x %.3f um (%s), %d row(s) of %.3f um; "
                 "placements %s"
                 % (args.cell, args.gds, box.width() * NM, box.height() * NM,
                    "its boundary layer" if has_b else "no boundary layer: x from its shapes",
                    nrows, args.row, " ".join(p[0] for p in places)))
    lines.append("xor: layers in the verdict: %s; reported only: %s"
                 % (", ".join("%s %d/%d" % x for x in LAYERS),
                    ", ".join("%s %d/%d" % x for x in INFO_LAYERS)))
    lines.append("xor: %d kit cells with shapes on those layers read from %s "
                 "(%d without a boundary layer: box from their shapes); %d placements XORed, "
                 "%d skipped by the area bound" % (nkit, args.kit, nfallback, len(results), nskip))
    lines.append("closest: %s place=%s orient=%s xor_area_um2=%.6f (%s; tap %.6f)"
                 % (best["cell"], best["place"], best["orient"], total(best),
                    " ".join("%s=%.6f" % (n, best["areas"][n]) for n, _, _ in LAYERS),
                    best["areas"]["tap"]))
    for r in equal:
        lines.append("EQUAL: %s place=%s orient=%s (XOR empty on %s)"
                     % (r["cell"], r["place"], r["orient"],
                        ", ".join(n for n, _, _ in LAYERS)))
    verdict = "FAIL (%d equal placements of %d kit cells)" % (
        len(equal), len({r["cell"] for r in equal})) if equal else "PASS (no kit cell equal)"
    lines.append("XOR verdict: %s, %.1f s" % (verdict, time.time() - t0))
    text = "\n".join(lines)
    print(text)
    if args.report:
        with open(args.report, "w") as f:
            f.write(text + "\n")
    return 1 if equal else 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit", required=True)
    ap.add_argument("--row", type=float, default=2.72)
    ap.add_argument("--report")
    args = ap.parse_args()
    try:
        return run(args)
    except Fail as e:
        print("xor: %s" % e)
        print("XOR verdict: FAIL (could not run)")
        return 2
    except Exception as e:  # any crash is a failure
        print("xor: crashed: %r" % e)
        print("XOR verdict: FAIL (crashed)")
        return 2


if __name__ == "__main__":
    sys.exit(main())
