import sys

from kit import METAL1, NWELL, Cell, mos, tap

cell = Cell("pr_baseline")
cell.channel("row", ["bias", "vdd", "vss", "midp", "midn", "outp", "sump", "outn", "sumn"], -0.6)

# GATE BIAS DIVIDER
# Both bent resistors have an odd bend count, so their two ends lie side by side at the bottom.
upper = cell.place("rhigh", {"w": "0.5u", "l": "79.58u", "b": "19", "ps": "1u"}, 0, 0)
lower = cell.place("rhigh", {"w": "0.5u", "l": "53.75u", "b": "5", "ps": "1u"}, 34, 0)
for resistor, nets in ((upper, ["vdd", "bias"]), (lower, ["bias", "vss"])):
    for net, pad in zip(nets, resistor.boxes(METAL1)):
        cell.drop_metal1("row", net, pad.center().x, pad.top)
tap(cell, "ptap1", "row", "vss", 31.5, 0)
tap(cell, "ptap1", "row", "vss", 45.5, 0)

# PAIRS
# One two-finger PMOS a side: the outer diffusions are the ends of the pair and the shared middle
# one is its middle node, which also ties the pair's own well.
x = 50.0
for outer, inner, middle in (("outp", "sump", "midp"), ("outn", "sumn", "midn")):
    device = mos(cell, "pmos", "row", x, 0, 2, 4, 2, [outer, middle, inner], "bias")
    right = device.bbox().right
    tap(cell, "ntap1", "row", middle, right + 1.5, 0.3)
    cell.rect(NWELL, x - 0.6, -0.6, right + 3.3, device.bbox().top + 0.3)
    tap(cell, "ptap1", "row", "vss", right + 5.0, 0)
    x = right + 9.0

cell.finish(x + 2, ["outp", "outn", "sump", "sumn", "vdd", "vss"])
cell.write(sys.argv[1])
