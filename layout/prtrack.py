import sys

import pya

from kit import ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, Cell

cell = Cell("prtrack")

LONG = 150.0  # xnf and xsy; xsg is twice as long
GROUPS = 24  # one pair a side each
PAIR = 6.36  # pitch of the 6 um fingers of xsx and xsz with their gate poly abutted
GROUP = 2 * PAIR
WIDTH = GROUPS * GROUP

# SECTION HEIGHTS
TOP = 2 * LONG + 1.06  # top of the long devices
Y_N = TOP + 1.52  # elements and replica
Y_W = Y_N + 12.8  # follower well
Y_V = Y_W + 12.6  # bottom of the supply well
Y_C = Y_V + 0.35  # cascode xc
Y_Z = Y_C + 1.1  # xsz row
Y_T = Y_Z + 13.03  # well tie row
Y_X = Y_T + 1.35  # xsx row
Y_S = Y_X + 9.68  # top of the pair columns
CHAIN = {False: Y_N + 3.5, True: Y_N + 6.5}  # joints of the OUTP and OUTN chains
BRIDGE = 0.5  # diffusion added between the sources of xe1 and xe2
XD = 3.86 + BRIDGE  # replica xd


def um(value):
    return f"{value:g}u"


class Column:
    """One pair's column, in an x that runs from the tap column at the group's edge towards
    the group's middle. The OUTN pair of a group is the mirror image."""

    def __init__(self, x0, mirrored):
        self.x0, self.mirrored = x0, mirrored
        self.frame = pya.DCplxTrans(1, 180, True, x0, 0) if mirrored else pya.DCplxTrans(1, 0, False, x0, 0)

    def x(self, local):
        return self.x0 - local if self.mirrored else self.x0 + local

    def rect(self, layer, left, bottom, right, top):
        cell.rect(layer, self.x(left), bottom, self.x(right), top)

    def via(self, bottom, top, x, y, cuts=2):
        cell.via(bottom, top, self.x(x), y, cuts)

    def place(self, kind, params, x, y, rotation=0):
        return cell.place_at(kind, params, self.frame * pya.DCplxTrans(1, rotation, False, x, y))


def lane(column, left, length, fingers, y):
    """A long NMOS turned upright, 0.45 um fingers stacked end to end from y."""
    column.place("nmos", {"w": um(0.45 * fingers), "l": um(length), "ng": str(fingers)}, left + 0.45, y, 90)


