#!/usr/bin/env python3
# ----------------------------------------------------------------------
# kit_template.py    check the skelc row template against a cell library GDS
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/kit_template.py --values FILE --gds GDS [--strict]
#
# FILE is the output of tests/template_values.tcl ("name value" lines, um).
# Every cell of GDS that has a prBoundary shape (boundary_layer, 189/4) is
# checked; cells without one are skipped and counted.  The boundary gives
# the cell width W.
#
# Exact rules (to the 1 nm grid, on the merged shapes of each layer):
#   * Metal1 8/0 rails: the band x 0..W, y -rail..+rail (VSS) and
#     row_height -rail..+rail (VDD) is fully covered; on the outer side of
#     the rail's inner edge Metal1 is exactly that band (nothing past the
#     outer edge or past x = 0 and x = W); just inside the inner edge Metal1
#     no longer covers the full width.  Device Metal1 that joins the rail
#     from the inside is allowed.
#   * Activ 1/0 tie diffusion: the same rule with tie_half_height.
#   * Cont 6/0 tie contacts: the contacts overlapping each rail band are
#     exactly tie_cut squares centred on the rail at
#     x = tie_cut_first_x + n * tie_cut_pitch, for every n whose square fits
#     in 0..W.
#   * prBoundary: one box (0,0;W,row_height), W a multiple of site_width.
# Measured, and checked as ranges (the template value must lie in
# min..max over all checked cells):
#   nwell_bottom, nwell_top, nwell_side (both sides), psd_pmos_bottom,
#   psd_pmos_top, psd_tie_half_height (both edges), psd_side (both sides of
#   both pSD strips).  NWell and pSD are measured by the extent of the
#   merged shapes, so a notched NWell (sg13g2_dlhq_1) counts by its lowest
#   edge.
#
# A kit cell that breaks an exact rule is not hidden by a tolerance: it is
# listed in KIT_DEVIATIONS with the exact geometry found, printed on every
# run, and only that exact geometry is accepted (--strict fails it).
#
# Exit 0: all checks pass (one-line summary on stdout, last line).
# Exit 1: a check failed (every failing cell and item is listed).
# Exit 2: bad arguments, missing or unreadable values file or GDS, or a GDS
#         with no cell that has a boundary.

import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError as exc:  # pragma: no cover - environment problem
    sys.stderr.write("kit_template: cannot import klayout.db: %s\n" % exc)
    sys.exit(2)

METAL1 = (8, 0)
ACTIV = (1, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)

BIG = 10 ** 9

REQUIRED = [
    "site_width", "row_height", "rail_half_height", "tie_half_height",
    "tie_cut", "tie_cut_first_x", "tie_cut_pitch", "nwell_bottom",
    "nwell_top", "nwell_side", "psd_pmos_bottom", "psd_pmos_top",
    "psd_tie_half_height", "psd_side", "boundary_layer",
]

# Exact-rule breaks found in the kit's own cells (sg13g2_stdcell.gds), each
# accepted only with the exact detail recorded here (anything else about the
# same cell and item, or any other cell, still fails):
# * sg13g2_nor3_2: its VSS rail Metal1 polygon is drawn to x = 4.325 while
#   the prBoundary (and its Metal1 pin 8/2) ends at x = 4.320, so 5 nm of
#   the rail lie outside the cell.
# * sg13g2_a21oi_1: its VDD tie has a single contact, at x = 2.16; the four
#   at 0.24, 0.72, 1.20 and 1.68 are not drawn (its VSS tie has all five).
# * sg13g2_einvn_8: both ties stop at x = 9.84; the contact at x = 10.32,
#   which fits in the 10.56 um cell, is not drawn on either rail.
KIT_DEVIATIONS = {
    ("sg13g2_nor3_2", "VSS rail Metal1"):
        "Metal1 outside the rail band: (4320,-220;4320,220;4325,220;4325,-220)",
    ("sg13g2_a21oi_1", "VDD tie Cont"):
        "missing at x = 0.240 0.720 1.200 1.680",
    ("sg13g2_einvn_8", "VSS tie Cont"):
        "missing at x = 10.320",
    ("sg13g2_einvn_8", "VDD tie Cont"):
        "missing at x = 10.320",
}


