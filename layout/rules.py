# ------------------------------------------------------------------------------
# rules.py : LU.b and wide-line spacing measured on a GDS
# ------------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/rules.py [--netlist CELLS.spice] CELL.gds [CELL.gds ...]
# Prints name = value figures over all files; exits 1 on a file it can't read.

import math
import os
import sys

import numpy as np
import klayout.db as db

# ------------------------------------------------------------------------------
# Layers, from the kit's layer map and DRC deck (libs.tech/klayout)
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)

# name, layer, wide above (um), run above (um), space (um)
WIDE_RULES = [
    ("m1",       (8, 0),   0.30,  1.0, 0.22),
    ("m1_10",    (8, 0),   10.0, 10.0, 0.60),
    ("m2",       (10, 0),  0.39,  1.0, 0.24),
    ("m2_10",    (10, 0),  10.0, 10.0, 0.60),
    ("m3",       (30, 0),  0.39,  1.0, 0.24),
    ("m3_10",    (30, 0),  10.0, 10.0, 0.60),
    ("m4",       (50, 0),  0.39,  1.0, 0.24),
    ("m4_10",    (50, 0),  10.0, 10.0, 0.60),
    ("m5",       (67, 0),  0.39,  1.0, 0.24),
    ("m5_10",    (67, 0),  10.0, 10.0, 0.60),
    ("tm2",      (134, 0), 5.0,  50.0, 5.00),
]

LU_B_UM   = 20.0
SAMPLE_UM = 0.05
REPORT_UM = 0.5    # spaces up to rule + this are reported even when they pass


def load(path):
    if not os.path.isfile(path):
        raise SystemExit("rules: no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit("rules: can't read %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("rules: %s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------------------
# LU.b: farthest point of N+ outside NWell from a substrate tie
# ------------------------------------------------------------------------------

def sample(polygon, dbu):
    """Grid points inside a polygon and along its edges, in um."""
    step = SAMPLE_UM / dbu
    points = []
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        xs = np.arange(box.left, box.right + step / 2, step)
        ys = np.arange(box.bottom, box.top + step / 2, step)
        xs[-1], ys[-1] = min(xs[-1], box.right), min(ys[-1], box.top)
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        if not part.is_box():
            inside = [part.inside(db.Point(int(x), int(y))) for x, y in grid]
            grid = grid[np.array(inside, dtype=bool)]
        points.append(grid)
    for edge in polygon.each_edge():
        count = max(2, int(math.ceil(edge.length() / step)) + 1)
        t = np.linspace(0.0, 1.0, count)
        points.append(np.column_stack([edge.p1.x + t * (edge.p2.x - edge.p1.x),
                                       edge.p1.y + t * (edge.p2.y - edge.p1.y)]))
    return np.vstack(points) * dbu


def distance_to_segments(points, segments):
    start, end = segments[:, :2], segments[:, 2:]
    direction = end - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 4096):
        p = points[chunk:chunk + 4096, None, :]
        t = np.clip(((p - start) * direction).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + t[..., None] * direction
        best[chunk:chunk + 4096] = np.sqrt(((p - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell

    segments = [(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu)
                for polygon in ties.each() for e in polygon.each_edge()]
    worst, violations = 0.0, 0
    for polygon in nplus.each():
        if not segments:
            violations += 1
            worst = math.inf
            continue
        far = distance_to_segments(sample(polygon, dbu), np.array(segments)).max()
        worst = max(worst, far)
        if far > LU_B_UM:
            violations += 1
    return worst, violations, nplus.count(), ties.count()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_spacing(layout, top, spec, wide_um, run_um, space_um):
    """Smallest space beside a wide line with a long enough run, and the violations."""
    dbu = layout.dbu
    metal = region(layout, top, spec)
    half = int(round(wide_um / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    reach = int(round((space_um + REPORT_UM) / dbu))
    run = int(round(run_um / dbu)) + 1

    # Each line is checked against the other lines only, because KLayout finds no
    # space between two inputs that overlap.
    spaces, places = [], set()
    for polygon in metal.interacting(wide).each():
        own = db.Region(polygon)
        pairs = (wide & own).separation_check(metal - own, reach, False, db.Metrics.Projection,
                                              None, run, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            spaces.append(distance)
            if distance < space_um - 1e-9:
                edges = [pair.first, pair.second]
                places.add(tuple(sorted((min(e.p1.x, e.p2.x), min(e.p1.y, e.p2.y),
                                         max(e.p1.x, e.p2.x), max(e.p1.y, e.p2.y)) for e in edges)))
    return (min(spaces) if spaces else None), len(places)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def subcircuits(path):
    if not os.path.isfile(path):
        raise SystemExit("rules: no such netlist: %s" % path)
    names = set()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1])
    return names


def main(arguments):
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            raise SystemExit("rules: --netlist needs a file")
        netlist, arguments = arguments[1], arguments[2:]
    if not arguments:
        raise SystemExit("usage: rules.py [--netlist CELLS.spice] CELL.gds [CELL.gds ...]")
    designs = [(path, *load(path)) for path in arguments]

    # The GDS measured must be the layout of a cell in the netlist that is signed off.
    if netlist is not None:
        names = subcircuits(netlist)
        for path, _, top in designs:
            if top.name not in names:
                raise SystemExit("rules: %s holds %s, which %s does not define"
                                 % (path, top.name, netlist))

    lu_worst, lu_violations, space_violations, any_nplus = 0.0, 0, 0, False
    smallest = {}
    for path, layout, top in designs:
        worst, violations, areas, ties = latchup(layout, top)
        name = top.name
        print("# %s: %d N+ areas, %d substrate ties" % (name, areas, ties))
        if areas and worst != math.inf:
            print("%s_lu_b_max_um = %.3f" % (name, worst))
        lu_worst = max(lu_worst, worst)
        any_nplus = any_nplus or areas > 0
        lu_violations += violations

        for rule, spec, wide_um, run_um, space_um in WIDE_RULES:
            space, violations = wide_spacing(layout, top, spec, wide_um, run_um, space_um)
            space_violations += violations
            if space is not None:
                smallest[rule] = min(space, smallest.get(rule, math.inf))

    if any_nplus and lu_worst != math.inf:
        print("lu_b_max_um = %.3f" % lu_worst)
    print("lu_b_violations = %d" % lu_violations)
    for rule, space in smallest.items():
        print("%s_wide_space_um = %.3f" % (rule, space))
    print("wide_space_violations = %d" % space_violations)


if __name__ == "__main__":
    main(sys.argv[1:])