def pair(column):
    # LONG DEVICES
    # Every long gate is node n, so the gate poly of the six lanes is one sheet. The sense diode
    # and half the Y sink share lanes, with their sources in the middle.
    for left in (0.90, 1.71):
        lane(column, left, 2 * LONG, 1, TOP - 2 * LONG - 0.68)
    for left in (2.52, 3.33):
        lane(column, left, LONG, 2, 0)
    for left in (4.14, 4.95):
        lane(column, left, LONG, 1, TOP - LONG - 0.68)
    column.rect(METAL1, 0, 0.45, 2.16, 0.61)
    column.rect(METAL1, 0, LONG + 0.45, 5.40, LONG + 0.61)
    column.rect(METAL1, 0.90, TOP - 0.23, 2.16, TOP - 0.07)  # g
    column.rect(METAL1, 2.52, TOP - 0.23, 5.40, TOP - 0.07)  # y

    # SENSE DIODE TO ITS GATE
    column.rect(GATPOLY, 3.96, 0.34, 5.58, 1.5)
    column.via("GatPoly", "Metal1", 4.77, 0.92)
    column.rect(METAL1, 2.52, 0.07, 4.92, 0.37)
    column.rect(METAL1, 4.62, 0.07, 4.92, 0.92)
    column.via("Metal1", "Metal3", 3.4, 0.22)
    column.rect(METAL3, 3.25, 0.22, 3.55, Y_W + 0.15)
    column.via("Metal1", "Metal3", 3.4, Y_W + 0.15)

    # ELEMENTS AND REPLICA
    # xe1 and xe2 face each other across one wide source diffusion, node m. Its junction damps
    # the replica loop, which a shared 0.38 um strip left underdamped.
    column.place("nmos", {"w": "12u", "l": "1u", "ng": "1"}, 0.25, Y_N)
    column.rect(ACTIV, 1.93, Y_N, 1.93 + BRIDGE, Y_N + 12)
    column.place("nmos", {"w": "12u", "l": "1u", "ng": "1"}, 1.93 + BRIDGE, Y_N)
    column.rect(METAL1, 1.70, Y_N, 2.16 + BRIDGE, Y_N + 12)
    column.place("nmos", {"w": "9.5u", "l": "1u", "ng": "1"}, XD, Y_N)
    column.rect(GATPOLY, 0.59, TOP + 0.44, XD + 1.34, Y_N - 0.13)
    column.via("GatPoly", "Metal1", 1.5, TOP + 0.89)
    column.rect(METAL1, 1.35, TOP - 0.23, 1.65, TOP + 0.89)
    column.via("Metal1", "Metal3", 1.5, TOP + 0.89)
    column.rect(METAL3, 1.35, TOP + 0.89, 1.65, Y_C + 0.375)
    column.rect(METAL1, XD, TOP - 0.23, XD + 0.3, Y_N + 0.3)
    column.rect(METAL1, XD + 0.07, Y_N + 9.4, 4.9, Y_N + 10.16)
    column.via("Metal1", "Metal3", 4.9, Y_N + 9.85)
    column.rect(METAL3, 4.75, Y_N + 9.85, 5.05, Y_C - 0.56)
    column.via("Metal1", "Metal3", XD + 1.53, Y_N + 4.75)
    column.rect(METAL3, XD + 1.38, Y_N + 4.75, XD + 1.68, Y_C + 0.375)
    for x in (0.40, 3.46 + BRIDGE):
        column.via("Metal1", "Metal2", x, CHAIN[column.mirrored], cuts=1)

    # FOLLOWERS
    # xf and xf2 are one upright two-finger PMOS with x in the middle and the drains n and y
    # at the ends. Each gate is taken out to the left.
    column.place("pmos", {"w": "3.2u", "l": "4u", "ng": "2"}, 3.6, Y_W, 90)
    column.rect(NWELL, 1.0, Y_W - 0.4, 4.0, Y_W + 10.75)
    column.place("ntap1", {"w": "1u", "l": "1u"}, 2.3, Y_W + 9.45)
    for y in (Y_W + 2.34, Y_W + 6.72):
        column.rect(GATPOLY, 1.18, y - 0.32, 1.9, y + 0.32)
        column.via("GatPoly", "Metal1", 1.5, y)
    column.rect(METAL1, 1.70, Y_N + 11.8, 2.16, Y_N + 12.55)  # m
    column.rect(METAL1, 1.35, Y_N + 12.25, 2.16, Y_N + 12.55)
    column.rect(METAL1, 1.35, Y_N + 12.25, 1.65, Y_W + 2.34)
    column.rect(METAL1, 1.35, Y_W + 6.72, 1.65, Y_W + 9.06)  # y
    column.rect(METAL1, 1.35, Y_W + 8.76, 4.9, Y_W + 9.06)
    column.via("Metal1", "Metal3", 4.9, Y_W + 8.91)
    column.rect(METAL1, 3.6, Y_W + 4.38, 4.45, Y_W + 4.68)  # x
    column.via("Metal1", "Metal3", 4.1, Y_W + 4.53)
    column.rect(METAL1, 3.0, Y_W + 9.8, 4.45, Y_W + 10.1)
    column.via("Metal1", "Metal3", 4.1, Y_W + 9.95)
    column.rect(METAL3, 3.95, Y_W + 4.53, 4.25, Y_X + 0.15)

    # CASCODE AND CURRENT SOURCES
    column.place("pmos", {"w": "0.75u", "l": "2u", "ng": "1"}, 1.2, Y_C)
    column.rect(GATPOLY, 2.22, Y_C - 0.88, 2.86, Y_C - 0.1)
    column.via("GatPoly", "Metal1", 2.54, Y_C - 0.56)
    column.rect(METAL1, 2.54, Y_C - 0.71, 4.9, Y_C - 0.41)
    column.via("Metal1", "Metal3", 4.9, Y_C - 0.56)
    column.via("Metal1", "Metal3", 1.5, Y_C + 0.375)
    column.rect(METAL1, 3.65, Y_C + 0.22, XD + 1.53, Y_C + 0.52)
    column.via("Metal1", "Metal3", XD + 1.53, Y_C + 0.375)
    column.rect(METAL1, XD + 1.38, Y_C + 0.375, XD + 1.68, Y_Z + 0.23)
    column.place("pmos", {"w": "6u", "l": "12u", "ng": "1"}, 6.18, Y_Z, 90)
    column.place("pmos", {"w": "6u", "l": "9u", "ng": "1"}, 6.18, Y_X, 90)
    column.via("Metal1", "Metal3", 4.1, Y_X + 0.15)


