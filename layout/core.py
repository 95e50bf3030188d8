import math
import os
from collections import Counter
from itertools import groupby
from types import SimpleNamespace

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
    # centred array of cuts in a box that already holds their enclosures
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
CUT = {"mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
PAD = {
    "mcon": ((0.085, 0.165), (0.145, 0.145)),
    "via1": ((0.16, 0.13), (0.16, 0.13)),
    "via2": ((0.185, 0.14), (0.25, 0.25)),
    "via3": ((0.25, 0.25), (0.25, 0.25)),
    "via4": ((0.6, 0.6), (0.8, 0.8)),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]


def via(cell, x, y, bottom, top):
    for level in range(STACK.index(bottom), STACK.index(top)):
        cut = ("mcon", "via1", "via2", "via3", "via4")[level]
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


def mos(cell, x0, y0, kind, w, l, gates, strips, bottom=()):
    # gates[i] lies between strips[i] and strips[i + 1]; gates in bottom take their bars below the island
    assert len(strips) == len(gates) + 1
    island = SimpleNamespace(w=w, l=l, strips=strips, x0=x0, y0=y0)
    island.gate_x = [x0 + END + i * (l + SD) for i in range(len(gates))]
    island.strip_x = [x0 + 0.145] + [x + l + SD / 2 for x in island.gate_x[:-1]] + [island.gate_x[-1] + l + 0.17]
    x1 = island.x1 = island.gate_x[-1] + l + END
    rect(cell, "diff", x0, y0, x1, y0 + w)
    rect(cell, IMPLANT[kind.split("_")[0]], x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    # bars join runs of equal gate nets on one side
    island.bars = []
    for side in (1, -1):
        own = [(i, net) for i, net in enumerate(gates) if net != "dummy" and (net in bottom) == (side < 0)]
        for net, run in groupby(own, key=lambda item: item[1]):
            island.bars.append((net, side, [i for i, _ in run]))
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
    mcount = max(1, int((w - 0.12 + 0.19 + 1e-6) // 0.36))
    half = max(count * 0.34 - 0.01, mcount * 0.36 - 0.19) / 2
    for x in island.strip_x:
        cuts(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
        cuts(cell, "mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
        rect(cell, "li", x - 0.085, y0 + w / 2 - half, x + 0.085, y0 + w / 2 + half)
        rect(cell, "met1", x - 0.13, y0 - 0.22, x + 0.13, y0 + w + 0.22)
    return island


def tap(cell, kind, x0, y0, x1, y1):
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
    rect(cell, "met1", x0, y0, x1, y1)


# passives

HEAD = 2.08        # end of a poly resistor past its body, contact slots and their enclosure


def resistor(cell, x, y, w, l):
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
    # the top plate takes a via3 every step um, plenty at audio frequencies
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
TRACK = {"p": 0.6, "m": -0.6, "g": 0.0}      # join tracks over the heads of each side's units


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

    def band(self, islands, buses, gap=0.8, x0=0.0, space=0.6):
        # islands of (kind, w, l, gates, strips, bottom), met2 buses over them and gate lines beside
        cell = self.cell
        below = {g for i in islands for g in i[3] if g in i[5]}
        w_min = min(i[1] for i in islands)
        w_max = max(i[1] for i in islands)

        # buses that do not fit over the narrowest island go below it, where no gate bar is
        extra = max(0.0, (len(buses) - 1) * LINE - (w_min + 0.12))
        assert not (extra and below), (buses, w_min)
        y0 = self.top + space + (BAR_Y + LINE * (len(below) - 1) + 0.3 if below else 0.3 + extra)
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
        levels = {side: list(dict.fromkeys(bar[0] for island in drawn for bar in island.bars if bar[1] == side))
                  for side in (1, -1)}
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

    def row(self, units, internal=(), order=lambda nets, end: nets, side=lambda net: "g", x0=0.0, space=1.0):
        # res_high_po units of (w, l, bottom net, top net, region); a dummy is strapped and tied to VSS below.
        # An internal net with its heads on one side of one region is joined over the heads, every
        # other head reaches a met2 line of its net outside the row.
        cell = self.cell
        heads = {}
        for i, (w, l, bottom, top, region) in enumerate(units):
            heads[(i, -1)] = "VSS" if bottom == "dummy" else bottom
            if bottom != "dummy":
                heads[(i, 1)] = top
        places = {}
        for (i, end), net in sorted(heads.items()):
            places.setdefault((net, end), []).append(i)
        joined = {(net, end) for (net, end), slots in places.items() if net in internal and (net, -end) not in places
                  and len({units[i][4] for i in slots}) == 1}
        lines = {end: order([net for net, e in places if e == end and (net, e) not in joined], end) for end in (-1, 1)}
        y0 = self.top + space + 0.8 + LINE * len(lines[-1])
        height = max(u[1] for u in units) + 2 * HEAD
        xs = [x0 + sum(u[0] + 0.48 for u in units[:i]) for i in range(len(units))]
        head_y, centre = {}, []
        for i, (w, l, bottom, top, region) in enumerate(units):
            head_y[(i, -1)], head_y[(i, 1)] = resistor(cell, xs[i], y0, w, l)
            if bottom == "dummy":
                rect(cell, "met1", xs[i] + 0.05, head_y[(i, -1)], xs[i] + w - 0.05, head_y[(i, 1)])
            centre.append(xs[i] + w / 2)
        self.span = max(self.span, xs[-1] + units[-1][0])

        # neighbours join on met1, others on a met2 track over the heads between
        for net, end in joined:
            slots = places[(net, end)]
            for i, k in zip(slots, slots[1:]):
                y = head_y[(i, end)]
                if k == i + 1:
                    rect(cell, "met1", xs[i] + 0.3, y - 0.3, xs[k] + units[k][0] - 0.3, y + 0.3)
                    continue
                y += TRACK[side(net)]
                for j in (i, k):
                    rect(cell, "via1", centre[j] - 0.075, y - 0.075, centre[j] + 0.075, y + 0.075)
                rect(cell, "met2", centre[i] - 0.16, y - 0.15, centre[k] + 0.16, y + 0.15)

        # lines; a net listed twice is drawn again across the whole row as a shield
        line_y, reach = {}, {}
        for end in (-1, 1):
            for k, net in enumerate(lines[end]):
                y = snap(y0 - 0.8 - LINE * k if end < 0 else y0 + height + 0.8 + LINE * k)
                reach[(net, y)] = (centre[0], centre[-1]) if (net, end) in line_y else None
                line_y.setdefault((net, end), y)
        for (i, end), net in heads.items():
            if (net, end) in joined:
                continue
            ly, hy, cx = line_y[(net, end)], head_y[(i, end)], centre[i]
            rect(cell, "met1", cx - 0.16, min(ly, hy) - 0.13, cx + 0.16, max(ly, hy) + 0.13)
            rect(cell, "via1", cx - 0.075, ly - 0.075, cx + 0.075, ly + 0.075)
            low, high = reach[(net, ly)] or (cx, cx)
            reach[(net, ly)] = (min(low, cx), max(high, cx))
        for (net, y), span in reach.items():
            low, high = span or (centre[0], centre[-1])
            self.line(net, y, low - 0.5, high + 0.5)
        self.top = y0 + height + 0.8 + LINE * max(len(lines[1]) - 1, 0) + 0.15

    def caps(self, caps, space=1.5):
        # MIM capacitors of (size, top net, bottom net, x); met3 strips take each plate to its met2 line
        cell = self.cell
        bottoms = list(dict.fromkeys(c[2] for c in caps))
        tops = list(dict.fromkeys(c[1] for c in caps))
        y0 = self.top + space + LINE * len(bottoms) + 0.5
        height = max(c[0] for c in caps)
        top_lines = [snap(y0 + height + 2.8 + LINE * k) for k in range(len(tops))]
        bottom_lines = [snap(y0 - 0.8 - LINE * k) for k in range(len(bottoms))]
        reach = {}
        for size, top, bottom, x in caps:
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
        for nets, ys in ((bottoms, bottom_lines), (tops, top_lines)):
            for net, y in zip(nets, ys):
                self.line(net, y, reach[net][0] - 0.5, reach[net][1] + 0.5)
        self.top = top_lines[-1] + 0.15
        return y0

    def taps(self, kind, net, space=0.6, x0=0.0, x1=None):
        # drawn once the widest band is known
        self.pending.append((kind, net, self.top + space, x0, x1))
        self.top += space + 0.41

    def well(self, bottom, x0=-0.5, x1=None):
        self.wells.append((bottom, self.top, x0, x1))

    def trunks(self, order, ports, start=None, low=-0.5):
        # every line reaches its net's trunk; a net of one line and no port keeps none. Ports reach
        # down to low, where the core meets them; with low None all trunks start at their lowest line.
        for kind, net, y0, x0, x1 in self.pending:
            x1 = self.span if x1 is None else x1
            tap(self.cell, kind, x0, y0, x1, y0 + 0.41)
            y = snap(y0 + 0.205)
            rect(self.cell, "met1", x1 - 0.3, y - 0.205, x1 + 0.5, y + 0.205)
            rect(self.cell, "via1", x1 + 0.1 - 0.075, y - 0.075, x1 + 0.1 + 0.075, y + 0.075)
            self.line(net, y, x1 - 0.2, x1 + 0.5)
        for y0, y1, x0, x1 in self.wells:
            rect(self.cell, "nwell", x0, y0, self.span + 0.5 if x1 is None else x1, y1)
        counts = Counter(line[0] for line in self.lines)
        needed = [n for n in order if counts.get(n, 0) > 1 or n in ports]
        missing = [n for n in counts if (counts[n] > 1 or n in ports) and n not in needed]
        assert not missing, missing
        start = self.right + 1.0 if start is None else start
        self.trunk_x = {net: snap(start + i * TRUNK) for i, net in enumerate(needed)}
        bottom = {}
        for net, y, x0, x1, layer, width in self.lines:
            if net in self.trunk_x:
                tx = self.trunk_x[net]
                if tx > x1 - 0.3:
                    rect(self.cell, layer, x1 - 0.3, y - width / 2, tx + 0.185, y + width / 2)
                elif tx < x0 + 0.3:
                    rect(self.cell, layer, tx - 0.185, y - width / 2, x0 + 0.3, y + width / 2)
                rect(self.cell, "via2" if layer == "met2" else "via3", tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
                bottom[net] = min(bottom.get(net, y), y - 0.5)
        for net, tx in self.trunk_x.items():
            if low is not None and net in ports:
                bottom[net] = low
            rect(self.cell, "met3", tx - 0.2, bottom[net], tx + 0.2, self.top + 0.5)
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
    # 30 fingers a side in drain-sharing couples, the sides alternating; fingers of 25 um, half the
    # schematic's, keep the middle of each row within 15 um of a well tap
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
    units = ([(2, 53.5, "dummy", "")] + sink + [(2, 53.5, "dummy", ""), (2, 53.5, "fold_inm", "VSS"),
             (2, 53.5, "fold_inp", "VSS"), (2, 53.5, "dummy", ""), (1, 44.94, "dummy", ""), (1, 44.94, "top_inm", "VDD"),
             (1, 44.94, "top_inp", "VDD"), (1, 44.94, "dummy", ""), (1, 20, "miller_p", "drive_p"),
             (1, 20, "miller_n", "drive_n"), (1, 20, "dummy", "")])
    block.row([unit + (0,) for unit in units], internal=node[1:-1])
    block.caps([(30, "OUT", "miller_p", 0.0), (30, "OUT", "miller_n", 33.0)])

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

# unit counts of the window network in 20 k units of 1.41 by 85.64 um; a negative count is units in parallel
UNIT_W, UNIT_L = 1.41, 85.64
SIDE_RESISTORS = [
    ("ri", "in", "sum", 2), ("rf", "out", "sum", 4), ("rt", "VTM", "sum", 1), ("rz", "mid", "VSS", -2),
    ("rx", "out", "xown", 20), ("rxt", "xown", "VTM", 5), ("ra", "vc", "u", 2), ("rb", "xsel", "u", 16),
    ("rr_top", "VDD", "ref", 1), ("rr_bottom", "ref", "VSS", 1),
]
SHARED_RESISTORS = [
    ("rv_top", "VDD", "VREF", 10), ("rv_bottom", "VREF", "VSS", 10), ("rtm", "VBAT", "NTM", 32),
    ("rtg", "NTM", "VSS", 32), ("rtf", "NTM", "VTM", 4), ("rh_bat", "VBAT", "th5", 25), ("rh_bat_rest", "th5", "THH", 3),
    ("rh_vdd", "VDD", "THH", 5), ("rh_gnd", "THH", "th8", 5), ("rh_gnd_rest", "th8", "VSS", 2),
    ("rl_vtm", "VTM", "THL", 4), ("rl_vdd", "VDD", "THL", 55), ("rl_gnd", "THL", "VSS", 11),
]
# the threshold resistors that are no whole number of units, drawn in pieces of the schematic's length
PIECES = {"rh_bat_rest": 71.15, "rh_gnd_rest": 47.02, "rl_vtm": 73.41}

# integrator capacitor array: the top plate of each row of a column, bottom up, over bottom plates that
# are all the junction mid, and the side of each column, so that all four halves share one centroid
CI_UNIT = 63.6
CI_ROWS = ["vc", "sum", "sum", "vc"]
CI_COLUMNS = "pmmpmppm"
HALO = 9.0          # past Magic's 8 um side halo, so that no coupling is extracted
SIDE_CAPS = [(70.56, "ref", "VSS"), (6.92, "out", "xown"), (14.0, "xown", "VTM"), (22.21, "vc", "u"), (7.76, "xsel", "u")]
SHARED_CAPS = [(70.56, "VREF", "VSS"), (44.57, "THH", "VSS"), (70.56, "NTM", "VTM"), (44.57, "THL", "VSS")]
SIDES = {
    "p": {"in": "INN", "out": "OUTP", "sum": "SP", "vc": "VCP", "u": "UP", "xown": "XP", "xother": "XM", "ref": "VREFP"},
    "m": {"in": "INP", "out": "OUTM", "sum": "SM", "vc": "VCM", "u": "UM", "xown": "XM", "xother": "XP", "ref": "VREFM"},
}
OTHER = {"p": "m", "m": "p", "g": "g"}
OWN = {net: side for side in "pm" for key, net in SIDES[side].items() if key != "xother"}


def side_net(net, side):
    if side == "g" or net.isupper():
        return net
    return SIDES[side].get(net, f"{net}_{side}")


def side_of(net):
    return OWN.get(net) or next((s for s in "pm" if net.endswith("_" + s) or f"_{s}_" in net), "g")


def array_units():
    # each side resistor ABBA over the left half, with a shared unit wherever the side changes; the right
    # half mirrors the left with the sides exchanged, and the odd units sit in the middle
    sides, middle, shared, shared_middle = [], [], [], []
    for name, a, b, count in SIDE_RESISTORS:
        sides += [(name, side) for side in ("pmmp" * abs(count))[:abs(count) // 2 * 2]]
        middle += [(name, "p")] * (abs(count) % 2)
    for name, a, b, count in SHARED_RESISTORS:
        shared += [(name, "g")] * (count // 2)
        shared_middle += [(name, "g")] * (count % 2)
    left = []
    for slot in sides:
        if left and left[-1][1] not in ("g", slot[1]):
            left.append(shared.pop(0))
        left.append(slot)
    mirror = lambda slots: [(name, OTHER[side]) for name, side in reversed(slots)]
    parts = [[("dummy", "g")] * 2, left + shared, middle + shared_middle + mirror(middle), mirror(left + shared),
             [("dummy", "g")] * 2]
    slots = [(slot, region) for region, part in enumerate(parts) for slot in part]

    # series units alternate their heads, so that each node is joined on one side of the row
    table = {name: (a, b, count) for name, a, b, count in SIDE_RESISTORS + SHARED_RESISTORS}
    places, heads, internal = {}, {}, []
    for i, (slot, region) in enumerate(slots):
        places.setdefault(slot, []).append(i)
    for (name, side), indices in places.items():
        if name == "dummy":
            continue
        a, b, count = table[name]
        nodes = [side_net(a, side)] + [f"{name}_{side}_{k}" for k in range(1, len(indices))] + [side_net(b, side)]
        if count < 0:
            nodes = [nodes[0], nodes[-1]] * len(indices)
        else:
            internal += nodes[1:-1]
        for j, i in enumerate(indices):
            heads[i] = (nodes[j], nodes[j + 1]) if j % 2 == 0 or count < 0 else (nodes[j + 1], nodes[j])
    units = [(UNIT_W, PIECES.get(name, UNIT_L), *heads.get(i, ("dummy", "")), region)
             for i, ((name, side), region) in enumerate(slots)]
    return units, internal


def window_order(nets, end):
    # the two sides' lines apart, with a VSS line between and one more outside the top row
    group = {side: [net for net in nets if side_of(net) == side and net != "VSS"] for side in "pgm"}
    if end < 0:
        return group["m"] + group["g"] + ["VSS"] + group["p"]
    return group["p"] + ["VSS"] + group["g"] + group["m"] + ["VSS"]


def mim_array(block, centre, gap):
    # each column holds one side on one met3 sheet of mid; p columns reach their met4 buses above the
    # array and m columns below it, each beyond the halo of the other side's plates
    cell, size = block.cell, CI_UNIT
    pitch_x, pitch_y = size + 3.6, size + 2.0
    half = len(CI_COLUMNS) // 2
    xs = [centre - gap / 2 - size - (half - 1 - c) * pitch_x if c < half else centre + gap / 2 + (c - half) * pitch_x
          for c in range(2 * half)]
    nets = ["mid", "vc", "sum"]
    buses = {"m": {net: snap(block.top + 1.5 + 2.0 * k) for k, net in enumerate(nets)}}
    y0 = snap(buses["m"]["sum"] + 0.6 + HALO)
    top = y0 + 3 * pitch_y + size
    buses["p"] = {net: snap(top + HALO + 0.6 + 2.0 * k) for k, net in enumerate(nets)}
    shield_y = snap(y0 - 3.0)
    reach = {}
    for c, side in enumerate(CI_COLUMNS):
        x = xs[c]
        for r in range(4):
            mim(cell, x, y0 + r * pitch_y, size, step=6.0)
        rect(cell, "met3", x - 0.14, y0 - 0.14, x + size + 0.14, top + 0.14)
        sums = [r for r, net in enumerate(CI_ROWS) if net == "sum"]
        rect(cell, "met4", x + 0.1, y0 + sums[0] * pitch_y + 1.0, x + size - 0.1, y0 + sums[-1] * pitch_y + size - 1.0)
        for k, net in enumerate(nets):
            bx, by = x + (0.2 + 0.3 * k) * size, buses[side][net]
            if net == "mid":
                edge = top if side == "p" else y0
                rect(cell, "met3", bx - 0.5, min(edge, by - 0.6), bx + 0.5, max(edge, by + 0.6))
                via(cell, bx, by, "met3", "met4")
            else:
                ends = [y0 + r * pitch_y + size / 2 for r, n in enumerate(CI_ROWS) if n == net] + [by]
                for y in ends:
                    via(cell, bx, y, "met4", "met5")
                rect(cell, "met5", bx - 0.8, min(ends) - 0.8, bx + 0.8, max(ends) + 0.8)
            low, high = reach.get((net, side), (bx, bx))
            reach[(net, side)] = (min(low, bx), max(high, bx))

        # VSS shields between columns of opposite sides
        if c + 1 < len(CI_COLUMNS) and c + 1 != half and CI_COLUMNS[c + 1] != side:
            sx = x + size + 1.8
            for layer in ("met3", "met4"):
                rect(cell, layer, sx - 0.3, shield_y, sx + 0.3, top + 0.5)
            via(cell, sx, shield_y + 0.3, "met2", "met4")
    block.line("VSS", shield_y + 0.3, xs[0], xs[-1] + size)
    for (net, side), (low, high) in reach.items():
        block.line(side_net(net, side), buses[side][net], low - 1.0, high + 1.0, layer="met4", width=1.2)
    block.top = buses["p"]["sum"] + 0.6


def window():
    block = Block("window")
    own = {"p": ["INN", "OUTP", "VREFP", "SP", "VCP", "UP", "xsel_p", "mid_p", "XP"],
           "m": ["XM", "mid_m", "xsel_m", "UM", "VCM", "SM", "VREFM", "OUTM", "INP"]}
    shared = ["VDD", "VSS", "VBAT", "VREF", "NTM", "VTM", "THH", "THL", "th5", "th8", "SYNC_OFF", "SYNC_ON"]
    trunks = own["p"] + shared + own["m"]
    gap = len(trunks) * TRUNK + 4.0
    centre = block.centre = snap(len(CI_COLUMNS) // 2 * (CI_UNIT + 3.6) + gap / 2)
    mim_array(block, centre, gap)
    units, internal = array_units()
    block.row(units, internal, window_order, side_of, x0=snap(centre - sum(u[0] + 0.48 for u in units) / 2 + 0.24))

    # small capacitors, each side's outside the shared ones
    row = []
    x = centre - gap / 2
    for k, (size, top, bottom) in enumerate(SHARED_CAPS[:2] + SIDE_CAPS):
        x -= size + 3.0
        pair = [(top, bottom), SHARED_CAPS[2 + k][1:]] if k < 2 else [(side_net(top, s), side_net(bottom, s)) for s in "pm"]
        row.append((size, *pair[0], snap(x)))
        row.append((size, *pair[1], snap(2 * centre - x - size)))
    plates = block.caps(row)

    # coupling select gates and the inverter over the trunks, between the shared capacitors; each side's
    # pair in a band of its own, with the rail between the two sides' lines
    top, block.top = block.top, plates
    x0 = snap(centre - 8.0)
    for kind, rail, width, on, off in (("nfet", "VSS", 1, "SYNC_ON", "SYNC_OFF"), ("pfet", "VDD", 2, "SYNC_OFF", "SYNC_ON")):
        tap = "p" if kind == "nfet" else "n"
        if kind == "pfet":
            well = block.top + 1.0
        block.taps(tap, rail, space=1.5 if kind == "nfet" else 1.4, x0=x0, x1=x0 + 16.0)
        block.band([(kind, width, 0.15, [on, off], ["XM", "xsel_p", "XP"], ())], ["XM", rail, "xsel_p", "XP"], x0=x0)
        block.band([(kind, width, 0.15, [off, on], ["XM", "xsel_m", "XP"], ())], ["XP", rail, "XM", "xsel_m"], x0=x0)
        block.band([(kind, width / 2, 0.15, ["SYNC_OFF"], ["SYNC_ON", rail], ())], ["SYNC_ON", rail], x0=x0)
        block.taps(tap, rail, x0=x0, x1=x0 + 16.0)
    block.top += 0.5
    block.well(well, x0=x0 - 0.5, x1=x0 + 16.5)
    assert block.top < top - 4.0
    block.top = top
    ports = ["INP", "INN", "OUTP", "OUTM", "VBAT", "VDD", "VSS", "SYNC_OFF", "SP", "VCP", "UP", "SM", "VCM", "UM", "THH",
             "THL", "VREF", "VREFP", "VREFM", "VTM", "NTM"]
    block.trunks(trunks, ports, start=snap(centre - (len(trunks) - 1) * TRUNK / 2), low=None)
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
    # the window below, the blocks in one row above it and a channel of met4 tracks between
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
