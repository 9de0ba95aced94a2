"""The steps the KLayout checks share (scripts/lef/pinshapes.py,
scripts/lef/lefcover.py, scripts/lib/gdsbox.py): importing klayout.db,
opening one cell of a GDS, and reading a file of whitespace-separated rows.
Each failure is raised as Unreadable with the message the calling tool
prints before it exits 2 (its check cannot run)."""
import sys


class Unreadable(Exception):
    pass


def klayout_db(tool):
    """klayout.db, or exit 2 with TOOL's message when it cannot be imported."""
    try:
        import klayout.db as db
    except ImportError as e:
        print("%s: cannot import klayout.db: %s" % (tool, e))
        sys.exit(2)
    return db


def open_cell(db, tool, gds, cname):
    """(layout, cell) of cell CNAME in GDS."""
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        raise Unreadable("%s: cannot read %s: %s" % (tool, gds, e))
    cell = ly.cell(cname)
    if cell is None:
        raise Unreadable("%s: no cell %s in %s" % (tool, cname, gds))
    return ly, cell


def rows(tool, path, nfields):
    """The non-empty lines of PATH split on white space, each of NFIELDS words."""
    out = []
    try:
        with open(path) as f:
            for ln in f:
                w = ln.split()
                if not w:
                    continue
                if len(w) != nfields:
                    raise ValueError("line not read: %r" % ln)
                out.append(w)
    except Exception as e:
        raise Unreadable("%s: cannot read %s: %s" % (tool, path, e))
    return out