# PAIRS, OUTP AND OUTN INTERLEAVED
for group in range(GROUPS):
    pair(Column(group * GROUP, False))
    pair(Column((group + 1) * GROUP, True))

# SUBSTRATE TIES
# A tap column at every group edge, so each long lane has a tie within 6 um along its length.
for edge in range(GROUPS + 1):
    cell.place("ptap1", {"w": "1u", "l": um(TOP + 1.2)}, edge * GROUP - 0.5, -1.2)
cell.rect(METAL1, -0.5, -1.2, WIDTH + 0.5, -0.7)

# SUPPLY WELL
cell.rect(NWELL, -1.5, Y_V, WIDTH + 0.5, Y_S + 0.31)
cell.place("ntap1", {"w": um(WIDTH), "l": "1u"}, 0, Y_T)
cell.rect(METAL1, 0, Y_Z + 12.45, WIDTH, Y_T + 0.5)
cell.rect(METAL1, 0, Y_X + 9.45, WIDTH, Y_X + 9.61)
for edge in range(GROUPS + 1):
    x = min(max(edge * GROUP, 0.35), WIDTH - 0.35)
    cell.via("Metal1", "Metal2", x, Y_T + 0.5)
    cell.via("Metal1", "Metal2", x, Y_X + 9.53)
    cell.rect(METAL2, x - 0.15, Y_T + 0.5, x + 0.15, Y_X + 9.53)

# VBP ON THE SOURCE GATES
for bottom, top in ((Y_Z + 0.34, Y_Z + 12.34), (Y_X + 0.34, Y_X + 9.34)):
    cell.rect(GATPOLY, -0.95, bottom, 0, top)
    for y in (bottom + 1, (bottom + top) / 2, top - 1):
        cell.via("GatPoly", "Metal1", -0.6, y)
        cell.via("Metal1", "Metal3", -0.6, y)
cell.rect(METAL3, -0.75, Y_Z + 1.34, -0.45, Y_X + 8.34)

# CHAIN JOINTS AND ENDS
for mirrored in (False, True):
    y = CHAIN[mirrored]
    a, b = (GROUP - 3.46 - BRIDGE, GROUP - 0.40) if mirrored else (0.40, 3.46 + BRIDGE)
    for group in range(GROUPS - 1):
        cell.rect(METAL2, group * GROUP + b, y - 0.15, (group + 1) * GROUP + a, y + 0.15)
    cell.rect(METAL2, -2, y - 0.15, a, y + 0.15)
    cell.rect(METAL2, (GROUPS - 1) * GROUP + b, y - 0.15, WIDTH + 2, y + 0.15)
    cell.label("outn" if mirrored else "outp", -1.8, y)
    cell.label("sumn" if mirrored else "sump", WIDTH + 1.8, y)

# TUNING MIRROR
# A strip on top holds the distribution diode and the leg switches in the supply well, and the
# cascodes and the mirror units above it.
Y_P = Y_S + 0.8  # PMOS row, its implant clear of the xsx row's
Y_K = Y_P + 2.6  # cascodes
Y_H = Y_K + 4.6  # mirror units
Y_I = Y_P + 2.3  # inverter NMOS
UNITS = {"nd": Y_K + 2.3, "ka": Y_K + 2.9, "kb": Y_K + 3.5, "kc": Y_K + 4.1}  # tracks under the units

# DISTRIBUTION DIODE
# Sources on the even strips drop to the top supply bar. Drains and gates meet on a bar above.
X_DIODE = 1.0
cell.place("pmos", {"w": "48u", "l": "9.5u", "ng": "8"}, X_DIODE, Y_P)
for k in range(9):
    strip = X_DIODE + 0.07 + 9.88 * k
    if k % 2:
        cell.rect(METAL1, strip, Y_P + 5.9, strip + 0.16, Y_P + 6.65)
    else:
        cell.rect(METAL1, strip, Y_S - 0.23, strip + 0.16, Y_P + 0.1)
cell.rect(GATPOLY, X_DIODE + 0.34, Y_P + 6.1, X_DIODE + 79.0, Y_P + 6.9)
for k in range(8):
    cell.via("GatPoly", "Metal1", X_DIODE + 5.09 + 9.88 * k, Y_P + 6.5, cuts=1)
cell.rect(METAL1, -0.95, Y_P + 6.35, X_DIODE + 79.34, Y_P + 6.65)
cell.rect(METAL3, -0.75, Y_X + 8.34, -0.45, Y_P + 6.5)
cell.via("Metal1", "Metal3", -0.6, Y_P + 6.5)
cell.via("Metal1", "Metal2", X_DIODE + 69.31, Y_P + 0.5, cuts=1)
cell.rect(NWELL, -1.5, Y_S, 81.0, Y_P + 6.5)