class InputError(Exception):
    pass


def um(v_dbu):
    return "%.3f" % (v_dbu / 1000.0)


def read_values(path):
    if not os.path.isfile(path):
        raise InputError("values file '%s' not found" % path)
    values = {}
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            values[words[0]] = words[1:]
    missing = [k for k in REQUIRED if k not in values]
    if missing:
        raise InputError("values file '%s' lacks %s" % (path, " ".join(missing)))
    out = {}
    for k in REQUIRED:
        w = values[k]
        try:
            if k == "boundary_layer":
                if len(w) != 2:
                    raise ValueError
                out[k] = (int(w[0]), int(w[1]))
            else:
                if len(w) != 1:
                    raise ValueError
                out[k] = float(w[0])
        except ValueError:
            raise InputError("values file '%s': bad value for %s: '%s'"
                             % (path, k, " ".join(w)))
    return out


def to_dbu(name, value_um, dbu):
    """Template value in um -> integer database units; must be on grid."""
    v = value_um / dbu
    n = int(round(v))
    if abs(v - n) > 1e-6:
        raise InputError("template value %s = %s um is not on the %g um grid"
                         % (name, value_um, dbu))
    return n


def read_gds(path):
    if not os.path.exists(path):
        raise InputError("GDS '%s' not found" % path)
    if not os.path.isfile(path):
        raise InputError("GDS '%s' is not a file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # klayout raises RuntimeError on bad streams
        raise InputError("cannot read GDS '%s': %s"
                         % (path, str(exc).strip().splitlines()[0]))
    if layout.cells() == 0:
        raise InputError("GDS '%s' holds no cell" % path)
    return layout


def region(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def full_width_interval(reg, width, yc, ylo, yhi):
    """The y interval around yc over which reg covers all of x 0..width,
    searched inside ylo..yhi; None when reg does not cover the full width
    at yc."""
    uncovered = db.Region(db.Box(0, ylo, width, yhi)) - reg
    lo, hi = ylo, yhi
    for poly in uncovered.each():
        bb = poly.bbox()
        if bb.bottom < yc < bb.top:
            return None
        if bb.top <= yc:
            lo = max(lo, bb.top)
        if bb.bottom >= yc:
            hi = min(hi, bb.bottom)
    return lo, hi


def region_text(reg):
    return "; ".join(str(p).split(" props=")[0] for p in reg.each())


def check_band(reg, width, height, yc, half, outer_below, layer, band, label,
               problems):
    """Exact check of one full-width band (rail or tie diffusion)."""
    expected = db.Box(0, yc - half, width, yc + half)
    span = full_width_interval(reg, width, yc, yc - height // 2,
                               yc + height // 2)
    if span is None:
        problems.append((label, "no full-width shape at y = %s" % um(yc)))
        return
    lo, hi = span
    if (lo, hi) != (yc - half, yc + half):
        problems.append((label, "full-width band y %s..%s, expected %s..%s"
                         % (um(lo), um(hi), um(yc - half), um(yc + half))))
        return
    if outer_below:
        outer = db.Box(-BIG, -BIG, BIG, yc + half)
    else:
        outer = db.Box(-BIG, yc - half, BIG, BIG)
    extra = (reg & db.Region(outer)) - db.Region(expected)
    if not extra.is_empty():
        problems.append((label, "%s outside the %s band: %s"
                         % (layer, band, region_text(extra))))


def check_contacts(cont, width, yc, rail_half, cut, first_x, pitch, label,
                   problems):
    band = db.Region(db.Box(-BIG, yc - rail_half, BIG, yc + rail_half))
    found = set()
    odd = []
    for poly in cont.interacting(band).each():
        bb = poly.bbox()
        if not poly.is_box() or bb.width() != cut or bb.height() != cut:
            odd.append(str(poly).split(" props=")[0])
        else:
            found.add((bb.center().x, bb.center().y))
    expected = set()
    x = first_x
    while x + cut // 2 <= width:
        if x - cut // 2 >= 0:
            expected.add((x, yc))
        x += pitch
    missing = sorted(expected - found)
    extra = sorted(found - expected)
    if odd:
        problems.append((label, "contacts that are not %s um squares: %s"
                         % (um(cut), "; ".join(odd))))
    if missing:
        problems.append((label, "missing at x = %s"
                         % " ".join(um(p[0]) for p in missing)))
    if extra:
        problems.append((label, "unexpected at %s"
                         % " ".join("(%s,%s)" % (um(p[0]), um(p[1]))
                                    for p in extra)))


def check_cell(layout, cell, bnd_li, t, measures):
    """Returns (problems, width); problems is a list of (item, detail)."""
    problems = []
    bnd = db.Region(cell.begin_shapes_rec(bnd_li)).merged()
    H = t["row_height"]
    bb = bnd.bbox()
    W = bb.right
    if bnd.count() != 1 or not next(iter(bnd.each())).is_box() \
            or bb.left != 0 or bb.bottom != 0 or bb.top != H:
        problems.append(("prBoundary", "%s, expected one box (0,0;W,%d)"
                         % (region_text(bnd), H)))
        if bb.width() <= 0:
            return problems, W
    if W % t["site_width"] != 0:
        problems.append(("prBoundary", "width %s um is not a multiple of %s"
                         % (um(W), um(t["site_width"]))))

    m1 = region(layout, cell, METAL1)
    act = region(layout, cell, ACTIV)
    cont = region(layout, cell, CONT)
    nw = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)

    for name, yc, below in (("VSS", 0, True), ("VDD", H, False)):
        check_band(m1, W, H, yc, t["rail_half_height"], below, "Metal1",
                   "rail", name + " rail Metal1", problems)
        check_band(act, W, H, yc, t["tie_half_height"], below, "Activ",
                   "tie", name + " tie Activ", problems)
        check_contacts(cont, W, yc, t["rail_half_height"], t["tie_cut"],
                       t["tie_cut_first_x"], t["tie_cut_pitch"],
                       name + " tie Cont", problems)

    def measure(item, value):
        measures.setdefault(item, []).append((value, cell.name))

    if nw.is_empty():
        problems.append(("NWell", "no NWell 31/0"))
    else:
        nb = nw.bbox()
        measure("nwell_bottom", nb.bottom)
        measure("nwell_top", nb.top)
        measure("nwell_side", -nb.left)
        measure("nwell_side", nb.right - W)

    tie, pmos = [], []
    for poly in psd.each():
        pb = poly.bbox()
        if pb.bottom <= 0 <= pb.top:
            tie.append(pb)
        elif pb.top > H // 2:
            pmos.append(pb)
    if not tie:
        problems.append(("pSD", "no pSD 14/0 strip across the substrate tie"))
    if not pmos:
        problems.append(("pSD", "no pSD 14/0 strip over the PMOS"))
    if tie:
        tb = tie[0]
        for b in tie[1:]:
            tb = tb + b
        measure("psd_tie_half_height", -tb.bottom)
        measure("psd_tie_half_height", tb.top)
        measure("psd_side", -tb.left)
        measure("psd_side", tb.right - W)
    if pmos:
        pb = pmos[0]
        for b in pmos[1:]:
            pb = pb + b
        measure("psd_pmos_bottom", pb.bottom)
        measure("psd_pmos_top", pb.top)
        measure("psd_side", -pb.left)
        measure("psd_side", pb.right - W)
    return problems, W


RANGED = ["nwell_bottom", "nwell_top", "nwell_side", "psd_pmos_bottom",
          "psd_pmos_top", "psd_tie_half_height", "psd_side"]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--values", required=True,
                    help="output of tests/template_values.tcl")
    ap.add_argument("--gds", required=True, help="cell library GDS")
    ap.add_argument("--strict", action="store_true",
                    help="fail the listed kit deviations too")
    args = ap.parse_args(argv)

    try:
        values = read_values(args.values)
        layout = read_gds(args.gds)
        dbu = layout.dbu
        t = {k: to_dbu(k, v, dbu) for k, v in values.items()
             if k != "boundary_layer"}
        for k in ("site_width", "row_height", "rail_half_height",
                  "tie_half_height", "tie_cut", "tie_cut_pitch"):
            if t[k] <= 0:
                raise InputError("template value %s = %s um must be positive"
                                 % (k, values[k]))
    except InputError as exc:
        sys.stderr.write("kit_template: error: %s\n" % exc)
        return 2

    bl = values["boundary_layer"]
    bnd_li = layout.find_layer(bl[0], bl[1])
    checked, skipped = [], []
    for cell in layout.each_cell():
        if bnd_li is None or cell.bbox_per_layer(bnd_li).empty():
            skipped.append(cell.name)
        else:
            checked.append(cell)
    if skipped:
        print("kit_template: skipped %d cell(s) with no prBoundary %d/%d: %s"
              % (len(skipped), bl[0], bl[1], " ".join(sorted(skipped))))
    else:
        print("kit_template: skipped 0 cells (every cell has a prBoundary "
              "%d/%d)" % bl)
    if not checked:
        sys.stderr.write("kit_template: error: GDS '%s' holds no cell with a "
                         "prBoundary %d/%d\n" % (args.gds, bl[0], bl[1]))
        return 2

    failures = []
    listed = []
    measures = {}
    for cell in checked:
        problems, _ = check_cell(layout, cell, bnd_li, t, measures)
        for item, detail in problems:
            known = KIT_DEVIATIONS.get((cell.name, item))
            if known == detail and not args.strict:
                listed.append((cell.name, item, detail))
            else:
                failures.append((cell.name, item, detail))

    range_text = []
    for item in RANGED:
        vals = measures.get(item)
        if not vals:
            failures.append(("template", item, "no kit cell to measure it on"))
            continue
        lo = min(vals)
        hi = max(vals)
        tv = t[item]
        range_text.append("%s %s..%s" % (item, um(lo[0]), um(hi[0])))
        print("kit_template: range %-19s %s..%s um (min %s, max %s), "
              "template %s" % (item, um(lo[0]), um(hi[0]), lo[1], hi[1],
                               um(tv)))
        if not lo[0] <= tv <= hi[0]:
            failures.append(("template", item,
                             "%s um outside the kit range %s..%s um"
                             % (um(tv), um(lo[0]), um(hi[0]))))

    checked_names = set(c.name for c in checked)
    seen = set((n, i) for n, i, _ in listed)
    for (name, item) in sorted(KIT_DEVIATIONS):
        if name in checked_names and (name, item) not in seen \
                and not any(f[:2] == (name, item) for f in failures):
            print("kit_template: NOTE listed kit deviation %s: %s not found "
                  "(kit fixed? drop it from KIT_DEVIATIONS)" % (name, item))

    for name, item, detail in listed:
        print("kit_template: KIT DEVIATION (listed, not loosened) %s: %s: %s"
              % (name, item, detail))

    if failures:
        for name, item, detail in failures:
            print("kit_template: FAIL %s: %s: %s" % (name, item, detail))
        cells = sorted(set(f[0] for f in failures))
        print("kit_template: FAIL %d item(s) in %d cell(s)/template of %d "
              "checked: %s" % (len(failures), len(cells), len(checked),
                               " ".join(cells)))
        return 1

    print("kit_template: PASS %d cells checked, %d skipped, %d listed kit "
          "deviation(s); ranges (um) %s"
          % (len(checked), len(skipped), len(listed), ", ".join(range_text)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
