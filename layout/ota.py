import sys

from kit import WELL_GAP, Cell, place_row, well

cell = Cell("ota")
PORTS = ["inp", "inm", "outp", "outn", "cmfb", "ibias", "vdd", "vss", "boostp", "boostn", "cascp", "cascn"]


def row(name, y_top, height, nets, items):
    """A row with its devices' bottoms at y_top - height and its tracks below."""
    y = y_top - height
    bottom = cell.channel(name, nets, y - 0.6)
    return bottom - 2.0, place_row(cell, name, 0.0, y, items)


# ROW 1, PMOS ON VDD
# Top sources of the two sides interleaved unit by unit. The tail is cut in five pieces so every
# point of it lies near a well tie.
row1 = [("ntap1", "vdd")]
for unit in range(5):
    row1 += [("pmos", 16, 4, 2, ["vdd", "srcp"], "vbpf"), ("pmos", 16, 4, 2, ["vdd", "srcn"], "vbpf")]
    row1.append(("ntap1", "vdd"))
row1 += [("pmos", 20, 0.5, 2, ["srcp", "outp"], "vbpc"),
         ("pmos", 20, 0.5, 2, ["srcn", "outn"], "vbpc"),
         ("ntap1", "vdd")]
for fingers in (15, 14, 14, 14, 14):
    row1 += [("pmos", 4 * fingers, 2, fingers, ["vdd", "tail"], "vbpf"), ("ntap1", "vdd")]
row1 += [("pmos", 16, 2, 4, ["vdd", "vbpf"], "vbpf"),
         ("pmos", 10, 0.5, 1, ["xpc", "vbpc"], "vbpc"),
         ("pmos", 1, 3, 1, ["vdd", "xpc"], "vbpc"),
         ("pmos", 8, 2, 2, ["vdd", "btp"], "vbpf"),
         ("pmos", 8, 2, 2, ["vdd", "btn"], "vbpf"),
         ("ntap1", "vdd"),
         ("pmos", 4, 3, 1, ["vdd", "vdd"], "boostp"),
         ("pmos", 4, 3, 1, ["vdd", "vdd"], "boostn"),
         ("ntap1", "vdd")]
y, spans1 = row("pmos_vdd", 0, 10, ["vbpf", "vbpc", "boostp", "boostn", "vdd", "srcp", "srcn", "outp",
                                    "outn", "tail", "xpc", "btp", "btn"], row1)
well(cell, spans1, 0, len(spans1) - 1, -10, 0)


# ROW 2, INPUT PAIR, DRAIN LIFTS AND BOOSTER INPUTS
# Common-centroid ABBA order of two-finger units, a dummy at each end, all in the tail's well.
row2 = [("ntap1", "tail"), ("pmos", 20, 0.75, 2, ["tail", "tail"], "tail")]
for unit in range(40):
    side_a = unit % 4 in (0, 3)
    row2.append(("pmos", 20, 0.75, 2, ["tail", "dpn" if side_a else "dpp"], "inp" if side_a else "inm"))
    if unit % 8 == 7 and unit < 39:
        row2.append(("ntap1", "tail"))
row2 += [("pmos", 20, 0.75, 2, ["tail", "tail"], "tail"), ("ntap1", "tail"), WELL_GAP,
         ("pmos", 20, 3, 2, ["dpn", "foldn"], "vss"), ("ntap1", "dpn"), WELL_GAP,
         ("pmos", 20, 3, 2, ["dpp", "foldp"], "vss"), ("ntap1", "dpp"), WELL_GAP,
         ("ntap1", "btp"), ("pmos", 16, 4, 2, ["btp", "boostp"], "foldp"),
         ("pmos", 16, 4, 2, ["btp", "bdp"], "vfref"), ("ntap1", "btp"), WELL_GAP,
         ("ntap1", "btn"), ("pmos", 16, 4, 2, ["btn", "boostn"], "foldn"),
         ("pmos", 16, 4, 2, ["btn", "bdn"], "vfref"), ("ntap1", "btn")]
y2_top = y
y, spans2 = row("pmos_pair", y2_top, 10, ["inp", "inm", "vss", "foldp", "foldn", "vfref", "tail", "dpn", "dpp",
                                           "btp", "btn", "boostp", "boostn", "bdp", "bdn"], row2)
groups = [len(spans2) - 12, len(spans2) - 10, len(spans2) - 8, len(spans2) - 4, len(spans2)]
first = 0
for end in groups:
    well(cell, spans2, first, end - 1, y2_top - 10, y2_top)
    first = end


# ROW 3, CASCODES, BOOSTER LOADS AND REFERENCES
row3 = [("ptap1", "vss")]
for unit in range(4):
    row3 += [("nmos", 20, 1, 2, ["foldp", "outp"], "cascp"), ("nmos", 20, 1, 2, ["foldn", "outn"], "cascn")]
row3 += [("ptap1", "vss"),
         ("nmos", 8, 8, 1, ["vss", "bdp"], "bdp"),
         ("nmos", 8, 8, 1, ["vss", "boostp"], "bdp"),
         ("ptap1", "vss"),
         ("nmos", 8, 8, 1, ["vss", "bdn"], "bdn"),
         ("nmos", 8, 8, 1, ["vss", "boostn"], "bdn"),
         ("ptap1", "vss"),
         ("nmos", 150, 0.5, 15, ["vfref", "ibias"], "ibias"),
         ("nmos", 15, 4, 5, ["vss", "vfref"], "ibias"),
         ("ptap1", "vss"),
         ("nmos", 60, 0.5, 6, ["vfref2", "vbpf"], "ibias"),
         ("nmos", 6, 4, 2, ["vss", "vfref2"], "ibias"),
         ("nmos", 30, 0.5, 3, ["vfref3", "vbpc"], "ibias"),
         ("nmos", 3, 4, 1, ["vss", "vfref3"], "ibias"),
         ("ptap1", "vss")]
y, _ = row("nmos_mid", y, 10, ["cascp", "cascn", "bdp", "bdn", "ibias", "vss", "foldp", "foldn", "outp", "outn",
                                "boostp", "boostn", "vfref", "vfref2", "vfref3", "vbpf", "vbpc"], row3)


# ROW 4, FOLDING SINKS
# Fixed and common-mode sinks of the two sides interleaved, unit by unit, with a substrate tie
# after every pair. Four units between ties leave their middle over the 20 um of LU.b.
sinks = [("ptap1", "vss")]
for unit in range(6):
    sinks += [("nmos", 6, 4, 2, ["vss", "foldp"], "ibias"), ("nmos", 6, 4, 2, ["vss", "foldn"], "ibias")]
    if unit < 5:
        sinks += [("ptap1", "vss"),
                  ("nmos", 6, 4, 2, ["vss", "foldp"], "cmfb"), ("nmos", 6, 4, 2, ["vss", "foldn"], "cmfb")]
    sinks.append(("ptap1", "vss"))
sinks += [("nmos", 3, 4, 1, ["vss", "foldp"], "cmfb"), ("nmos", 3, 4, 1, ["vss", "foldn"], "cmfb"),
          ("ptap1", "vss")]
row("nmos_sink", y, 3, ["ibias", "cmfb", "vss", "foldp", "foldn"], sinks)

cell.finish(max(right for _, right in spans1 + spans2) + 4, PORTS)
cell.write(sys.argv[1])