# CASCODES AND LEG SWITCHES
# Each switch sits under its cascode, drain to drain. The gate poly of the four cascodes is
# one band on itune.
cascodes = {"xkd": (82.5, 12), "xka": (94.86, 2), "xkb": (97.22, 4), "xkc": (101.58, 6)}
for left, width in cascodes.values():
    cell.place("nmos", {"w": um(width), "l": "1u", "ng": "1"}, left + width, Y_K, 90)
cell.rect(GATPOLY, 81.6, Y_K + 0.34, 82.32, Y_K + 1.34)
cell.via("GatPoly", "Metal1", 81.95, Y_K + 0.84, cuts=1)
cell.rect(METAL1, 81.82, Y_K + 0.07, 82.08, Y_K + 0.92)
cell.rect(METAL1, 81.82, Y_K + 0.07, 82.5, Y_K + 0.23)
cell.via("Metal1", "Metal2", 81.95, Y_K + 0.84, cuts=1)
cell.rect(METAL2, 80.5, Y_K + 0.69, 82.1, Y_K + 0.99)
cell.label("itune", 80.7, Y_K + 0.84)
for (left, width), net in zip(cascodes.values(), UNITS):
    x = left + width / 2
    cell.via("Metal1", "Metal3", x, Y_K + 1.53)
    cell.rect(METAL3, x - 0.15, Y_K + 1.53, x + 0.15, UNITS[net])
    cell.via("Metal2", "Metal3", x, UNITS[net], cuts=1)

switches = {"xta": 95.26, "xtb": 98.62, "xtc": 103.98}
for x in switches.values():
    cell.place("pmos", {"w": "1u", "l": "0.5u", "ng": "1"}, x, Y_P)
    cell.rect(METAL1, x + 0.95, Y_P + 0.9, x + 1.11, Y_K + 0.23)
    cell.via("Metal1", "Metal2", x + 0.15, Y_P + 0.5, cuts=1)
    cell.rect(GATPOLY, x + 0.34, Y_P + 1.1, x + 0.84, Y_P + 1.7)
    cell.via("GatPoly", "Metal1", x + 0.59, Y_P + 1.5, cuts=1)
cell.rect(METAL2, X_DIODE + 69.16, Y_P + 0.35, switches["xtc"] + 0.3, Y_P + 0.65)  # vbp
cell.rect(METAL1, 94.9, Y_P + 1.4, switches["xta"] + 0.7, Y_P + 1.6)  # xta held on
cell.via("Metal1", "Metal3", 94.9, Y_P + 1.5)
cell.rect(METAL1, switches["xtb"] + 0.43, Y_P + 1.34, switches["xtb"] + 0.75, Y_P + 1.66)
cell.via("Metal1", "Metal2", switches["xtb"] + 0.59, Y_P + 1.5, cuts=1)
cell.rect(METAL1, switches["xtc"] + 0.49, Y_P + 1.42, switches["xtc"] + 0.69, Y_P + 2.2)
cell.via("Metal1", "Metal2", switches["xtc"] + 0.59, Y_P + 2.1, cuts=1)
cell.rect(NWELL, 81.0, Y_S, 113.5, Y_P + 1.35)

