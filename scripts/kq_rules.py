# kq_rules: latch-up tie distance and wide-line spacing
import math
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# wide-line rules: layers, line wider than, parallel run above, space
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mx.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
TIE_DISTANCE = 20.0


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"{path}: cannot read it as a layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius, dbu):
    # polygon of 64 sides inside the circle, so that a distance is never understated
    r = radius / dbu
    points = [db.Point(round(r * math.cos(2 * math.pi * k / 64)), round(r * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def reach(ties, distance, dbu):
    return ties.minkowski_sum(disc(distance, dbu)) if distance > 0 else ties


# LU.b: every part of an N+ area outside an NWell lies within 20 um of a substrate tie
def check_tie(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd - nwell)
    ties = (activ & psd - nwell).interacting(cont)
    ties.merge()
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")
    if nplus.is_empty():
        print("LU.b: no N+ area, nothing to check")
        return 0, 0.0
    if ties.is_empty():
        print(f"LU.b: violation, {nplus.count()} N+ areas and no substrate tie")
        return nplus.count(), math.inf
    far = nplus - reach(ties, TIE_DISTANCE, dbu)
    violations = 0
    for polygon in far.each():
        box = polygon.bbox()
        violations += 1
        print(f"LU.b: violation, N+ at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
              f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) is more than {TIE_DISTANCE:g} um from a tie")

    # the largest distance, to 0.05 um, by bisection of the reach
    low, high = 0.0, TIE_DISTANCE if far.is_empty() else 4 * TIE_DISTANCE
    if not (nplus - reach(ties, high, dbu)).is_empty():
        return max(violations, 1), math.inf
    for _ in range(12):
        middle = (low + high) / 2
        if (nplus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


# space beside wide lines, over a parallel run above the rule's length
def check_wide(layout, top, rule):
    name, layers, width, run, space = rule
    dbu = layout.dbu
    violations = 0
    closest = math.inf
    lines = 0
    for layer_name in layers:
        metal = region(layout, top, METALS[layer_name])
        if metal.is_empty():
            continue

        # the parts wider than the rule's width, by opening with a square of that width
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        wide.merge()
        if wide.is_empty():
            continue
        lines += wide.count()

        # pairs of edges closer than twice the space, with a parallel run above the length
        pairs = metal.space_check(int(round(2 * space / dbu)), False, db.Region.Projection,
                                  None, int(round(run / dbu)) + 1, None)
        wide_edges = wide.edges()
        for pair in pairs.each():
            near = False
            for edge in (pair.first, pair.second):
                probe = db.Region(db.Box(edge.bbox()).enlarged(1, 1))
                if not probe.interacting(wide_edges).is_empty():
                    near = True
            if not near:
                continue
            distance = pair.distance() * dbu
            closest = min(closest, distance)
            if distance < space - dbu / 2:
                violations += 1
                box = pair.bbox()
                print(f"{name}: violation on {layer_name}, {distance:.3f} um beside a line wider than "
                      f"{width:g} um at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
    return violations, closest, lines


def main(arguments):
    if len(arguments) != 1:
        fail("usage: kq_rules.py LAYOUT.gds")
    layout, top = read(arguments[0])
    print(f"checking {arguments[0]}, top cell {top.name}")
    total = 0

    violations, distance = check_tie(layout, top)
    total += violations
    print(f"lu_b_max_tie_distance_um = {distance:.2f}")
    print(f"lu_b_violations = {violations}")

    for rule in WIDE_RULES:
        violations, closest, lines = check_wide(layout, top, rule)
        total += violations
        key = rule[0].lower().replace(".", "_")
        shown = f"{closest:.3f}" if closest < math.inf else "none"
        print(f"{rule[0]}: {lines} lines wider than {rule[2]:g} um on {', '.join(rule[1])}")
        print(f"{key}_min_space_um = {shown}")
        print(f"{key}_violations = {violations}")

    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
