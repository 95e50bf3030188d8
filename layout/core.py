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

    def band(self, islands, buses, gap=0.8, x0=0.0, space=0.6, across=()):
        # islands of (kind, w, l, gates, strips, bottom), met2 buses over them and gate lines beside; a bus
        # spans its own strips, or the whole band for a net in across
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
        levels = [bus if isinstance(bus, tuple) else (bus,) for bus in buses]
        for nets, y in zip(levels, bus_y):
            for net in nets:
                xs = [sx for island in drawn for sx, n in zip(island.strip_x, island.strips) if n == net]
                self.line(net, y, (x0 if net in across else min(xs)) - 0.3, (x1 if net in across else max(xs)) + 0.3)
        for island in drawn:
            for sx, net in zip(island.strip_x, island.strips):
                if extra:
                    rect(cell, "met1", sx - 0.13, lo - 0.16, sx + 0.13, y0)
                ys = [y for nets, y in zip(levels, bus_y) if net in nets]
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

    def row(self, units, internal=(), order=lambda spans, end: [(net,) for net in spans], x0=0.0, space=1.0):
        # res_high_po units of (w, l, bottom net, top net); a dummy is strapped and tied to VSS below. An
        # internal net on neighbouring heads at one end is joined there on met1, every other head reaches a
        # met2 line of its net outside the row. order gives the tracks of each end, outward, from the spans
        # of their nets; a track holds nets side by side, and a net given twice is drawn again as a shield.
        cell = self.cell
        heads = {}
        for i, (w, l, bottom, top) in enumerate(units):
            heads[(i, -1)] = "VSS" if bottom == "dummy" else bottom
            if bottom != "dummy":
                heads[(i, 1)] = top
        places = {}
        for (i, end), net in sorted(heads.items()):
            places.setdefault((net, end), []).append(i)
        joined = {(net, end) for (net, end), slots in places.items() if net in internal and (net, -end) not in places
                  and all(k == i + 1 for i, k in zip(slots, slots[1:]))}
        xs = [x0 + sum(u[0] + 0.48 for u in units[:i]) for i in range(len(units))]
        centre = [x + u[0] / 2 for x, u in zip(xs, units)]
        spans = {key: (min(centre[i] for i in slots), max(centre[i] for i in slots))
                 for key, slots in places.items() if key not in joined}
        tracks = {end: order({net: span for (net, e), span in spans.items() if e == end}, end) for end in (-1, 1)}
        y0 = self.top + space + 0.8 + LINE * len(tracks[-1])
        height = max(u[1] for u in units) + 2 * HEAD
        head_y = {}
        for i, (w, l, bottom, top) in enumerate(units):
            head_y[(i, -1)], head_y[(i, 1)] = resistor(cell, xs[i], y0, w, l)
            if bottom == "dummy":
                rect(cell, "met1", xs[i] + 0.05, head_y[(i, -1)], xs[i] + w - 0.05, head_y[(i, 1)])
        self.span = max(self.span, xs[-1] + units[-1][0])
        for net, end in joined:
            slots = places[(net, end)]
            for i, k in zip(slots, slots[1:]):
                ys = head_y[(i, end)], head_y[(k, end)]
                rect(cell, "met1", xs[i] + 0.3, min(ys) - 0.3, xs[k] + units[k][0] - 0.3, max(ys) + 0.3)

        line_y = {}
        for end in (-1, 1):
            for k, nets in enumerate(tracks[end]):
                y = snap(y0 - 0.8 - LINE * k if end < 0 else y0 + height + 0.8 + LINE * k)
                for net in nets:
                    if (net, end) in line_y or (net, end) not in spans:
                        self.line(net, y, centre[0] - 0.5, centre[-1] + 0.5)
                    else:
                        line_y[(net, end)] = y
        assert set(line_y) == set(spans), set(spans) - set(line_y)
        for (i, end), net in heads.items():
            if (net, end) in joined:
                continue
            ly, hy, cx = line_y[(net, end)], head_y[(i, end)], centre[i]
            rect(cell, "met1", cx - 0.16, min(ly, hy) - 0.13, cx + 0.16, max(ly, hy) + 0.13)
            rect(cell, "via1", cx - 0.075, ly - 0.075, cx + 0.075, ly + 0.075)
        for key, y in line_y.items():
            self.line(key[0], y, spans[key][0] - 0.5, spans[key][1] + 0.5)
        self.top = y0 + height + 0.8 + LINE * max(len(tracks[1]) - 1, 0) + 0.15
        return centre

    def caps(self, caps, bottoms, tops, space=1.5):
        # MIM capacitors of (size, top net, bottom net, x, flipped); met3 strips take each plate to its met2
        # line, on the tracks given outward from the plates, a net given twice drawn again as a shield
        cell = self.cell
        y0 = self.top + space + LINE * len(bottoms) + 0.5
        height = max(c[0] for c in caps)
        track_y = {-1: [snap(y0 - 0.8 - LINE * k) for k in range(len(bottoms))],
                   1: [snap(y0 + height + 2.8 + LINE * k) for k in range(len(tops))]}
        line_y, reach = {}, {}
        for end, tracks in ((-1, bottoms), (1, tops)):
            for nets, y in zip(tracks, track_y[end]):
                for net in nets:
                    line_y.setdefault((net, end), y)
        for size, top, bottom, x, flipped in caps:
            mim(cell, x, y0, size)
            low, high = (x + size - 1.5, x + 1.25) if flipped else (x + 1.25, x + size - 1.5)
            ly = line_y[(bottom, -1)]
            rect(cell, "met3", low - 0.25, ly - 0.25, low + 0.25, y0)
            via(cell, low, ly, "met2", "met3")
            rect(cell, "met4", high - 0.5, y0 + size - 0.1, high + 0.5, y0 + size + 2.2)
            rect(cell, "met3", high - 0.5, y0 + size + 1.5, high + 0.5, y0 + size + 2.2)
            rect(cell, "via3", high - 0.1, y0 + size + 1.75, high + 0.1, y0 + size + 1.95)
            ty = line_y[(top, 1)]
            rect(cell, "met3", high - 0.25, y0 + size + 1.5, high + 0.25, ty + 0.25)
            via(cell, high, ty, "met2", "met3")
            for key, px in (((bottom, -1), low), ((top, 1), high)):
                left, right = reach.get(key, (px, px))
                reach[key] = (min(left, px), max(right, px))
            self.span = max(self.span, x + size)
        first = min(c[3] for c in caps)
        last = max(c[3] + c[0] for c in caps)
        for end, tracks in ((-1, bottoms), (1, tops)):
            for nets, y in zip(tracks, track_y[end]):
                for net in nets:
                    left, right = reach[(net, end)] if line_y[(net, end)] == y and (net, end) in reach else (first, last)
                    self.line(net, y, left - 0.5, right + 0.5)
        self.top = track_y[1][-1] + 0.15
        return y0

    def taps(self, kind, net, space=0.6, x0=0.0, x1=None, across=False):
        # drawn once the widest band is known; across draws their line over the whole tap, not a stub at its end
        self.pending.append((kind, net, self.top + space, x0, x1, across))
        self.top += space + 0.41

    def well(self, bottom, x0=-0.5, x1=None):
        self.wells.append((bottom, self.top, x0, x1))

    def trunks(self, order, ports, start=None, low=-0.5, floor=None):
        # every line reaches its net's trunk; a net of one line and no port keeps none, and a net named more
        # than once has a trunk at each place. Ports reach down to low, where the core meets them; with low
        # None each trunk starts at its lowest line, or at floor if that is lower.
        for kind, net, y0, x0, x1, across in self.pending:
            x1 = self.span if x1 is None else x1
            tap(self.cell, kind, x0, y0, x1, y0 + 0.41)
            y = snap(y0 + 0.205)
            rect(self.cell, "met1", x1 - 0.3, y - 0.205, x1 + 0.5, y + 0.205)
            rect(self.cell, "via1", x1 + 0.1 - 0.075, y - 0.075, x1 + 0.1 + 0.075, y + 0.075)
            self.line(net, y, x0 + 0.2 if across else x1 - 0.2, x1 + 0.5)
        for y0, y1, x0, x1 in self.wells:
            rect(self.cell, "nwell", x0, y0, self.span + 0.5 if x1 is None else x1, y1)
        counts = Counter(line[0] for line in self.lines)
        needed = [n for n in order if counts.get(n, 0) > 1 or n in ports]
        missing = [n for n in counts if (counts[n] > 1 or n in ports) and n not in needed]
        assert not missing, missing
        start = self.right + 1.0 if start is None else start
        self.trunk_x = {}
        for i, net in enumerate(needed):
            self.trunk_x.setdefault(net, []).append(snap(start + i * TRUNK))
        bottom = {}
        for net, y, x0, x1, layer, width in self.lines:
            if net not in self.trunk_x:
                continue
            inside = [tx for tx in self.trunk_x[net] if x0 + 0.3 <= tx <= x1 - 0.3]
            if not inside:
                tx = min(self.trunk_x[net], key=lambda tx: abs(tx - (x0 + x1) / 2))
                rect(self.cell, layer, min(x1 - 0.3, tx - 0.185), y - width / 2, max(x0 + 0.3, tx + 0.185), y + width / 2)
                inside = [tx]
            for tx in inside:
                rect(self.cell, "via2" if layer == "met2" else "via3", tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
            bottom[net] = min(bottom.get(net, y), y - 0.5, floor if floor is not None else y)
        for net, places in self.trunk_x.items():
            for tx in places:
                rect(self.cell, "met3", tx - 0.2, low if low is not None and net in ports else bottom[net], tx + 0.2,
                     self.top + 0.5)
                if net in ports:
                    label(self.cell, net, "met3", tx, self.top + 0.3)
        self.ports = [n for n in dict.fromkeys(needed) if n in ports]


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
    block.band([("pfet_lvt", 8, 0.35, ["dummy", "INP", "INM", "INM", "INP", "dummy"],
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
    block.row(units, internal=node[1:-1])
    block.caps([(30, "OUT", "miller_p", 0.0, False), (30, "OUT", "miller_n", 33.0, False)],
               [("miller_p",), ("miller_n",)], [("OUT",)])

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

# each side's network in 20 k units of 1.41 by 85.64 um; a negative count is units in parallel
UNIT_W, UNIT_L = 1.41, 85.64
SIDE_RESISTORS = [
    ("rx", "out", "xown", 20), ("rb", "xsel", "u", 16), ("rxt", "xown", "VTM", 5), ("rf", "out", "sum", 4),
    ("ri", "in", "sum", 2), ("ra", "vc", "u", 2), ("rz", "mid", "VSS", -2), ("rt", "VTM", "sum", 1),
]
# a reference's rail leg is three strings of three units in parallel and its leg from each input pin two
# strings of five; the strings of the left half, outward in. Each pin leg has one string in each half.
REFERENCE = {"rr_top": ("VDD", "ref", 3), "rr_bottom": ("ref", "VSS", 3), "rr_own": ("in", "ref", 5),
             "rr_cross": ("in_other", "ref", 5)}
REFERENCE_STRINGS = [("rr_bottom", "p"), ("rr_own", "p"), ("rr_top", "m"), ("rr_cross", "m"), ("rr_bottom", "m"),
                     ("rr_bottom", "m"), ("rr_own", "m"), ("rr_top", "p"), ("rr_cross", "p"), ("rr_top", "p")]
# the shared chains, each a run of units of these lengths; the odd threshold pieces end their chains
SHARED_RESISTORS = [
    ("rv_top", "VDD", "VREF", [UNIT_L] * 10), ("rv_bottom", "VREF", "VSS", [UNIT_L] * 10),
    ("rtm", "VBAT", "NTM", [UNIT_L] * 32), ("rtg", "NTM", "VSS", [UNIT_L] * 32), ("rtf", "NTM", "VTM", [UNIT_L] * 4),
    ("rh_bat", "VBAT", "THH", [UNIT_L] * 25 + [71.15] * 3), ("rh_vdd", "VDD", "THH", [UNIT_L] * 5),
    ("rh_gnd", "THH", "VSS", [UNIT_L] * 5 + [47.02] * 2), ("rl_vtm", "VTM", "THL", [73.41] * 4),
    ("rl_vdd", "VDD", "THL", [UNIT_L] * 55), ("rl_gnd", "THL", "VSS", [UNIT_L] * 11),
]
TRUNK_GAP = 14      # dummies under the trunks, so that no side unit lies under a shared trunk

# integrator capacitor array: the top plate of each row of a column, bottom up, over bottom plates that
# are all the junction mid, and the side of each column, so that all four halves share one centroid
CI_UNIT = 63.6
CI_ROWS = ["vc", "sum", "sum", "vc"]
CI_COLUMNS = "pmmpmppm"
HALO = 9.0          # past Magic's 8 um side halo, so that no coupling is extracted

# small capacitors of (size, top, bottom), each row from the axis out; side p's on the left and side m's
# mirrored, each shared one in two halves mirrored
MIXER_CAPS = [(22.21, "vc", "u"), (6.92, "u", "VSS")]
CAP_ROWS = [
    [(49.89, "VREF", "VSS"), (49.89, "NTM", "VTM"), (70.56, "ref", "VSS")],
    [(31.52, "THH", "VSS"), (31.52, "THL", "VSS"), (6.92, "out", "xown"), (14.0, "xown", "VTM")] + MIXER_CAPS,
]
SIDES = {
    "p": {"in": "INN", "out": "OUTP", "sum": "SP", "vc": "VCP", "u": "UP", "xown": "XP", "ref": "VREFP"},
    "m": {"in": "INP", "out": "OUTM", "sum": "SM", "vc": "VCM", "u": "UM", "xown": "XM", "ref": "VREFM"},
}
OTHER = {"p": "m", "m": "p", "g": "g"}
OWN = {net: side for side in "pm" for net in SIDES[side].values()}
DUMMY = ("dummy", "g", 0)


def side_net(net, side):
    if side == "g" or net.isupper():
        return net
    if net == "in_other":
        return SIDES[OTHER[side]]["in"]
    return SIDES[side].get(net, f"{net}_{side}")


def side_of(net):
    return OWN.get(net) or next((s for s in "pm" if net.endswith("_" + s) or f"_{s}_" in net), "g")


def twin(net):
    side = side_of(net)
    if side == "g":
        return net
    if net in OWN:
        return next(SIDES[OTHER[side]][key] for key, value in SIDES[side].items() if value == net)
    return net.replace(f"_{side}_", f"_{OTHER[side]}_") if f"_{side}_" in net else net[:-1] + OTHER[side]


def chain_heads(slots, table):
    # units of one chain in order; series units alternate their heads, so that each inner node sits at one end
    chains, heads, internal = {}, {}, []
    for i, (name, side, group) in enumerate(slots):
        if name != "dummy":
            chains.setdefault((name, side, group), []).append(i)
    for (name, side, group), indices in chains.items():
        a, b, count = table[name]
        tag = name
        if group:
            strings = sorted((min(v), g) for (n, s, g), v in chains.items() if (n, s) == (name, side))
            tag += str([g for _, g in strings[::-1 if side == "m" else 1]].index(group) + 1)
        indices = sorted(indices, reverse=side == "m")
        nodes = [side_net(a, side)] + [f"{tag}_{side}_{k}" for k in range(1, len(indices))] + [side_net(b, side)]
        for j, i in enumerate(indices):
            if count < 0:
                heads[i] = (nodes[0], nodes[-1])
            else:
                heads[i] = (nodes[j], nodes[j + 1]) if j % 2 == 0 else (nodes[j + 1], nodes[j])
        internal += nodes[1:-1] if count > 0 else []
    return heads, internal


def side_units():
    # the left half holds each resistor's units in four blocks p m m p, each the mirror of the one beside it,
    # then the reference strings; the right half mirrors the left with the sides exchanged, and a dummy parts
    # every two units of different sides
    blocks = {"p": ([], []), "m": ([], [])}
    for name, a, b, count in SIDE_RESISTORS:
        for side, units in (("p", (abs(count) + 1) // 2), ("m", abs(count) // 2)):
            blocks[side][0].extend([(name, side, 0)] * ((units + 1) // 2))
            blocks[side][1].extend([(name, side, 0)] * (units // 2))
    left = blocks["p"][0] + blocks["m"][0][::-1] + blocks["m"][1] + blocks["p"][1][::-1]
    for k, (name, side) in enumerate(REFERENCE_STRINGS):
        left += [(name, side, k + 1)] * REFERENCE[name][2]
    parted = []
    for slot in left:
        if parted and parted[-1][1] != slot[1]:
            parted.append(DUMMY)
        parted.append(slot)
    mirrored = [(name, OTHER[side], -group) for name, side, group in reversed(parted)]
    slots = [DUMMY] * 2 + parted + [DUMMY] * TRUNK_GAP + mirrored + [DUMMY] * 2
    table = {name: (a, b, count) for name, a, b, count in SIDE_RESISTORS}
    table.update(REFERENCE)
    heads, internal = chain_heads(slots, table)
    return [(UNIT_W, UNIT_L, *heads.get(i, ("dummy", ""))) for i in range(len(slots))], internal


def shared_units():
    slots = [(name, "g", 0) for name, a, b, lengths in SHARED_RESISTORS for _ in lengths]
    heads, internal = chain_heads([DUMMY] * 2 + slots + [DUMMY] * 2,
                                  {name: (a, b, len(lengths)) for name, a, b, lengths in SHARED_RESISTORS})
    lengths = [UNIT_L] * 2 + [length for *_, run in SHARED_RESISTORS for length in run] + [UNIT_L] * 2
    return [(UNIT_W, length, *heads.get(i, ("dummy", ""))) for i, length in enumerate(lengths)], internal


def side_tracks(centre):
    def order(spans, end):
        # a side net within one half shares its track with its twin in the other; a net across the axis has
        # a track of its own, twin after twin, with VSS between; the shared nets go outermost
        nets = sorted(net for net in spans if side_of(net) == "p")
        for net in nets:
            assert abs(spans[twin(net)][0] + spans[net][1] - 2 * centre) < 0.02, net
        pairs = [net for net in nets if spans[net][1] < centre]
        tracks = [("VSS",)] + [(net, twin(net)) for net in pairs] + [("VSS",)]
        for net in nets:
            if net not in pairs:
                tracks += [(net,), ("VSS",), (twin(net),), ("VSS",)]
        return tracks + [(net,) for net in spans if side_of(net) == "g" and net != "VSS"]
    return order


def mim_array(block, centre, gap):
    # each column holds one side on one met3 sheet of mid; p columns reach their met4 buses above the array
    # and m columns below it, beyond the halo of the other side's plates. Turned half a turn, the array is
    # itself with the sides exchanged.
    cell, size = block.cell, CI_UNIT
    pitch_x, pitch_y = size + 3.6, size + 2.0
    half = len(CI_COLUMNS) // 2
    xs = [centre - gap / 2 - size - (half - 1 - c) * pitch_x if c < half else centre + gap / 2 + (c - half) * pitch_x
          for c in range(2 * half)]
    nets = ["mid", "vc", "sum"]
    y0 = snap(block.top + 2 * HALO + 0.6 + 2.0 * (len(nets) - 1))
    top = y0 + 3 * pitch_y + size
    buses = {"p": {net: snap(top + HALO + 0.6 + 2.0 * k) for k, net in enumerate(nets)},
             "m": {net: snap(y0 - HALO - 0.6 - 2.0 * k) for k, net in enumerate(nets)}}
    reach = {}
    for c, side in enumerate(CI_COLUMNS):
        x = xs[c]
        for r in range(4):
            mim(cell, x, y0 + r * pitch_y, size, step=6.0)
        rect(cell, "met3", x - 0.14, y0 - 0.14, x + size + 0.14, top + 0.14)
        sums = [r for r, net in enumerate(CI_ROWS) if net == "sum"]
        rect(cell, "met4", x + 0.1, y0 + sums[0] * pitch_y + 1.0, x + size - 0.1, y0 + sums[-1] * pitch_y + size - 1.0)
        for k, net in enumerate(nets):
            offset = (0.2 + 0.3 * k) * size
            bx, by = (x + offset if side == "p" else x + size - offset), buses[side][net]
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
                rect(cell, layer, sx - 0.3, y0 - 3.0, sx + 0.3, top + 3.0)
            for y in (y0 - 2.7, top + 2.7):
                via(cell, sx, y, "met2", "met4")
    for y in (y0 - 2.7, top + 2.7):
        block.line("VSS", y, xs[0], xs[-1] + size)
    for (net, side), (low, high) in reach.items():
        block.line(side_net(net, side), buses[side][net], low - 1.0, high + 1.0, layer="met4", width=1.2)
    block.top = buses["p"]["sum"] + 0.6
    return buses["m"]["sum"] - 0.6


def cap_row(block, centre, caps, bottoms, tops):
    # from the axis out, past the room of the coupling select
    row, x = [], centre - 12.0
    for size, top, bottom in caps:
        x -= size + 3.0
        for side, left, flipped in (("p", x, False), ("m", 2 * centre - x - size, True)):
            row.append((size, side_net(top, side), side_net(bottom, side), snap(left), flipped))
    return block.caps(row, bottoms, tops)


def window():
    block = Block("window")
    own = ["INN", "OUTP", "VREFP", "SP", "VCP", "UP", "xsel_p", "mid_p", "XP"]
    shared = ["VDD", "VBAT", "VREF", "NTM", "SYNC_ON", "SYNC_OFF", "VTM", "THH", "THL", "VDD"]
    trunks = own + ["VSS"] + shared + ["VSS"] + [twin(net) for net in reversed(own)]
    gap = len(trunks) * TRUNK + 4.0
    centre = block.centre = snap(len(CI_COLUMNS) // 2 * (CI_UNIT + 3.6) + gap / 2)
    start = snap(centre - (len(trunks) - 1) * TRUNK / 2)

    def row(units, internal, order=lambda spans, end: [(net,) for net in spans], space=1.0):
        block.row(units, internal, order, x0=snap(centre - sum(u[0] + 0.48 for u in units) / 2 + 0.24), space=space)

    # shared chains below the integrator array, each side's network above it
    row(*shared_units())
    floor = mim_array(block, centre, gap)
    row(*side_units(), side_tracks(centre), space=HALO)

    # small capacitors; shared lines nearest the plates, each side's line and its twin's on one track
    vss = ("VSS",)
    cap_row(block, centre, CAP_ROWS[0], [vss, ("VTM",), vss], [("VREF",), ("NTM",), vss, ("VREFP", "VREFM"), vss])
    plates = cap_row(block, centre, CAP_ROWS[1], [vss, ("VTM",), vss, ("XP", "XM"), ("UP", "UM"), vss],
                     [("THH",), ("THL",), vss, ("OUTP", "OUTM"), ("XP", "XM"), ("VCP", "VCM"), ("UP", "UM"), vss])
    top, block.top = block.top, plates

    # coupling select: side p's gates under its trunks, side m's mirrored, the SYNC_OFF inverter on the axis
    x0 = snap(start + 3.2 - 0.635)
    spread = dict(gap=snap(centre - 0.635 - x0 - 1.27), x0=x0)
    x1 = 2 * centre - x0
    for kind, rail, width in (("nfet", "VSS", 1), ("pfet", "VDD", 2)):
        if kind == "pfet":
            well = block.top + 1.0
        block.taps("p" if kind == "nfet" else "n", rail, space=1.5 if kind == "nfet" else 1.4, x0=x0 - 0.5, x1=x1 + 0.5,
                   across=True)
        on, off = ("SYNC_ON", "SYNC_OFF") if kind == "nfet" else ("SYNC_OFF", "SYNC_ON")
        block.band([(kind, width, 0.15, [off, on], ["XP", "xsel_p", "XM"], ()),
                    (kind, width / 2, 0.15, ["SYNC_OFF"] * 2, [rail, "SYNC_ON", rail], ()),
                    (kind, width, 0.15, [on, off], ["XP", "xsel_m", "XM"], ())],
                   [rail, "XP", rail, "XM", rail, ("xsel_p", "xsel_m"), "SYNC_ON"], across=(rail,), **spread)
        if kind == "nfet":
            # SYNC_OFF pull-down, centred on the axis above the inverter
            block.band([("nfet", 0.42, 16, ["VDD"], ["SYNC_OFF", "VSS"], ())], ["SYNC_OFF", "VSS"],
                       x0=snap(centre - 8 - END), across=("SYNC_OFF", "VSS"))
        block.taps("p" if kind == "nfet" else "n", rail, x0=x0 - 0.5, x1=x1 + 0.5, across=True)
    block.top += 0.5
    block.well(well, x0=x0 - 1.0, x1=x1 + 1.0)
    assert block.top < top - 4.0
    block.top = top
    ports = ["INP", "INN", "OUTP", "OUTM", "VBAT", "VDD", "VSS", "SYNC_OFF", "SP", "VCP", "UP", "SM", "VCM", "UM", "THH",
             "THL", "VREF", "VREFP", "VREFM", "VTM", "NTM"]
    block.trunks(trunks, ports, start=start, low=None, floor=floor)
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
# channel tracks from the window up: each side's on its own half of a shared track, then a VSS shield and the
# shared nets, so that the midpoint op-amp's drops meet no side track
TRACKS = [("VSS",), ("INN", "INP"), ("OUTP", "OUTM"), ("SP", "SM"), ("VCP", "VCM"), ("VREFP", "VREFM"), ("IOP", "IOM"),
          ("UP", "UM"), ("ICHP", "ICHM"), ("ICLP", "ICLM"), ("SETP", "SETM"), ("RESETP", "RESETM"), ("QP", "QM"),
          ("QBP", "QBM"), ("VSS",), ("VBAT",), ("SYNC_OFF",), ("RST",), ("IOT",), ("VREF",), ("NTM",), ("VTM",), ("THH",),
          ("THL",), ("VDD",)]
CORE_PORTS = ["INP", "INN", "OUTP", "OUTM", "VBAT", "VDD", "VSS", "IOP", "IOM", "IOT", "ICHP", "ICLP", "ICHM",
              "ICLM", "RST", "SYNC_OFF", "QP", "QM"]
SUPPLY = 2.0
GAPS = [3.0, 3.0, 3.0, 10.0, 10.0, 3.0, 3.0, 3.0]      # the midpoint op-amp beyond the halo of both sides


def core(blocks):
    # the window below, the blocks in one row above it and a channel of met4 tracks between
    cell = gdstk.Cell("core")
    window = blocks["window"]
    cell.add(gdstk.Reference(window.cell))
    centre = window.centre
    track_y, y = [], window.top + 1.5
    for k, nets in enumerate(TRACKS):
        width = SUPPLY if k in (0, len(TRACKS) - 1) else 0.5
        track_y.append((nets, snap(y + width / 2), width))
        y += width + 0.4
    base = y + 2.0
    shield = [ty for nets, ty, _ in track_y if nets == ("VSS",)]

    drops = [(net, x, window.top + 0.5) for net, places in window.trunk_x.items() if net in window.ports for x in places]
    sizes = [blocks[name].cell.bounding_box() for name, *_ in INSTANCES]
    widths = [high[0] - low[0] for low, high in sizes]
    middle = len(INSTANCES) // 2
    x = centre - widths[middle] / 2 - sum(widths[:middle]) - sum(GAPS[:middle])
    for (name, mirrored, nets), (low, high), width, gap in zip(INSTANCES, sizes, widths, GAPS + [0]):
        block, sign = blocks[name], -1 if mirrored else 1
        origin = (x + high[0] if mirrored else x - low[0], base - low[1])
        cell.add(gdstk.Reference(block.cell, origin, rotation=math.pi if mirrored else 0, x_reflection=mirrored))
        for port in block.ports:
            drops += [(nets.get(port, port), origin[0] + sign * tx, origin[1] - 0.5) for tx in block.trunk_x[port]]
        x += width + gap

    # VSS drops end on the shield and join the VSS track they cross
    reach, labelled = {}, set()
    for net, x, y in drops:
        nets, ty, width = next(t for t in track_y if net in t[0] and (net != "VSS" or t[1] == shield[-1]))
        rect(cell, "met3", x - 0.2, min(y, ty), x + 0.2, max(y, ty))
        for level in shield if net == "VSS" else [ty]:
            if min(y, ty) <= level <= max(y, ty):
                via(cell, x, level, "met3", "met4")
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))
    for nets, ty, width in track_y:
        for net in nets:
            low, high = reach[net]
            if len(nets) == 1:
                low, high = centre - max(centre - low, high - centre), centre + max(centre - low, high - centre)
            rect(cell, "met4", low - 0.5, ty - width / 2, high + 0.5, ty + width / 2)
            if net in CORE_PORTS and net not in labelled:
                label(cell, net, "met4", low, ty)
                labelled.add(net)
        if len(nets) == 2:
            assert reach[nets[0]][1] + 2.0 < reach[nets[1]][0], nets
    missing = [net for net in CORE_PORTS if net not in reach]
    assert not missing, missing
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
