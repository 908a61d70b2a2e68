import sys

from kit import GAP, METAL1, WELL_GAP, Cell, mim, place_row, tap, well

cell = Cell("cmfb")
PORTS = ["outp", "outn", "cmfb", "ibias", "vdd", "vss"]


def resistor(row, x, y, w, l, bends, nets):
    placed = cell.place("rhigh", {"w": f"{w:g}u", "l": f"{l:g}u", "b": str(bends), "ps": "1u"}, x, y)
    for net, pad in zip(nets, placed.boxes(METAL1)):
        cell.drop_metal1(row, net, pad.center().x, pad.top)
    return placed.bbox().right + GAP


# ROW 1, SENSE AND REFERENCE RESISTORS
# The two sense legs and the reference replica leg, four bent segments each, in common-centroid
# order P N R R N P P N R R N P. Every segment has an odd bend count, so both ends lie at the bottom.
legs = {"P": ["outp", "rsp1", "rsp2", "rsp3", "sense"],
        "N": ["outn", "rsn1", "rsn2", "rsn3", "sense"],
        "R": ["vref", "rr1", "rr2", "rr3", "refg"]}
used = {"P": 0, "N": 0, "R": 0}
cell.channel("resistors", ["outp", "outn", "vref", "sense", "refg", "rsp1", "rsp2", "rsp3", "rsn1", "rsn2", "rsn3",
                           "rr1", "rr2", "rr3", "vdd", "vss", "ctail", "ss", "sr"], -0.8)
x = 0.0
for slot, leg in enumerate("PNRRNPPNRRNP"):
    if slot % 3 == 0:
        tap(cell, "ptap1", "resistors", "vss", x, 0)
        x += 2.0
    segment = used[leg]
    used[leg] += 1
    x = resistor("resistors", x, 0, 0.5, 71.11, 13, legs[leg][segment:segment + 2])
tap(cell, "ptap1", "resistors", "vss", x, 0)
x = resistor("resistors", x + 2.0, 0, 1, 65.365, 7, ["vdd", "vref"])
x = resistor("resistors", x, 0, 1, 75.97, 3, ["vref", "vss"])
tap(cell, "ptap1", "resistors", "vss", x, 0)
x = resistor("resistors", x + 2.0, 0, 0.5, 2.65, 1, ["ctail", "ss"])
x = resistor("resistors", x, 0, 0.5, 2.65, 1, ["ctail", "sr"])
tap(cell, "ptap1", "resistors", "vss", x, 0)
right_edge = x


# ROW 2, PMOS
# The error pair in common-centroid ABBA order with a dummy at each end, in the tail's well.
y = -40.0
bottom = cell.channel("pmos", ["sense", "target", "refg", "pb", "ctail", "ss", "sr", "dsense", "cmfb",
                               "itail", "idiode", "vdd"], y - 0.6)
pair = [("ntap1", "ctail"), ("pmos", 20, 0.25, 2, ["ctail", "ctail"], "ctail")]
for unit in range(8):
    if unit % 4 in (0, 3):
        pair.append(("pmos", 20, 0.25, 2, ["ss", "dsense"], "sense"))
    else:
        pair.append(("pmos", 20, 0.25, 2, ["sr", "cmfb"], "target"))
pair += [("pmos", 20, 0.25, 2, ["ctail", "ctail"], "ctail"), ("ntap1", "ctail"), WELL_GAP,
         ("ntap1", "itail"), ("pmos", 6, 6, 1, ["itail", "target"], "sense"),
         ("pmos", 6, 6, 1, ["itail", "idiode"], "refg"), ("ntap1", "itail"), WELL_GAP,
         ("ntap1", "vdd"), ("pmos", 32, 2, 8, ["vdd", "ctail"], "pb"), ("ntap1", "vdd"),
         ("pmos", 32, 2, 8, ["vdd", "ctail"], "pb"), ("pmos", 8, 2, 2, ["vdd", "pb"], "pb"), ("ntap1", "vdd"),
         ("pmos", 1, 12, 1, ["vdd", "itail"], "pb"), ("ntap1", "vdd")]
spans = place_row(cell, "pmos", 0.0, y, pair)
well(cell, spans, 0, 11, y, y + 10)
well(cell, spans, 12, 15, y, y + 10)
well(cell, spans, 16, len(spans) - 1, y, y + 10)


# ROW 3, NMOS
# The sense and reference loads interleaved unit by unit, then the tail bias and the
# integrator's mirror.
y = bottom - 14.0
bottom = cell.channel("nmos", ["dsense", "cmfb", "ibias", "idiode", "ilow", "vss", "xs", "xr", "pb", "xf",
                               "target", "iout"], y - 0.6)
loads = [("ptap1", "vss")]
for unit in range(6):
    loads += [("nmos", 20, 0.5, 2, ["xs", "dsense"], "dsense"), ("nmos", 20, 0.5, 2, ["xr", "cmfb"], "cmfb")]
    if unit == 2:
        loads.append(("ptap1", "vss"))
for unit in range(2):
    loads += [("ptap1", "vss"),
              ("nmos", 6, 4, 2, ["vss", "xs"], "dsense"), ("nmos", 6, 4, 2, ["vss", "xr"], "cmfb")]
loads += [("ptap1", "vss"),
          ("nmos", 30, 0.5, 3, ["xf", "pb"], "ibias"), ("nmos", 3, 4, 1, ["vss", "xf"], "ibias"),
          ("ptap1", "vss"),
          ("nmos", 4, 2, 1, ["ilow", "idiode"], "idiode"), ("nmos", 4, 2, 1, ["iout", "target"], "idiode"),
          ("ptap1", "vss"),
          ("nmos", 1, 40, 1, ["vss", "ilow"], "ilow"), ("ptap1", "vss"),
          ("nmos", 1, 40, 1, ["vss", "iout"], "ilow"), ("ptap1", "vss")]
spans = place_row(cell, "nmos", 0.0, y, loads)

# The 40 um mirror devices are longer than the 20 um that LU.b allows from a substrate tie, so
# each gets one more tie above its middle, clear of the gate contact there.
for left, right in (spans[-4], spans[-2]):
    tap(cell, "ptap1", "nmos", "vss", (left + right) / 2 + 2.0, y + 3.0)


# ROW 4, CAPACITORS
y = bottom - 48.0
cell.channel("caps", ["sense", "outp", "outn", "refg", "vref", "target", "vss"], y - 7.5)
x = 0.0
for top_net, bottom_net in (("sense", "outp"), ("sense", "outn"), ("refg", "vref"), ("target", "vss")):
    mim(cell, "caps", top_net, bottom_net, x, y, 44.7)
    x += 52.0

cell.finish(max(right_edge, x) + 4, PORTS)
cell.write(sys.argv[1])
