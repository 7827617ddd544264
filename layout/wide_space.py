"""The kit's wide-line space rules, M1.e, M1.f and Mn.e, Mn.f on Metal2-Metal5, measured edge
against edge with no shielding, on a drawn GDS.

The kit's deck (ihp-sg13g2.drc, which signoff's drc check runs) measures each rule as a separation
of the metal from its own wide part (the metal sized in and out by half the width bar). With
KLayout's default shielding the wide part's edge, lying on the metal's own edge, screens the line
across the gap, so a gap between two wide lines is not reported: two 14.06 um Metal5 plates 0.21 um
apart read clean in it. This script makes the same separation, from the same rule values (read
from the kit's rule table), with shielding off, and counts each gap once (its edge pairs merged).

usage: python3 layout/wide_space.py GDS [TOPCELL]
exit 0: no violation; 1: violations, listed; 2: the check could not run (no file, an unreadable
file, no such cell, no metal in it, or a rule missing from the kit's table).
"""
import json
import os
import sys

import klayout.db as db

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}


def rules(table):
    """{(metal, 'e' or 'f'): (space, wider than, run over)} in um, from the kit's table."""
    out = {}
    for m in METALS:
        key = "M1" if m == "M1" else "Mn"
        for r in ("e", "f"):
            k = "%s_%s" % (key, r)
            out[m, r] = tuple(float(table[x]) for x in (k, k + "_w", k + "_cr"))
    return out


def check(path, top=None, table=None):
    """{(metal, rule): [marker centres (x, y) in um]}; raises ValueError if it can't check."""
    if table is None:
        src = os.path.join(os.environ.get("PDK_ROOT", ""), TABLE)
        if not os.path.isfile(src):
            raise ValueError("no rule table at %s" % src)
        table = json.load(open(src))
    try:
        bars = rules(table.get("drc_rules", table))
    except KeyError as e:
        raise ValueError("rule %s missing from the kit's table" % e)
    if not os.path.isfile(path):
        raise ValueError("no layout at %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise ValueError("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    cell = ly.cell(top) if top else (ly.top_cell() if len(ly.top_cells()) == 1 else None)
    if cell is None:
        raise ValueError("no cell %s in %s" % (top or "(one top cell)", path))
    dbu, found, out = ly.dbu, 0, {}
    for m, ld in METALS.items():
        li = ly.find_layer(*ld)
        metal = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        metal.merge()
        found += metal.count()
        for r in ("e", "f"):
            space, wide, run = (round(v / dbu) for v in bars[m, r])
            part = metal.sized(-wide // 2).sized(wide // 2)   # parts wider than the bar
            pairs = metal.separation_check(part, space, min_projection=run + 1, shielded=False)
            marks = pairs.polygons(1).merged()
            out[m, r] = sorted((round(p.bbox().center().x * dbu, 3), round(p.bbox().center().y * dbu, 3))
                               for p in marks.each())
    if not found:
        raise ValueError("no Metal1-Metal5 shapes in %s of %s" % (cell.name, path))
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print(next(l for l in __doc__.splitlines() if l.startswith("usage:")), file=sys.stderr)
        return 2
    try:
        found = check(argv[1], argv[2] if len(argv) > 2 else None)
    except ValueError as e:
        print("wide_space: can't check: %s" % e, file=sys.stderr)
        return 2
    bad = 0
    for (m, r), marks in found.items():
        if marks:
            bad += len(marks)
            more = " and %d more" % (len(marks) - 3) if len(marks) > 3 else ""
            print("wide_space: %s.%s: %d at %s%s" % (m, r, len(marks), ", ".join(
                "(%.3f, %.3f)" % xy for xy in marks[:3]), more))
    print("wide_space: %s: %s" % (argv[1], "%d violations" % bad if bad else
                                 "no violation of M1.e, M1.f, Mn.e or Mn.f on Metal1-Metal5"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