# LEG DECODE
# Each inverter is a PMOS under an NMOS on one poly gate, contacted under the PMOS.
for x, net, y in ((108.5, "g1", Y_P + 2.1), (110.5, "g0", Y_P + 1.5)):
    cell.place("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, x, Y_P)
    cell.place("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x, Y_I)
    cell.rect(GATPOLY, x + 0.34, Y_P + 1.1, x + 0.47, Y_I - 0.1)
    cell.rect(GATPOLY, x + 0.34, Y_S + 0.15, x + 1.15, Y_P - 0.1)
    cell.via("GatPoly", "Metal1", x + 0.95, Y_S + 0.4, cuts=1)
    cell.rect(METAL1, x + 0.79, Y_S + 0.24, x + 1.11, Y_S + 0.56)
    cell.via("Metal1", "Metal2", x + 0.95, Y_S + 0.4, cuts=1)
    cell.rect(METAL2, x + 0.8, Y_S + 0.25, x + 2.0, Y_S + 0.55)
    cell.label(net + "b", x + 1.8, Y_S + 0.4)
    cell.rect(METAL1, x + 0.07, Y_S - 0.23, x + 0.23, Y_P + 0.1)
    cell.rect(METAL1, x + 0.58, Y_P + 0.9, x + 0.74, Y_I + 0.5)
    cell.via("Metal1", "Metal2", x + 0.66, y, cuts=1)
    cell.rect(METAL2, switches["xtb" if net == "g0" else "xtc"] + 0.45, y - 0.15, x + 0.8, y + 0.15)
    cell.rect(METAL1, x + 0.07, Y_I + 0.4, x + 0.23, Y_H + 5.0)

# MIRROR UNITS
# The diode and leg units as 24 upright halves of 0.5 um, in mirror order about the middle,
# with a dummy at each end. Their gate poly is one sheet on nd.
UNIT_ORDER = ["nd", "kc", "nd", "kb", "kc", "nd", "ka", "nd", "kc", "kb", "nd", "nd"]
FIRST_UNIT = 84.0
order = UNIT_ORDER + UNIT_ORDER[::-1]
for index, net in enumerate(order):
    x = FIRST_UNIT + 0.86 * index
    cell.place("nmos", {"w": "0.5u", "l": "4u", "ng": "1"}, x + 0.5, Y_H, 90)
    cell.rect(METAL1, x + 0.15, UNITS[net] - 0.15, x + 0.35, Y_H + 0.23)
    cell.via("Metal1", "Metal2", x + 0.25, UNITS[net], cuts=1)
last_unit = FIRST_UNIT + 0.86 * (len(order) - 1)
for side, tab in ((-1, FIRST_UNIT - 0.5), (1, last_unit + 1.0)):
    cell.rect(GATPOLY, tab - 0.4, Y_H + 0.34, tab + 0.4, Y_H + 1.3)
    cell.via("GatPoly", "Metal1", tab, Y_H + 0.8, cuts=1)
    cell.rect(METAL1, tab - 0.1, UNITS["nd"] - 0.15, tab + 0.1, Y_H + 0.8)
    cell.via("Metal1", "Metal2", tab, UNITS["nd"], cuts=1)
    dummy = FIRST_UNIT - 1.76 if side < 0 else last_unit + 1.76
    outer = dummy - 0.76 if side < 0 else dummy + 1.26  # gate contact of the dummy
    cell.place("nmos", {"w": "0.5u", "l": "4u", "ng": "1"}, dummy + 0.5, Y_H, 90)
    cell.rect(GATPOLY, min(outer, dummy + 0.25), Y_H + 0.34, max(outer, dummy + 0.25), Y_H + 1.3)
    cell.via("GatPoly", "Metal1", outer, Y_H + 0.8, cuts=1)
    cell.rect(METAL1, outer - 0.1, Y_H + 0.07, outer + 0.1, Y_H + 4.61)
    cell.rect(METAL1, min(outer - 0.1, dummy), Y_H + 0.07, max(outer + 0.1, dummy + 0.5), Y_H + 0.23)
for net, y in UNITS.items():
    xs = [FIRST_UNIT + 0.86 * index + 0.25 for index, name in enumerate(order) if name == net]
    xs.append(cascodes["xk" + net[1]][0] + cascodes["xk" + net[1]][1] / 2)
    if net == "nd":
        xs += [FIRST_UNIT - 0.5, last_unit + 1.0]
    cell.rect(METAL2, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
cell.place("ptap1", {"w": "31.9u", "l": "1u"}, 81.4, Y_H + 4.9)
cell.rect(METAL1, 81.4, Y_H + 4.45, 113.3, Y_H + 5.4)
cell.rect(METAL3, 94.75, Y_P + 1.5, 95.05, Y_H + 5.0)
cell.via("Metal1", "Metal3", 94.9, Y_H + 5.0)

# SUPPLY AND PORT STUBS
cell.rect(METAL1, -2.85, -1.2, -0.5, -0.7)
cell.via("Metal1", "Metal3", -2.5, -0.95)
cell.rect(METAL3, -2.65, -0.95, -2.35, Y_H + 5.4)
cell.via("Metal2", "Metal3", -2.5, Y_H + 5.4)
cell.rect(METAL2, -2.5, Y_H + 5.25, 82.0, Y_H + 5.55)
cell.via("Metal1", "Metal2", 82.0, Y_H + 5.4)
cell.label("vss", -2.0, Y_H + 5.4)
cell.label("vdd", 0.35, Y_T + 1.0)
for net, y in (("g0", Y_P + 3.0), ("g1", Y_P + 3.6)):  # read by the cap bank only
    cell.rect(METAL2, 115.0, y - 0.15, 116.0, y + 0.15)
    cell.label(net, 115.5, y)

cell.write(sys.argv[1])
