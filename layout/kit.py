import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ACTIV, GATPOLY, METAL1, METAL2, METAL3 = (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)
NWELL, METAL2_TEXT, METAL5, TOPMETAL1 = (31, 0), (10, 25), (67, 0), (126, 0)
WIRE = 0.3  # width of every drawn wire
TRACK_PITCH = 1.2


class Cell:
    """One block: the kit's PCells placed by hand, wired on horizontal Metal2 tracks under each
    row and vertical Metal3 spines at the right, which join a net's tracks across rows."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.tracks = {}  # (row, net) -> y
        self.drops = {}  # (row, net) -> [x]
        self.via_cells = {}

    # SHAPES

    def layer(self, pair):
        return self.layout.layer(*pair)

    def rect(self, pair, left, bottom, right, top):
        self.top.shapes(self.layer(pair)).insert(
            pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def place(self, name, params, x, y, rotation=0):
        return self.place_at(name, params, pya.DCplxTrans(1, rotation, False, x, y))

    def place_at(self, name, params, trans):
        """A PCell under any transformation in um, turned or mirrored."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self, cell, trans)

    def via(self, bottom, top, x, y, cuts=2):
        """A via stack of cuts by cuts. A single cut has pads below the minimum areas, so it
        belongs on wires of both layers."""
        key = (bottom, top, cuts)
        if key not in self.via_cells:
            self.via_cells[key] = self.layout.create_cell(
                "via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top, "vn_columns": cuts, "vn_rows": cuts})
        self.top.insert(pya.DCellInstArray(
            self.via_cells[key].cell_index(), pya.DCplxTrans(1, 0, False, x, y)))

    def label(self, net, x, y):
        self.top.shapes(self.layer(METAL2_TEXT)).insert(pya.DText(net, x, y))

    # CHANNELS

    def channel(self, row, nets, top_y):
        """Metal2 tracks for a row's nets, the first just under top_y."""
        for index, net in enumerate(nets):
            self.tracks[(row, net)] = top_y - TRACK_PITCH * (index + 1)
            self.drops[(row, net)] = []
        return top_y - TRACK_PITCH * (len(nets) + 1)

    def drop_metal1(self, row, net, x, y_from, width=WIRE):
        y = self.tracks[(row, net)]
        self.rect(METAL1, x - width / 2, y, x + width / 2, y_from)
        self.via("Metal1", "Metal2", x, y)
        self.drops[(row, net)].append(x)

    def drop_metal3(self, row, net, x, y_from):
        y = self.tracks[(row, net)]
        self.rect(METAL3, x - WIRE / 2, y, x + WIRE / 2, y_from)
        self.via("Metal2", "Metal3", x, y)
        self.drops[(row, net)].append(x)

    def finish(self, spine_x, ports):
        """Draws every track, one Metal3 spine a net used in more than one row, and port labels."""
        nets = sorted({net for _, net in self.tracks})
        rows_of = {net: [row for row, name in self.tracks if name == net] for net in nets}
        spines = {net: spine_x + 1.5 * index
                  for index, net in enumerate(net for net in nets if len(rows_of[net]) > 1)}
        for (row, net), y in self.tracks.items():
            xs = self.drops[(row, net)]
            if not xs:
                raise SystemExit(f"layout: net {net} has a track in row {row} but nothing on it")
            right = spines.get(net, max(xs))
            self.rect(METAL2, min(xs) - 0.6, y - WIRE / 2, right + 0.6, y + WIRE / 2)
            if net in spines:
                self.via("Metal2", "Metal3", spines[net], y)
        for net, x in spines.items():
            ys = [self.tracks[(row, net)] for row in rows_of[net]]
            self.rect(METAL3, x - WIRE / 2, min(ys) - 0.3, x + WIRE / 2, max(ys) + 0.3)
        for net in ports:
            row = rows_of[net][0]
            self.label(net, min(self.drops[(row, net)]), self.tracks[(row, net)])

    def write(self, path):
        self.layout.write(path)


class Placed:
    def __init__(self, owner, cell, trans):
        self.owner, self.cell, self.trans = owner, cell, trans

    def boxes(self, pair):
        found = set()
        shapes = self.cell.begin_shapes_rec(self.owner.layer(pair))
        while not shapes.at_end():
            found.add(shapes.shape().dbbox().transformed(shapes.dtrans()).transformed(self.trans))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)


