import math
import os

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "via4": (71, 44), "met5": (72, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))


def label(cell, net, layer, x, y):
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box that already holds the enclosures."""
    columns = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    rows = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * (size + space))
            y = snap(bottom + j * (size + space))
            rect(cell, layer, x, y, x + size, y + size)


# via stacks: cut sizes, and the half sizes of the pads below and above a cut
CUT = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
PAD = {
    "mcon": ((0.085, 0.165), (0.145, 0.145)),
    "via1": ((0.16, 0.13), (0.16, 0.13)),
    "via2": ((0.185, 0.14), (0.25, 0.25)),
    "via3": ((0.25, 0.25), (0.25, 0.25)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]


def via(cell, x, y, bottom, top):
    """One cut a level from layer bottom up to layer top, centred on (x, y)."""
    for level in range(STACK.index(bottom), STACK.index(top)):
        cut = ("mcon", "via1", "via2", "via3")[level]
        half = CUT[cut] / 2
        for layer, (px, py) in zip(STACK[level:level + 2], PAD[cut]):
            rect(cell, layer, x - px, y - py, x + px, y + py)
        rect(cell, cut, x - half, y - half, x + half, y + half)


# transistors

SD = 0.34          # source and drain width between gates
END = 0.315        # diffusion past the outer gates
BAR = 0.34         # diffusion edge to gate bar
BAR_Y = 0.505      # diffusion edge to the centre of a gate bar
LINE = 0.44        # pitch of met2 lines
IMPLANT = {"nfet": "nsdm", "pfet": "psdm"}


class Island:
    """Coordinates of one drawn transistor island."""


def mos(cell, x0, y0, kind, w, l, gates, strips, bottom=()):
    """One diffusion island, gates[i] between strips[i] and strips[i + 1].

    Gate nets in bottom are contacted by bars below the island, the others by bars above.
    A gate named "dummy" at either end is tied to its outer strip.
    """
    assert len(strips) == len(gates) + 1
    island = Island()
    island.w, island.l, island.strips = w, l, strips
    island.gate_x = [x0 + END + i * (l + SD) for i in range(len(gates))]
    island.strip_x = [x0 + 0.145] + [x + l + SD / 2 for x in island.gate_x[:-1]] + [island.gate_x[-1] + l + 0.17]
    x1 = island.gate_x[-1] + l + END
    island.x0, island.x1, island.y0 = x0, x1, y0
    rect(cell, "diff", x0, y0, x1, y0 + w)
    rect(cell, IMPLANT[kind.split("_")[0]], x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    # bars join runs of equal gate nets on one side
    island.bars = []
    for side in (1, -1):
        run = []
        for i, net in enumerate(gates + ["end"]):
            if net != "end" and (net == "dummy" or (net in bottom) != (side < 0)):
                continue
            if run and (net != gates[run[0]]):
                island.bars.append((gates[run[0]], side, run))
                run = []
            if net != "end":
                run.append(i)
    for net, side, run in island.bars:
        left, right = island.gate_x[run[0]], island.gate_x[run[-1]] + l
        if right - left < 0.27:
            left, right = (left + right) / 2 - 0.135, (left + right) / 2 + 0.135
        edge = y0 + w + BAR if side > 0 else y0 - BAR
        centre = edge + side * 0.165
        rect(cell, "poly", left, edge, right, edge + side * 0.33)
        count = max(1, int((right - left - 0.1 + 0.19) // 0.36))
        start = (left + right) / 2 - (count * 0.36 - 0.19) / 2
        for i in range(count):
            rect(cell, "licon", start + i * 0.36, centre - 0.085, start + i * 0.36 + 0.17, centre + 0.085)
            rect(cell, "mcon", start + i * 0.36, centre - 0.085, start + i * 0.36 + 0.17, centre + 0.085)
        rect(cell, "li", start, edge, start + count * 0.36 - 0.19, edge + side * 0.33)
        rect(cell, "met1", start - 0.06, centre - 0.145, start + count * 0.36 - 0.13, centre + 0.145)
    for side in (1, -1):
        if any(bar[1] == side for bar in island.bars) or (side > 0 and "dummy" in gates):
            edge = y0 + w + BAR if side > 0 else y0 - BAR
            rect(cell, "npc", x0 - 0.1, edge - side * 0.1, x1 + 0.1, edge + side * 0.43)

    for x, net in zip(island.gate_x, gates):
        top = y0 + w + BAR + 0.01 if net == "dummy" or net not in bottom else y0 + w + 0.13
        low = y0 - BAR - 0.01 if net in bottom else y0 - 0.13
        rect(cell, "poly", x, low, x + l, top)

    # dummy heads
    for index, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
        if gates[index] != "dummy":
            continue
        centre_x = island.gate_x[index] + l / 2
        half = max(l, 0.27) / 2
        edge = y0 + w + BAR
        rect(cell, "poly", centre_x - half, edge, centre_x + half, edge + 0.33)
        rect(cell, "licon", centre_x - 0.085, edge + 0.08, centre_x + 0.085, edge + 0.25)
        sx = island.strip_x[strip]
        rect(cell, "li", min(centre_x, sx) - 0.085, edge, max(centre_x, sx) + 0.085, edge + 0.33)
        rect(cell, "li", sx - 0.085, y0 + w / 2, sx + 0.085, edge + 0.33)

    # strips
    count = max(1, int((w - 0.12 + 0.17 + 1e-6) // 0.34))
    first = y0 + w / 2 - (count * 0.34 - 0.17) / 2
    mcount = max(1, int((w - 0.12 + 0.19 + 1e-6) // 0.36))
    mfirst = y0 + w / 2 - (mcount * 0.36 - 0.19) / 2
    for x in island.strip_x:
        for j in range(count):
            rect(cell, "licon", x - 0.085, first + j * 0.34, x + 0.085, first + j * 0.34 + 0.17)
        rect(cell, "li", x - 0.085, min(first - 0.08, mfirst), x + 0.085,
             max(first + count * 0.34 - 0.09, mfirst + mcount * 0.36 - 0.19))
        for j in range(mcount):
            rect(cell, "mcon", x - 0.085, mfirst + j * 0.36, x + 0.085, mfirst + j * 0.36 + 0.17)
        rect(cell, "met1", x - 0.13, y0 - 0.22, x + 0.13, y0 + w + 0.22)
    return island


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate ("p") or well ("n") tap with its contacts up to met1."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
    rect(cell, "met1", x0, y0, x1, y1)


# passives

HEAD = 2.08        # end of a poly resistor past its body, contact slots and their enclosure


def resistor(cell, x, y, w, l):
    """res_high_po unit with its bottom left corner of poly at (x, y), contacted up to met1."""
    top = y + l + 2 * HEAD
    rect(cell, "poly", x, y, x + w, top)
    rect(cell, "polyres", x, y + HEAD, x + w, top - HEAD)
    rect(cell, "npc", x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
    rect(cell, "psdm", x - 0.24, y - 0.11, x + w + 0.24, top + 0.11)
    rect(cell, "rpm", x - 0.24, y - 0.2, x + w + 0.24, top + 0.2)
    slots = max(1, int((w - 0.16 + 0.52) // 0.71))
    left = x + w / 2 - (slots * 0.71 - 0.52) / 2
    for y0 in (y + 0.08, top - HEAD):
        for i in range(slots):
            rect(cell, "licon", left + i * 0.71, y0, left + i * 0.71 + 0.19, y0 + 2.0)
    for y0, y1 in ((y, y + HEAD + 0.08), (top - HEAD - 0.08, top)):
        rect(cell, "li", x, y0, x + w, y1)
        cuts(cell, "mcon", x + 0.06, y0 + 0.06, x + w - 0.06, y1 - 0.06, 0.17, 0.19)
    rect(cell, "met1", x + 0.05, y + 0.03, x + w - 0.05, y + HEAD + 0.055)
    rect(cell, "met1", x + 0.05, top - HEAD - 0.055, x + w - 0.05, top - 0.03)
    return (y + 1.05, top - 1.05)


def mim(cell, x, y, size, step=4.0):
    """cap_mim_m3_1 with capm from (x, y), the met3 bottom plate and met4 top plate over it.

    The top plate takes a via3 every step um, which is plenty at audio frequencies.
    """
    rect(cell, "capm", x, y, x + size, y + size)
    rect(cell, "met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    rect(cell, "met4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    count = max(1, int((size - 0.6) // step) + 1)
    pitch = (size - 0.6 - 0.2) / max(count - 1, 1)
    for i in range(count):
        for j in range(count):
            vx, vy = snap(x + 0.3 + i * pitch), snap(y + 0.3 + j * pitch)
            rect(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)


# blocks: bands of devices on the left, one met3 trunk a net on the right

TRUNK = 0.8


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.lines = []        # net, y, x from and to, layer and width of every line
        self.top = 0.0
        self.right = 0.0
        self.span = 0.0
        self.pending = []
        self.wells = []

    def line(self, net, y, x0, x1, layer="met2", width=0.3):
        rect(self.cell, layer, x0, y - width / 2, x1, y + width / 2)
        self.lines.append((net, y, x0, x1, layer, width))
        self.right = max(self.right, x1)

    def band(self, islands, buses, gap=0.8, x0=0.0, space=0.6, base=None):
        """A row of islands with shared met2 buses, bottom up, and gate lines.

        islands holds (kind, w, l, gates, strips, bottom) for each island.
        """
        cell = self.cell
        below = {g for i in islands for g in i[3] if g in i[5]}
        w_min = min(i[1] for i in islands)
        w_max = max(i[1] for i in islands)

        # buses that do not fit over the narrowest island go below it, where no gate bar is
        extra = max(0.0, (len(buses) - 1) * LINE - (w_min + 0.12))
        assert not (extra and below), (buses, w_min)
        base = self.top if base is None else base
        y0 = base + space + (BAR_Y + LINE * (len(below) - 1) + 0.3 if below else 0.3 + extra)
        drawn = []
        x = x0
        for kind, w, l, gates, strips, bottom in islands:
            island = mos(cell, x, y0, kind, w, l, gates, strips, bottom)
            drawn.append(island)
            x = island.x1 + gap
        x1 = x - gap
        self.span = max(self.span, x1)

        lo, hi = y0 - 0.06 - extra, y0 + w_min + 0.06
        step = (hi - lo) / (len(buses) - 1) if len(buses) > 1 else 0
        bus_y = [snap(lo + i * step) if len(buses) > 1 else snap(y0 + w_min / 2) for i in range(len(buses))]
        for net, y in zip(buses, bus_y):
            self.line(net, y, x0 - 0.3, x1 + 0.3)
        for island in drawn:
            for sx, net in zip(island.strip_x, island.strips):
                if extra:
                    rect(cell, "met1", sx - 0.13, lo - 0.16, sx + 0.13, y0)
                ys = [y for bus, y in zip(buses, bus_y) if bus == net]
                assert ys, net
                for y in ys:
                    rect(cell, "via1", sx - 0.075, y - 0.075, sx + 0.075, y + 0.075)

        # gate lines, one level a net on each side
        levels = {1: [], -1: []}
        for island in drawn:
            for net, side, run in island.bars:
                if net not in levels[side]:
                    levels[side].append(net)
        top = y0 + w_max + 0.77
        for side in (1, -1):
            first = y0 + w_max + BAR_Y if side > 0 else y0 - BAR_Y
            for k, net in enumerate(levels[side]):
                y = snap(first + side * k * LINE)
                self.line(net, y, x0 - 0.3, x1 + 0.3)
                if side > 0:
                    top = max(top, y + 0.15)
            for island in drawn:
                for net, side_, run in island.bars:
                    if side_ != side:
                        continue
                    y = snap(first + side * levels[side].index(net) * LINE)
                    bar_y = island.y0 + island.w + BAR_Y if side > 0 else island.y0 - BAR_Y
                    bx = (island.gate_x[run[0]] + island.gate_x[run[-1]] + island.l) / 2
                    rect(cell, "met1", bx - 0.16, min(y, bar_y) - 0.13, bx + 0.16, max(y, bar_y) + 0.13)
                    rect(cell, "via1", bx - 0.075, y - 0.075, bx + 0.075, y + 0.075)
        self.top = top
        return drawn

    def resistors(self, units, below, above, space=1.0, x0=0.0):
        """A row of res_high_po units, each (w, l, bottom net, top net); "dummy" units are strapped
        and tied to VSS. Heads of a net in below or above reach its met2 line, the others are joined
        to the neighbouring head of their net.
        """
        cell = self.cell
        y0 = self.top + space + 0.8 + LINE * len(below)
        height = max(u[1] for u in units) + 2 * HEAD
        x = x0
        heads = []
        for w, l, bottom, top in units:
            low, high = resistor(cell, x, y0, w, l)
            if bottom == "dummy":
                rect(cell, "met1", x + 0.05, low, x + w - 0.05, high)
                bottom = top = "VSS"
            heads.append((x, w, low, bottom, high, top))
            x += w + 0.48
        self.span = max(self.span, x - 0.48)
        line_y = {}
        for k, net in enumerate(below):
            line_y[(net, -1)] = snap(y0 - 0.8 - LINE * k)
            self.line(net, line_y[(net, -1)], x0 - 0.3, x)
        for k, net in enumerate(above):
            line_y[(net, 1)] = snap(y0 + height + 0.8 + LINE * k)
            self.line(net, line_y[(net, 1)], x0 - 0.3, x)
        joined = set()
        for i, (hx, w, low, bottom, high, top) in enumerate(heads):
            for side, y, net in ((-1, low, bottom), (1, high, top)):
                neighbour = heads[i + 1] if i + 1 < len(heads) else None
                if neighbour and (neighbour[3] if side < 0 else neighbour[5]) == net \
                        and abs((neighbour[2] if side < 0 else neighbour[4]) - y) < 0.05:
                    rect(cell, "met1", hx + 0.3, y - 0.3, neighbour[0] + neighbour[1] - 0.3, y + 0.3)
                    joined.update({(i, side), (i + 1, side)})
                else:
                    assert (net, side) in line_y or (i, side) in joined, net
                if (net, side) in line_y:
                    ly = line_y[(net, side)]
                    cx = hx + w / 2
                    rect(cell, "met1", cx - 0.16, min(y, ly) - 0.13, cx + 0.16, max(y, ly) + 0.13)
                    rect(cell, "via1", cx - 0.075, ly - 0.075, cx + 0.075, ly + 0.075)
        self.top = y0 + height + 0.8 + LINE * max(len(above) - 1, 0) + 0.15

    def caps(self, caps, space=1.5, gap=3.0):
        """A row of MIM capacitors, each (size, top net, bottom net) and optionally its x; met3
        strips take every plate down or up to its met2 line.
        """
        cell = self.cell
        bottoms = list(dict.fromkeys(c[2] for c in caps))
        tops = list(dict.fromkeys(c[1] for c in caps))
        y0 = self.top + space + LINE * len(bottoms) + 0.5
        height = max(c[0] for c in caps)
        top_lines = [snap(y0 + height + 2.8 + LINE * k) for k in range(len(tops))]
        bottom_lines = [snap(y0 - 0.8 - LINE * k) for k in range(len(bottoms))]
        reach = {}
        x = 0.0
        for size, top, bottom, *place in caps:
            x = place[0] if place else x
            mim(cell, x, y0, size)
            ly = bottom_lines[bottoms.index(bottom)]
            rect(cell, "met3", x + 1.0, ly - 0.25, x + 1.5, y0)
            via(cell, x + 1.25, ly, "met2", "met3")
            rect(cell, "met4", x + size - 2.0, y0 + size - 0.1, x + size - 1.0, y0 + size + 2.2)
            rect(cell, "met3", x + size - 2.0, y0 + size + 1.5, x + size - 1.0, y0 + size + 2.2)
            rect(cell, "via3", x + size - 1.6, y0 + size + 1.75, x + size - 1.4, y0 + size + 1.95)
            ty = top_lines[tops.index(top)]
            rect(cell, "met3", x + size - 1.75, y0 + size + 1.5, x + size - 1.25, ty + 0.25)
            via(cell, x + size - 1.5, ty, "met2", "met3")
            for net, px in ((bottom, x + 1.25), (top, x + size - 1.5)):
                low, high = reach.get(net, (px, px))
                reach[net] = (min(low, px), max(high, px))
            self.span = max(self.span, x + size)
            x += size + gap
        for nets, ys in ((bottoms, bottom_lines), (tops, top_lines)):
            for net, y in zip(nets, ys):
                self.line(net, y, reach[net][0] - 0.5, reach[net][1] + 0.5)
        self.top = top_lines[-1] + 0.15
        return y0

    def taps(self, kind, net, space=0.6, x0=0.0, x1=None):
        """Tap strip across the block, drawn once the widest band is known."""
        self.pending.append((kind, net, self.top + space, x0, x1))
        self.top += space + 0.41

    def well(self, bottom, x0=-0.5, x1=None):
        self.wells.append((bottom, self.top, x0, x1))

    def trunks(self, order, ports, start=None):
        """Extends every line to its net's trunk; nets with one line and no port keep none."""
        for kind, net, y0, x0, x1 in self.pending:
            x1 = self.span if x1 is None else x1
            tap(self.cell, kind, x0, y0, x1, y0 + 0.41)
            y = snap(y0 + 0.205)
            rect(self.cell, "met1", x1 - 0.3, y - 0.205, x1 + 0.5, y + 0.205)
            rect(self.cell, "via1", x1 + 0.1 - 0.075, y - 0.075, x1 + 0.1 + 0.075, y + 0.075)
            self.line(net, y, x1 - 0.2, x1 + 0.5)
        for y0, y1, x0, x1 in self.wells:
            rect(self.cell, "nwell", x0, y0, self.span + 0.5 if x1 is None else x1, y1)
        counts = {}
        for net, *_ in self.lines:
            counts[net] = counts.get(net, 0) + 1
        needed = [n for n in order if counts.get(n, 0) > 1 or n in ports]
        missing = [n for n in counts if (counts[n] > 1 or n in ports) and n not in needed]
        assert not missing, missing
        start = self.right + 1.0 if start is None else start
        self.trunk_x = {net: snap(start + i * TRUNK) for i, net in enumerate(needed)}
        bottom = -0.5
        for net, y, x0, x1, layer, width in self.lines:
            if net in self.trunk_x:
                tx = self.trunk_x[net]
                if tx > x1 - 0.3:
                    rect(self.cell, layer, x1 - 0.3, y - width / 2, tx + 0.185, y + width / 2)
                elif tx < x0 + 0.3:
                    rect(self.cell, layer, tx - 0.185, y - width / 2, x0 + 0.3, y + width / 2)
                cut = "via2" if layer == "met2" else "via3"
                rect(self.cell, cut, tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
        for net, tx in self.trunk_x.items():
            rect(self.cell, "met3", tx - 0.2, bottom, tx + 0.2, self.top + 0.5)
            if net in ports:
                label(self.cell, net, "met3", tx, self.top + 0.3)
        self.ports = [n for n in needed if n in ports]


# latch

def latch():
    block = Block("latch")
    block.taps("p", "VSS")
    block.band([("nfet", 0.5, 0.15, ["RST"], ["VSS", "rstb"], ())], ["VSS", "rstb"])
    block.band([("nfet", 1, 0.15, ["R", "RST", "QB", "Q"], ["Q", "VSS", "Q", "VSS", "QB"], ("RST", "Q"))],
               ["Q", "VSS", "QB"])
    block.band([("nfet", 2, 0.15, ["S", "rstb"], ["VSS", "qbn", "QB"], ("rstb",))], ["VSS", "qbn", "QB"])
    block.taps("p", "VSS")
    well = block.top + 1.0
    block.taps("n", "VDD", space=1.4)
    block.band([("pfet", 1, 0.15, ["RST"], ["VDD", "rstb"], ())], ["VDD", "rstb"])
    block.band([("pfet", 3, 0.15, ["QB", "R", "RST", "Q", "S", "rstb"], ["Q", "qp2", "qp1", "VDD", "qbp", "QB", "qbp"],
                 ("R", "Q", "rstb"))], ["Q", "qp2", "qp1", "VDD", "qbp", "QB"])
    block.taps("n", "VDD")
    block.top += 0.5
    block.well(well)
    block.trunks(["VSS", "VDD", "RST", "R", "S", "rstb", "Q", "QB"], ["S", "R", "RST", "Q", "QB", "VDD", "VSS"])
    return block


# comparators
# Each input pair and each load mirror is split into two fingers a device, ABBA with tied dummies.

def comparator_high():
    block = Block("comparator_high")
    block.taps("p", "VSS")
    block.band([
        ("nfet", 1, 1, ["dummy", "nbias", "nbias", "dummy"], ["nbias", "nbias", "VSS", "hold", "hold"], ()),
        ("nfet", 1, 1, ["dummy", "nbias", "nbias", "nbias", "dummy"], ["tail", "tail", "VSS", "tail_boost", "VSS", "VSS"], ()),
        ("nfet", 1, 1, ["dummy", "replica", "replica", "replica", "dummy"],
         ["replica", "replica", "VSS", "second", "VSS", "VSS"], ()),
    ], ["nbias", "hold", "tail_boost", "replica", "second", "tail", "VSS"])
    block.band([("nfet", 2, 0.3, ["dummy", "INP", "INM", "INM", "INP", "dummy"],
                 ["mirror", "mirror", "tail", "first", "tail", "mirror", "mirror"], ("INM",))],
               ["mirror", "tail", "first"])
    block.band([
        ("nfet", 1, 0.15, ["EN"], ["tail", "tail_boost"], ()),
        ("nfet", 1, 0.15, ["enb"], ["second", "hold"], ()),
        ("nfet", 1, 0.15, ["buffer2"], ["OUT", "VSS"], ()),
        ("nfet", 0.42, 0.15, ["second", "EN"], ["buffer1", "VSS", "enb"], ()),
        ("nfet", 0.42, 0.15, ["buffer1"], ["VSS", "buffer2"], ()),
    ], ["tail", "tail_boost", "second", "hold", "OUT", "enb", "buffer1", "buffer2", "VSS"])
    block.taps("p", "VSS")
    well = block.top + 1.0
    block.taps("n", "VDD", space=1.4)
    block.band([
        ("pfet_lvt", 1, 0.5, ["dummy", "IB", "IB", "IB", "IB", "IB", "dummy"],
         ["nbias", "nbias", "VDD", "IB", "VDD", "IB", "VDD", "VDD"], ()),
        ("pfet_lvt", 1, 0.5, ["dummy", "mirror", "mirror", "mirror", "mirror", "dummy"],
         ["mirror", "mirror", "VDD", "first", "VDD", "mirror", "mirror"], ()),
        ("pfet_lvt", 1, 0.5, ["mirror"], ["replica", "VDD"], ()),
    ], ["IB", "nbias", "replica", "first", "mirror", "VDD"])
    block.band([("pfet_lvt", 2, 0.5, ["first"], ["second", "VDD"], ()),
                ("pfet", 2, 0.15, ["second", "buffer2"], ["buffer1", "VDD", "OUT"], ()),
                ("pfet", 1, 0.15, ["EN", "buffer1"], ["enb", "VDD", "buffer2"], ())],
               ["second", "buffer1", "OUT", "enb", "buffer2", "VDD"])
    block.taps("n", "VDD")
    block.top += 0.5
    block.well(well)
    block.trunks(["VSS", "VDD", "IB", "INP", "INM", "EN", "OUT", "nbias", "tail", "tail_boost", "hold", "replica",
                  "mirror", "first", "second", "enb", "buffer1", "buffer2"],
                 ["INP", "INM", "EN", "OUT", "IB", "VDD", "VSS"])
    return block


def comparator_low():
    block = Block("comparator_low")
    block.taps("p", "VSS")
    block.band([
        ("nfet_lvt", 1, 0.5, ["dummy", "mirror", "mirror", "mirror", "mirror", "dummy"],
         ["mirror", "mirror", "VSS", "first", "VSS", "mirror", "mirror"], ()),
        ("nfet_lvt", 1, 0.5, ["mirror"], ["replica", "VSS"], ()),
        ("nfet_lvt", 2, 0.5, ["first"], ["second", "VSS"], ()),
    ], ["replica", "second", "first", "mirror", "VSS"])
    block.band([
        ("nfet", 0.42, 0.15, ["EN", "second"], ["enb", "VSS", "buffer1"], ()),
        ("nfet", 0.42, 0.15, ["buffer1"], ["VSS", "buffer2"], ()),
        ("nfet", 1, 0.15, ["buffer2"], ["VSS", "OUT"], ()),
    ], ["enb", "buffer1", "buffer2", "OUT", "VSS"])
    block.taps("p", "VSS")
    well = block.top + 1.0
    block.taps("n", "VDD", space=1.4)
    block.band([("pfet_lvt", 1, 0.5, ["dummy", "IB", "IB", "IB", "IB", "IB", "IB", "IB", "IB", "dummy"],
                 ["tail", "tail", "VDD", "IB", "VDD", "IB", "VDD", "tail_boost", "VDD", "tail_boost", "tail_boost"], ())],
               ["tail", "IB", "tail_boost", "VDD"])
    block.band([("pfet_lvt", 2, 0.35, ["dummy", "INP", "INM", "INM", "INP", "dummy"],
                 ["mirror", "mirror", "tail", "first", "tail", "mirror", "mirror"], ("INM",))],
               ["mirror", "tail", "first"])
    block.band([
        ("pfet", 1, 0.5, ["replica", "replica"], ["pullup_boost", "VDD", "second"], ()),
        ("pfet", 1, 0.5, ["replica"], ["VDD", "replica"], ()),
    ], ["pullup_boost", "second", "replica", "VDD"])
    block.band([
        ("pfet", 1, 0.15, ["EN", "buffer1"], ["enb", "VDD", "buffer2"], ()),
        ("pfet", 1, 0.15, ["enb"], ["second", "pullup_boost"], ()),
        ("pfet", 2, 0.15, ["enb"], ["tail", "tail_boost"], ()),
        ("pfet", 2, 0.15, ["second", "buffer2"], ["buffer1", "VDD", "OUT"], ()),
    ], ["enb", "second", "pullup_boost", "tail", "tail_boost", "buffer1", "buffer2", "OUT", "VDD"])
    block.taps("n", "VDD")
    block.top += 0.5
    block.well(well)
    block.trunks(["VSS", "VDD", "IB", "INP", "INM", "EN", "OUT", "tail", "tail_boost", "replica", "mirror", "first",
                  "second", "pullup_boost", "enb", "buffer1", "buffer2"],
                 ["INP", "INM", "EN", "OUT", "IB", "VDD", "VSS"])
    return block


# op-amp

def pair_row(first):
    """One row of the input pair: 30 fingers a side in drain-sharing couples, the sides alternating.

    Fingers of 25 um, half the schematic's, keep the middle of each row within 15 um of a well tap.
    """
    gates, strips = ["dummy"], ["tail", "tail"]
    for k in range(30):
        net, drain = (("INM", "fold_inm"), ("INP", "fold_inp"))[(k + first) % 2]
        gates += [net, net]
        strips += [drain, "tail"]
    return ("pfet_lvt", 25, 1.5, gates + ["dummy"], strips + ["tail"], ("INP",))


def opamp():
    block = Block("opamp")
    vbnc_a = ["dummy", "vbnc", "vbnc", "vbnc", "dummy"]
    block.taps("p", "VSS")
    block.band([("nfet", 6, 8, ["dummy", "vbn", "vbn", "dummy"], ["vbn", "vbn", "VSS", "vbfp", "vbfp"], ())],
               ["vbn", "VSS", "vbfp"])
    block.taps("p", "VSS")
    block.band([
        ("nfet_lvt", 10, 4, vbnc_a, ["fold_inm", "fold_inm", "mirror", "fold_inm", "mirror", "mirror"], ()),
        ("nfet_lvt", 10, 4, vbnc_a, ["drive_n", "drive_n", "fold_inp", "drive_n", "fold_inp", "fold_inp"], ()),
        ("nfet_lvt", 10, 4, vbnc_a, ["fold_inp", "fold_inp", "drive_n", "fold_inp", "drive_n", "drive_n"], ()),
        ("nfet_lvt", 10, 4, vbnc_a, ["mirror", "mirror", "fold_inm", "mirror", "fold_inm", "fold_inm"], ()),
        ("nfet_lvt", 7.5, 4, ["dummy", "vbnc", "vbnc", "dummy"], ["replica", "replica", "vbnc", "replica", "replica"], ()),
    ], ["fold_inm", "mirror", "fold_inp", "drive_n", "replica", "vbnc"])
    block.taps("p", "VSS")
    block.band([
        ("nfet", 5, 0.5, ["vbfn"], ["vbfn", "stack_n"], ()),
        ("nfet", 2.2, 1, ["stack_n"], ["stack_n", "VSS"], ()),
        ("nfet", 10, 0.5, ["vbfn"], ["drive_p", "drive_n"], ()),
        ("nfet", 7, 1, ["drive_n"] * 4, ["VSS", "OUT", "VSS", "OUT", "VSS"], ()),
    ], ["vbfn", "stack_n", "drive_p", "drive_n", "OUT", "VSS"])
    block.taps("p", "VSS")

    # poly resistors, the sink chain alternating its heads
    node = ["replica"] + [f"r{k}" for k in range(1, 17)] + ["VSS"]
    sink = [(2, 53.5, node[k], node[k - 1]) if k % 2 else (2, 53.5, node[k - 1], node[k]) for k in range(1, 18)]
    block.resistors([(2, 53.5, "dummy", "")] + sink + [(2, 53.5, "dummy", ""),
                     (2, 53.5, "fold_inm", "VSS"), (2, 53.5, "fold_inp", "VSS"), (2, 53.5, "dummy", ""),
                     (1, 44.94, "dummy", ""), (1, 44.94, "top_inm", "VDD"), (1, 44.94, "top_inp", "VDD"),
                     (1, 44.94, "dummy", ""), (1, 20, "miller_p", "drive_p"), (1, 20, "miller_n", "drive_n"),
                     (1, 20, "dummy", "")],
                    ["fold_inm", "fold_inp", "top_inm", "top_inp", "miller_p", "miller_n", "VSS"],
                    ["replica", "VDD", "drive_p", "drive_n", "VSS"])
    block.caps([(30, "OUT", "miller_p"), (30, "OUT", "miller_n")])

    well = block.top + 1.5
    block.taps("n", "VDD", space=2.5)
    block.band([
        ("pfet_lvt", 10, 2, ["dummy"] + ["IB"] * 16 + ["dummy"],
         ["VDD", "VDD", "tail", "VDD", "tail", "VDD", "tail", "VDD", "IB", "VDD", "tail", "VDD", "tail", "VDD", "tail",
          "VDD", "tail", "VDD", "VDD"], ()),
        ("pfet_lvt", 5, 2, ["dummy", "IB", "IB", "dummy"], ["vbn", "vbn", "VDD", "vbnc", "vbnc"], ()),
        ("pfet_lvt", 5, 2, ["dummy", "IB", "dummy"], ["VDD", "VDD", "vbfn", "vbfn"], ()),
    ], ["VDD", "tail", "IB", "vbn", "vbnc", "vbfn"])
    block.taps("n", "VDD")
    mirror_a = ["dummy", "mirror", "mirror", "dummy"]
    block.band([
        ("pfet_lvt", 10, 2, mirror_a, ["top_inm", "top_inm", "mirror", "top_inm", "top_inm"], ()),
        ("pfet_lvt", 10, 2, mirror_a, ["top_inp", "top_inp", "drive_p", "top_inp", "top_inp"], ()),
        ("pfet_lvt", 10, 2, mirror_a, ["top_inp", "top_inp", "drive_p", "top_inp", "top_inp"], ()),
        ("pfet_lvt", 10, 2, mirror_a, ["top_inm", "top_inm", "mirror", "top_inm", "top_inm"], ()),
    ], ["top_inm", "mirror", "top_inp", "drive_p"])
    block.taps("n", "VDD")
    block.band([
        ("pfet_lvt", 1.65, 0.5, ["stack_p"], ["stack_p", "VDD"], ()),
        ("pfet_lvt", 5, 0.5, ["vbfp"], ["vbfp", "stack_p"], ()),
        ("pfet_lvt", 10, 0.5, ["vbfp"], ["drive_n", "drive_p"], ()),
        ("pfet_lvt", 7, 0.5, ["drive_p"] * 3, ["VDD", "OUT", "VDD", "OUT"], ()),
    ], ["stack_p", "vbfp", "drive_n", "drive_p", "OUT", "VDD"])
    block.taps("n", "VDD")
    block.top += 0.5
    block.well(well)

    # input pair in its own well, tied to the tail
    well = block.top + 1.5
    block.taps("n", "tail", space=2.0)
    for row in range(4):
        block.band([pair_row(row % 2)], ["tail", "fold_inm", "fold_inp"] * 4)
        block.taps("n", "tail")
    block.top += 0.5
    block.well(well)
    block.trunks(["VSS", "VDD", "IB", "INP", "INM", "OUT", "tail", "fold_inm", "fold_inp", "mirror", "drive_p",
                  "drive_n", "top_inm", "top_inp", "vbn", "vbnc", "vbfn", "vbfp", "replica", "stack_n", "stack_p",
                  "miller_p", "miller_n"],
                 ["INP", "INM", "OUT", "IB", "VDD", "VSS"])
    return block


# window

# unit counts of the window network, in 20 k units of 1.41 by 85.64 um; a negative count is parallel units
UNIT_W, UNIT_L = 1.41, 85.64
SIDE_RESISTORS = [
    ("ri", "in", "sum", 2),
    ("rf", "out", "sum", 4),
    ("rt", "VTM", "sum", 1),
    ("rz", "mid", "VSS", -2),
    ("rx", "out", "xown", 20),
    ("rxt", "xown", "VTM", 5),
    ("ra", "vc", "u", 2),
    ("rb", "xsel", "u", 16),
    ("rr_top", "VDD", "ref", 1),
    ("rr_bottom", "ref", "VSS", 1),
]
SHARED_RESISTORS = [
    ("rv_top", "VDD", "VREF", 10),
    ("rv_bottom", "VREF", "VSS", 10),
    ("rtm", "VBAT", "NTM", 32),
    ("rtg", "NTM", "VSS", 32),
    ("rtf", "NTM", "VTM", 4),
    ("rh_bat", "VBAT", "th5", 25),
    ("rh_vdd", "VDD", "THH", 5),
    ("rh_gnd", "THH", "th8", 5),
    ("rl_vdd", "VDD", "THL", 55),
    ("rl_gnd", "THL", "VSS", 11),
]
# threshold resistors that are no whole number of units, drawn in equal pieces of their length at the
# ends of the array, the first two on the left
ODD_RESISTORS = [("rh_odd", "th5", "THH", 215.90, 3), ("rh_gnd_odd", "th8", "VSS", 95.28, 2),
                 ("rl_odd", "VTM", "THL", 297.32, 4)]
# integrator capacitor halves of each side: top plate, bottom plate and units of CI_UNIT um
CI_UNIT = 68.77
CI_HALVES = [("mid", "sum", 8), ("vc", "mid", 8)]
SIDE_CAPS = [(70.56, "ref", "VSS"), (6.92, "out", "xown"), (14.0, "xown", "VTM"), (22.21, "vc", "u"), (7.76, "xsel", "u")]
SHARED_CAPS = [(70.56, "VREF", "VSS"), (44.57, "THH", "VSS"), (70.56, "NTM", "VTM"), (44.57, "THL", "VSS")]
SIDES = {
    "p": {"in": "INN", "out": "OUTP", "sum": "SP", "vc": "VCP", "u": "UP", "xown": "XP", "xother": "XM", "ref": "VREFP"},
    "m": {"in": "INP", "out": "OUTM", "sum": "SM", "vc": "VCM", "u": "UM", "xown": "XM", "xother": "XP", "ref": "VREFM"},
}
OTHER = {"p": "m", "m": "p", "g": "g"}


def side_net(net, side):
    if side == "g" or net.isupper():
        return net
    return SIDES[side].get(net, f"{net}_{side}")


def array_slots():
    """Left half interleaves the sides unit by unit, the right half is its mirror with the sides
    exchanged, and odd units sit in the middle, so that every resistor has its centroid there."""
    left, middle = [], []
    for name, a, b, count in SIDE_RESISTORS:
        left += [(name, "p"), (name, "m")] * (abs(count) // 2)
        middle += [(name, "p")] * (abs(count) % 2)
    shared_middle = []
    for name, a, b, count in SHARED_RESISTORS:
        left += [(name, "g")] * (count // 2)
        shared_middle += [(name, "g")] * (count % 2)
    mirror = lambda slots: [(name, OTHER[side]) for name, side in reversed(slots)]
    centre = middle + shared_middle + mirror(middle)
    right = mirror(left)
    odd_left = [(name, "g") for name, a, b, length, count in ODD_RESISTORS[:2] for k in range(count)]
    odd_right = [(name, "g") for name, a, b, length, count in ODD_RESISTORS[2:] for k in range(count)]
    pad = len(odd_left) - len(odd_right)
    odd_left = [("dummy", "g")] * max(-pad, 0) + odd_left
    odd_right = odd_right + [("dummy", "g")] * max(pad, 0)
    dummies = [("dummy", "g")] * 2
    parts = [dummies + odd_left, left, centre, right, odd_right + dummies]
    regions = [k for k, part in enumerate(parts) for slot in part]
    return [slot for part in parts for slot in part], regions


def resistor_array(block, centre_x, space=1.0):
    """The shared array of window units: heads joined on met2 tracks within a half, met2 lines
    outside the array for the ends of each resistor and for the nodes that cross the middle."""
    cell = block.cell
    slots, regions = array_slots()
    pitch = UNIT_W + 0.48
    x0 = snap(centre_x - (len(slots) * pitch - 0.48) / 2)
    table = {name: (a, b, count) for name, a, b, count in SIDE_RESISTORS + SHARED_RESISTORS}
    table.update({name: (a, b, count) for name, a, b, length, count in ODD_RESISTORS})
    lengths = [UNIT_L] * len(slots)
    for name, a, b, length, count in ODD_RESISTORS:
        piece = snap(length / count)
        places = [i for i, slot in enumerate(slots) if slot[0] == name]
        for j, i in enumerate(places):
            lengths[i] = piece if j < count - 1 else snap(length - (count - 1) * piece)
    positions = {}
    for i, (name, side) in enumerate(slots):
        positions.setdefault((name, side), []).append(i)

    heads = {}          # slot, side of the head -> net
    joins = []          # (slot, slot, head side, track)
    for (name, side), places in positions.items():
        if name == "dummy":
            continue
        a, b, count = table[name]
        a, b = side_net(a, side), side_net(b, side)
        if count < 0:
            for i in places:
                heads[(i, -1)], heads[(i, 1)] = a, b
            continue
        nodes = [a] + [f"{name}_{side}_{k}" for k in range(1, len(places))] + [b]
        for j, i in enumerate(places):
            heads[(i, -1 if j % 2 == 0 else 1)] = nodes[j]
            heads[(i, 1 if j % 2 == 0 else -1)] = nodes[j + 1]
        track = {"p": 0.6, "m": -0.6, "g": 0.0}[side]
        for j in range(len(places) - 1):
            i, k = places[j], places[j + 1]
            if regions[i] == regions[k]:
                joins.append((i, k, 1 if j % 2 == 0 else -1, track))
                del heads[(i, 1 if j % 2 == 0 else -1)], heads[(k, 1 if j % 2 == 0 else -1)]
    for i, (name, side) in enumerate(slots):
        if name == "dummy":
            heads[(i, -1)] = "VSS"

    below = list(dict.fromkeys(net for (i, s), net in sorted(heads.items()) if s < 0))
    above = list(dict.fromkeys(net for (i, s), net in sorted(heads.items()) if s > 0))
    y0 = block.top + space + 0.8 + LINE * len(below)
    height = UNIT_L + 2 * HEAD
    head_y = [{-1: y0 + 1.05, 1: y0 + l + 2 * HEAD - 1.05} for l in lengths]
    centres = []
    for i, (name, side) in enumerate(slots):
        x = x0 + i * pitch
        low, high = resistor(cell, x, y0, UNIT_W, lengths[i])
        if name == "dummy":
            rect(cell, "met1", x + 0.05, low, x + UNIT_W - 0.05, high)
        centres.append(x + UNIT_W / 2)
    for i, k, side, track in joins:
        y = head_y[i][side] + track
        for j in (i, k):
            rect(cell, "via1", centres[j] - 0.075, y - 0.075, centres[j] + 0.075, y + 0.075)
        rect(cell, "met2", centres[i] - 0.16, y - 0.15, centres[k] + 0.16, y + 0.15)
    line_y = {(net, -1): snap(y0 - 0.8 - LINE * k) for k, net in enumerate(below)}
    line_y.update({(net, 1): snap(y0 + height + 0.8 + LINE * k) for k, net in enumerate(above)})
    reach = {}
    for (i, side), net in heads.items():
        ly = line_y[(net, side)]
        cx = centres[i]
        rect(cell, "met1", cx - 0.16, min(ly, head_y[i][side]) - 0.13, cx + 0.16, max(ly, head_y[i][side]) + 0.13)
        rect(cell, "via1", cx - 0.075, ly - 0.075, cx + 0.075, ly + 0.075)
        low, high = reach.get((net, side), (cx, cx))
        reach[(net, side)] = (min(low, cx), max(high, cx))
    for (net, side), y in line_y.items():
        block.line(net, y, reach[(net, side)][0] - 0.5, reach[(net, side)][1] + 0.5)
    block.top = y0 + height + 0.8 + LINE * max(len(above) - 1, 0) + 0.15


def ci_columns():
    """Halves of the left columns, top row first: each holds one unit of a half for each side."""
    pairs = []
    for half, (top, bottom, units) in enumerate(CI_HALVES):
        assert units % 2 == 0
        pairs += [(k + 0.5) / (units // 2) for k in range(units // 2)]
    order = sorted(range(len(pairs)), key=lambda k: pairs[k])
    kinds = [0 if k < CI_HALVES[0][2] // 2 else 1 for k in order]
    assert len(kinds) % 2 == 0
    return [kinds[c:c + 2] if c // 2 % 2 == 0 else kinds[c:c + 2][::-1] for c in range(0, len(kinds), 2)]


def mim_array(block, centre_x, gap):
    """Both integrators' capacitor halves in one array of four rows, the right half the mirror of the
    left with the sides exchanged, each column holding a unit of each side in every half it carries.
    Bottom plates reach met2 lines under each column through a tab below the plate, top plates reach
    met5 lines over it."""
    cell = block.cell
    size = CI_UNIT
    pitch_x, pitch_y = size + 2.0, size + 3.4
    bottoms = [f"{h[1]}_{side}" for side in "pm" for h in CI_HALVES]
    tops = [f"{h[0]}_{side}" for side in "pm" for h in CI_HALVES]
    under = [8.0, 24.0, size - 24.0, size - 8.0]
    over = [13.0, 29.0, size - 29.0, size - 13.0]
    swap = lambda net: net[:-1] + OTHER[net[-1]]
    y_base = block.top + 2.0
    lines = {}
    left = ci_columns()
    count = len(left)
    for column in range(2 * count):
        flip = column >= count
        halves = left[column] if not flip else left[2 * count - 1 - column]
        x = centre_x - gap / 2 - (count - column) * pitch_x + 2.0 if not flip else centre_x + gap / 2 + (column - count) * pitch_x
        for row in range(4):
            side = "p" if (row % 2 == 0) != flip else "m"
            top, bottom = (f"{net}_{side}" for net in CI_HALVES[halves[row // 2]][:2])
            y = y_base + 1.4 + row * pitch_y
            mim(cell, x, y, size, step=6.0)
            rect(cell, "met3", x - 0.14, y - 1.4, x + size + 0.14, y)
            ux = x + (size - under[bottoms.index(swap(bottom))] if flip else under[bottoms.index(bottom)])
            rect(cell, "via2", ux - 0.1, y - 0.87, ux + 0.1, y - 0.67)
            lines.setdefault(("met2", bottom, ux), []).append(y - 0.77)
            ox = x + (size - over[tops.index(swap(top))] if flip else over[tops.index(top)])
            rect(cell, "via4", ox - 0.4, y + size / 2 - 0.4, ox + 0.4, y + size / 2 + 0.4)
            lines.setdefault(("met5", top, ox), []).append(y + size / 2)
    array_top = y_base + 1.4 + 3 * pitch_y + size
    buses = list(dict.fromkeys(bottoms[:2] + tops[:2])) + list(dict.fromkeys(tops[3:1:-1] + bottoms[3:1:-1]))
    bus_y = {net: snap(array_top + 2.5 + 1.5 * k) for k, net in enumerate(buses)}
    reach = {}
    for (layer, net, x), ys in lines.items():
        top = bus_y[net]
        if layer == "met2":
            rect(cell, "met2", x - 0.15, min(ys) - 0.25, x + 0.15, top)
            via(cell, x, top, "met2", "met4")
        else:
            rect(cell, "met5", x - 0.8, min(ys) - 0.8, x + 0.8, top + 0.8)
            rect(cell, "via4", x - 0.4, top - 0.4, x + 0.4, top + 0.4)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, y in bus_y.items():
        block.line(side_net(net.split("_")[0], net.split("_")[1]), y, reach[net][0] - 1.0, reach[net][1] + 1.0,
                   layer="met4", width=1.2)
    block.top = max(bus_y.values()) + 0.6


def window():
    block = Block("window")
    trunks = (["INN", "OUTP", "VREFP", "SP", "VCP", "UP", "xsel_p", "mid_p", "XM"]
              + ["VDD", "VSS", "VBAT", "VREF", "NTM", "VTM", "THH", "THL", "th5", "th8", "SYNC_OFF", "SYNC_ON"]
              + ["XP", "mid_m", "xsel_m", "UM", "VCM", "SM", "VREFM", "OUTM", "INP"])
    gap = len(trunks) * TRUNK + 4.0
    centre = snap(len(ci_columns()) * (CI_UNIT + 2.0) + gap / 2)
    block.centre = centre
    mim_array(block, centre, gap)
    resistor_array(block, centre)

    # small capacitors, each side's outside the shared ones
    row = []
    x = centre - gap / 2
    for k, (size, top, bottom) in enumerate(SHARED_CAPS[:2] + SIDE_CAPS):
        x -= size + 3.0
        if k < 2:
            pair = [(top, bottom), SHARED_CAPS[2 + k][1:]]
        else:
            pair = [(side_net(top, side), side_net(bottom, side)) for side in "pm"]
        row.append((size, *pair[0], snap(x)))
        row.append((size, *pair[1], snap(2 * centre - x - size)))
    plates = block.caps(row)

    # coupling select gates and the inverter over the trunks, between the shared capacitors
    top, block.top = block.top, plates
    islands = [("nfet", 1, 0.15, ["SYNC_ON"], ["XM", "xsel_p"], ()), ("nfet", 1, 0.15, ["SYNC_OFF"], ["xsel_p", "XP"], ()),
               ("nfet", 0.5, 0.15, ["SYNC_OFF"], ["SYNC_ON", "VSS"], ()),
               ("nfet", 1, 0.15, ["SYNC_OFF"], ["XM", "xsel_m"], ()), ("nfet", 1, 0.15, ["SYNC_ON"], ["xsel_m", "XP"], ())]
    x0 = snap(centre - 8.0)
    block.taps("p", "VSS", space=1.5, x0=x0, x1=x0 + 16.0)
    block.band(islands, ["XM", "xsel_p", "XP", "xsel_m", "SYNC_ON", "VSS"], x0=x0, gap=2.0)
    block.taps("p", "VSS", x0=x0, x1=x0 + 16.0)
    well = block.top + 1.0
    block.taps("n", "VDD", space=1.4, x0=x0, x1=x0 + 16.0)
    islands = [("pfet", 2, 0.15, ["SYNC_OFF"], ["XM", "xsel_p"], ()), ("pfet", 2, 0.15, ["SYNC_ON"], ["xsel_p", "XP"], ()),
               ("pfet", 1, 0.15, ["SYNC_OFF"], ["SYNC_ON", "VDD"], ()),
               ("pfet", 2, 0.15, ["SYNC_ON"], ["XM", "xsel_m"], ()), ("pfet", 2, 0.15, ["SYNC_OFF"], ["xsel_m", "XP"], ())]
    block.band(islands, ["XM", "xsel_p", "XP", "xsel_m", "SYNC_ON", "VDD"], x0=x0, gap=2.0)
    block.taps("n", "VDD", x0=x0, x1=x0 + 16.0)
    block.top += 0.5
    block.well(well, x0=x0 - 0.5, x1=x0 + 16.5)
    assert block.top < top - 4.0
    block.top = top
    block.trunks(trunks, ["INP", "INN", "OUTP", "OUTM", "VBAT", "VDD", "VSS", "SYNC_OFF", "SP", "VCP", "UP", "SM", "VCM",
                          "UM", "THH", "THL", "VREF", "VREFP", "VREFM", "VTM", "NTM"], start=snap(centre - (len(trunks) - 1) * TRUNK / 2))
    return block


# core

INSTANCES = [  # block, mirrored, its ports and the core nets they meet, left to right
    ("latch", False, {"S": "SETP", "R": "RESETP", "RST": "RST", "Q": "QP", "QB": "QBP"}),
    ("comparator_low", False, {"INP": "THL", "INM": "UP", "EN": "QP", "OUT": "RESETP", "IB": "ICLP"}),
    ("comparator_high", False, {"INP": "UP", "INM": "THH", "EN": "QBP", "OUT": "SETP", "IB": "ICHP"}),
    ("opamp", False, {"INP": "VREFP", "INM": "SP", "OUT": "VCP", "IB": "IOP"}),
    ("opamp", False, {"INP": "VREF", "INM": "NTM", "OUT": "VTM", "IB": "IOT"}),
    ("opamp", True, {"INP": "VREFM", "INM": "SM", "OUT": "VCM", "IB": "IOM"}),
    ("comparator_high", True, {"INP": "UM", "INM": "THH", "EN": "QBM", "OUT": "SETM", "IB": "ICHM"}),
    ("comparator_low", True, {"INP": "THL", "INM": "UM", "EN": "QM", "OUT": "RESETM", "IB": "ICLM"}),
    ("latch", True, {"S": "SETM", "R": "RESETM", "RST": "RST", "Q": "QM", "QB": "QBM"}),
]
# channel tracks from the window up; the two sides share a track, each on its own half
TRACKS = [("VSS",), ("INN", "INP"), ("OUTP", "OUTM"), ("VBAT",), ("SYNC_OFF",), ("SP", "SM"), ("VCP", "VCM"),
          ("VREF",), ("VREFP", "VREFM"), ("NTM",), ("VTM",), ("IOP", "IOM"), ("IOT",), ("UP", "UM"), ("THH",), ("THL",),
          ("ICHP", "ICHM"), ("ICLP", "ICLM"), ("SETP", "SETM"), ("RESETP", "RESETM"), ("QP", "QM"),
          ("QBP", "QBM"), ("RST",), ("VDD",)]
CORE_PORTS = ["INP", "INN", "OUTP", "OUTM", "VBAT", "VDD", "VSS", "IOP", "IOM", "IOT", "ICHP", "ICLP", "ICHM",
              "ICLM", "RST", "SYNC_OFF", "QP", "QM"]
SUPPLY = 2.0


def core(blocks):
    """The window below, the blocks in one row above it and a channel of met4 tracks between."""
    cell = gdstk.Cell("core")
    window = blocks["window"]
    cell.add(gdstk.Reference(window.cell))
    centre = window.centre
    track_y, y = {}, window.top + 1.5
    for nets in TRACKS:
        width = SUPPLY if nets[0] in ("VDD", "VSS") else 0.5
        y += width / 2
        for net in nets:
            track_y[net] = snap(y)
        y += width / 2 + 0.4
    base = y + 2.0

    drops = [(net, x, window.top + 0.5) for net, x in window.trunk_x.items() if net in window.ports]
    row = [blocks[name] for name, *_ in INSTANCES]
    sizes = [b.cell.bounding_box() for b in row]
    widths = [(high[0] - low[0]) for low, high in sizes]
    gap = 3.0
    middle = len(row) // 2
    left = centre - widths[middle] / 2
    x = left - sum(widths[:middle]) - gap * middle
    for (name, mirrored, nets), block, (low, high), width in zip(INSTANCES, row, sizes, widths):
        if mirrored:
            origin = (x + high[0], base - low[1])
            cell.add(gdstk.Reference(block.cell, origin, rotation=math.pi, x_reflection=True))
            place = lambda tx, o=origin: o[0] - tx
        else:
            origin = (x - low[0], base - low[1])
            cell.add(gdstk.Reference(block.cell, origin))
            place = lambda tx, o=origin: o[0] + tx
        for port in block.ports:
            drops.append((nets.get(port, port), place(block.trunk_x[port]), origin[1] - 0.5))
        x += width + gap

    reach = {}
    for net, x, y in drops:
        ty = track_y[net]
        rect(cell, "met3", x - 0.2, min(y, ty), x + 0.2, max(y, ty))
        via(cell, x, ty, "met3", "met4")
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for net, (low, high) in reach.items():
        width = SUPPLY if net in ("VDD", "VSS") else 0.5
        rect(cell, "met4", low - 0.5, track_y[net] - width / 2, high + 0.5, track_y[net] + width / 2)
        if net in CORE_PORTS:
            label(cell, net, "met4", low, track_y[net])
    missing = [net for net in CORE_PORTS if net not in reach]
    assert not missing, missing
    for nets in TRACKS:
        if len(nets) == 2 and all(net in reach for net in nets):
            assert reach[nets[0]][1] + 2.0 < reach[nets[1]][0], nets
    return cell


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    makers = {"latch": latch, "comparator_high": comparator_high, "comparator_low": comparator_low, "opamp": opamp,
              "window": window}
    blocks = {}
    for name, make in makers.items():
        block = make()
        library = gdstk.Library()
        library.add(block.cell)
        library.write_gds(f"build/gds/{name}.gds")

        # the core takes the blocks without their port labels, which name other nets there
        block.cell.remove(*block.cell.labels)
        blocks[name] = block
    library = gdstk.Library()
    library.add(core(blocks), *[b.cell for b in blocks.values()])
    library.write_gds("build/gds/core.gds")
