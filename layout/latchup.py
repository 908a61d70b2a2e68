import math
import os
import sys

import pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LIMIT = 20.0  # um, the kit's LU.b
SIDES = 128
RESOLUTION = 0.005  # um


class LayoutError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a layout KLayout can read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    found = pya.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def reach(ties, radius, dbu):
    """Every point within radius of a tie. The disc is inscribed, so a point at the very limit
    may be flagged, never missed."""
    steps = round(radius / dbu)
    disc = pya.Polygon([pya.Point(round(steps * math.cos(2 * math.pi * k / SIDES)),
                                  round(steps * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    covered = pya.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(disc, False))
    covered.merge()
    return covered


def farthest(devices, ties, dbu):
    """Distance in um from the tie nearest to the part of the devices farthest from every tie."""
    box = (devices + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (devices - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path):
    """Every part of N+ Activ outside NWell within the limit of a substrate tie (P+ Activ
    outside NWell). The kit's deck flags an N+ shape only when the whole of it lies beyond the
    limit, so a long device or row with ties at its ends passes there."""
    layout, top = read(path)
    activ, psd, nwell = (region(layout, top, pair) for pair in (ACTIV, PSD, NWELL))
    devices = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    name = top.name
    if activ.is_empty():
        raise LayoutError(f"{path}: cell {name} holds no Activ")
    if devices.is_empty():
        return True, f"{name}: LU.b: pass, no N+ Activ outside NWell"
    if ties.is_empty():
        return False, f"{name}: LU.b: FAIL, no substrate tie in the cell"

    dbu = layout.dbu
    distance = farthest(devices, ties, dbu)
    parts = list((devices - reach(ties, LIMIT, dbu)).each())
    if not parts:
        return True, f"{name}: LU.b: pass, farthest {distance:.2f} um from a substrate tie"
    places = "; ".join(f"({p.bbox().left * dbu:.2f}, {p.bbox().bottom * dbu:.2f}, "
                       f"{p.bbox().right * dbu:.2f}, {p.bbox().top * dbu:.2f})" for p in parts)
    return False, (f"{name}: LU.b: FAIL, {len(parts)} parts of N+ Activ outside NWell over {LIMIT:g} um "
                   f"from a substrate tie, farthest {distance:.2f} um, at {places}")


def main(paths):
    if not paths:
        print("usage: latchup.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    passed = True
    for path in paths:
        try:
            ok, line = check(path)
        except LayoutError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        print(line)
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