def mos(cell, kind, row, x, y, w, l, fingers, nets, gate):
    """A MOS PCell whose diffusion strips go, left to right, to nets[0], nets[1], nets[0], ...
    Its gate fingers are joined by a poly bar above the device and taken down on Metal3."""
    device = cell.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)}, x, y)
    strips = [box for box in device.boxes(METAL1) if box.height() > 0.25]
    if len(strips) != fingers + 1:
        raise SystemExit(f"layout: {kind} w={w} ng={fingers} shows {len(strips)} strips")
    # strips of short devices lie 0.63 um apart, so their drops are as narrow as the strips
    if len(set(nets)) == 1:
        cell.rect(METAL1, strips[0].left, strips[0].bottom - 0.6, strips[-1].right, strips[0].bottom + 0.2)
        cell.drop_metal1(row, nets[0], strips[0].center().x, strips[0].bottom - 0.6)
    else:
        for index, strip in enumerate(strips):
            cell.drop_metal1(row, nets[index % len(nets)], strip.center().x, strip.bottom + 0.2, strip.width())

    gates = device.boxes(GATPOLY)
    left, right, top = gates[0].left, gates[-1].right, gates[0].top
    cell.rect(GATPOLY, left, top, right, top + 0.8)
    centre = (left + right) / 2
    cell.via("GatPoly", "Metal1", centre, top + 0.5)
    cell.via("Metal1", "Metal3", centre, top + 0.5)
    cell.drop_metal3(row, gate, centre, top + 0.5)
    return device


GAP = 0.8  # between neighbouring devices in a row
WELL_GAP = 3.0  # between wells on different nets


def place_row(cell, row, x, y, items):
    """MOS devices and taps left to right with their bottoms at y; returns the extent of each.
    An item is (kind, w, l, fingers, strip nets, gate net), ("ntap1", net), ("ptap1", net) or a
    float, which is extra space."""
    spans = []
    for item in items:
        if isinstance(item, float):
            x += item
            continue
        left = x
        if item[0] in ("ntap1", "ptap1"):
            kind, net = item
            tap(cell, kind, row, net, x + (0.3 if kind == "ntap1" else 0), y + 0.3)
            x += 1.6 + GAP
        else:
            kind, w, l, fingers, strips, gate = item
            box = mos(cell, kind, row, x, y, w, l, fingers, strips, gate).bbox()
            left, x = box.left, box.right + GAP
        spans.append((left, x - GAP))
    return spans


def well(cell, spans, first, last, bottom, top):
    """One n-well over items first to last of a row."""
    cell.rect(NWELL, spans[first][0] - 0.3, bottom - 0.5, spans[last][1] + 0.3, top + 0.5)


def tap(cell, kind, row, net, x, y):
    """A 1 um substrate (ptap1) or well (ntap1) tie taken down to its net's track."""
    placed = cell.place(kind, {"w": "1u", "l": "1u"}, x, y)
    cell.drop_metal1(row, net, x + 0.5, y + 0.5)
    return placed


def mim(cell, row, top_net, bottom_net, x, y, size):
    """A cap_cmim whose top plate (TopMetal1) and bottom plate (Metal5) are brought out on tabs
    below it and taken down on Metal3."""
    cell.place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    cell.rect(METAL5, x + 1, y - 4.2, x + 3, y)
    cell.via("Metal3", "Metal5", x + 2, y - 3.5)
    cell.drop_metal3(row, bottom_net, x + 2, y - 3.5)
    cell.rect(TOPMETAL1, x + size - 4, y - 6.5, x + size - 1, y + 1)
    cell.via("Metal3", "TopMetal1", x + size - 2.5, y - 5.5)
    cell.drop_metal3(row, top_net, x + size - 2.5, y - 5.5)
