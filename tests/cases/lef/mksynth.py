#!/usr/bin/env python3
"""Writes a small synthetic GDS for the pin-on-shape checker's tests
(tests/t_lef.tcl), built at test time under build/. Shapes written here, no kit
geometry. Cell "syn", 1 nm units:
  li1 67/20: A 0.2..0.5 x 0.5..1.5 (text A on 67/5); B 1.0..1.3 x 0.5..1.5
      (text B on 67/16); U 1.6..1.9 x 0.5..1.5 (no text of its own)
  mcon 67/44 1.65..1.82 x 1.2..1.37 joins U to met1 M 1.6..1.9 x 1.1..1.5
      (text C on 68/5): U is on net C through the contact
  met1 68/20: rail 0..2.3 x -0.24..0.24 (text VGND on 68/5)
  nwell 64/20: -0.19..2.49 x 1.9..2.9 (text VPB on 64/5)
  pwell text VNB on 64/59 at 0.3,0.0; boundary 235/4: 0..2.3 x 0..2.72
  usage: mksynth.py OUT.gds [noboundary|twoboundaries]
  (noboundary: no shape on 235/4; twoboundaries: a second one, 2.3..2.76 x
  0..2.72, for the boundary reader's tests, scripts/lib/gdsbox.py)
"""
import sys
import klayout.db as db


def main(out, variant=""):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("syn")

    def box(l, d, x1, y1, x2, y2):
        c.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))

    def text(l, d, s, x, y):
        c.shapes(ly.layer(l, d)).insert(db.Text(s, db.Trans(round(x / ly.dbu), round(y / ly.dbu))))

    box(67, 20, 0.2, 0.5, 0.5, 1.5); text(67, 5, "A", 0.35, 1.0)
    box(67, 20, 1.0, 0.5, 1.3, 1.5); text(67, 16, "B", 1.15, 1.0)
    box(67, 20, 1.6, 0.5, 1.9, 1.5)
    box(67, 44, 1.65, 1.2, 1.82, 1.37)
    box(68, 20, 1.6, 1.1, 1.9, 1.5); text(68, 5, "C", 1.75, 1.3)
    box(68, 20, 0.0, -0.24, 2.3, 0.24); text(68, 5, "VGND", 0.5, 0.0)
    box(64, 20, -0.19, 1.9, 2.49, 2.9); text(64, 5, "VPB", 0.5, 2.5)
    text(64, 59, "VNB", 0.3, 0.0)
    if variant != "noboundary":
        box(235, 4, 0.0, 0.0, 2.3, 2.72)
    if variant == "twoboundaries":
        box(235, 4, 2.3, 0.0, 2.76, 2.72)
    if variant not in ("", "noboundary", "twoboundaries"):
        raise SystemExit("unknown variant %s" % variant)
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
