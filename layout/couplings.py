#!/usr/bin/env python3
"""Lists, in Magic's extraction of the core, the capacitances between nets of the two sides, the
capacitances of each side that differ from its mirror image's, or those from a side to the shared
thresholds and references."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from reduce import BadNetlist, number

PAIRS = [("INN", "INP"), ("OUTP", "OUTM"), ("IOP", "IOM"), ("ICHP", "ICHM"), ("ICLP", "ICLM"), ("QP", "QM"),
         ("sp", "sm"), ("vcp", "vcm"), ("up", "um"), ("qbp", "qbm"), ("setp", "setm"), ("resetp", "resetm"),
         ("vrefp", "vrefm"), ("xwindow_xp", "xwindow_xm")]
PREFIXES = [("xopp_", "xopm_"), ("xchp_", "xchm_"), ("xclp_", "xclm_"), ("xlatchp_", "xlatchm_"),
            ("xwindow_xsidep_", "xwindow_xsidem_"), ("xwindow_xrefp_", "xwindow_xrefm_")]
SHARED = {"thh", "thl", "vtm", "vref", "ntm"}
TOLERANCE = (0.5e-15, 0.005)


def named_side(net):
    for index, side in enumerate("pm"):
        if any(net == pair[index] for pair in PAIRS) or any(net.startswith(pair[index]) for pair in PREFIXES):
            return side
    return None


def named_twin(net):
    for first, second in PAIRS:
        if net in (first, second):
            return second if net == first else first
    for first, second in PREFIXES:
        for own, other in ((first, second), (second, first)):
            if net.startswith(own):
                return other + net[len(own):]
    return net


def resistor_ends(lines):
    # Magic names the inner nodes of resistor chains net_X_Y; each takes the named nets it reaches
    neighbours = {}
    for line in lines:
        fields = line.split()
        if line.startswith("X") and len(fields) > 4 and "__res_" in fields[4]:
            neighbours.setdefault(fields[1], set()).add(fields[2])
            neighbours.setdefault(fields[2], set()).add(fields[1])
    ends = {}
    for start in neighbours:
        if not start.startswith("net_"):
            continue
        seen, stack = {start}, [start]
        while stack:
            for near in neighbours[stack.pop()] - seen:
                seen.add(near)
                if near.startswith("net_"):
                    stack.append(near)
        ends[start] = sorted(net for net in seen if not net.startswith("net_"))
    return ends, neighbours


def chain_places(ends, neighbours):
    # an inner node is known by its count of units to each named end; nodes alike in that (the
    # strings of a parallel leg) are taken together as one place
    places = {}
    for start in ends:
        steps, frontier = {start: 0}, [start]
        while frontier:
            following = []
            for net in frontier:
                for near in neighbours[net]:
                    if near not in steps:
                        steps[near] = steps[net] + 1
                        if near.startswith("net_"):
                            following.append(near)
            frontier = following
        places[start] = tuple(sorted((end, steps[end]) for end in ends[start]))
    return places


def place_name(place):
    return "(" + " ".join(f"{end}+{count}" for end, count in place) + ")"


def place_twin(place):
    return tuple(sorted((named_twin(end), count) for end, count in place))


def capacitors(lines):
    if not any(line.startswith(".subckt") for line in lines):
        raise BadNetlist("no subcircuit")
    found = []
    for line in lines:
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BadNetlist(f"a capacitor line that is not NAME NET NET VALUE: {line}")
        found.append((fields[1], fields[2], number(fields[3])))
    return found


def couplings(lines):
    found = capacitors(lines)
    ends = resistor_ends(lines)[0]

    def side(net):
        if net in ends:
            sides = {named_side(end) for end in ends[net]} - {None}
            return sides.pop() if len(sides) == 1 else None
        return named_side(net)

    pairs = [(farads, first, second) for first, second, farads in found if {side(first), side(second)} == {"p", "m"}]
    return sorted(pairs, reverse=True), ends


class Nets:
    """Nets by place: named nets as they are, inner chain nodes by their counts to the chain's ends."""

    def __init__(self, lines):
        ends, neighbours = resistor_ends(lines)
        self.places = chain_places(ends, neighbours)
        self.ends = ends
        self.table = defaultdict(float)
        for first, second, farads in capacitors(lines):
            a, b = self.place(first), self.place(second)
            if a != b:
                self.table[frozenset((a, b))] += farads

    def place(self, net):
        return self.places.get(net, net)

    def side(self, place):
        if isinstance(place, tuple):
            sides = {named_side(end) for end, _ in place} - {None}
            return sides.pop() if len(sides) == 1 else None
        return named_side(place)

    def twin(self, place):
        return place_twin(place) if isinstance(place, tuple) else named_twin(place)

    def name(self, place):
        return place_name(place) if isinstance(place, tuple) else place


def mismatches(nets, tolerance=TOLERANCE):
    """Twin pairs of capacitances, side p's first, that differ by more than the tolerance, largest first."""
    absolute, share = tolerance
    totals = defaultdict(float)
    for pair, farads in nets.table.items():
        for place in pair:
            totals[place] += farads
    rows, seen = [], set()
    items = [(tuple(pair), farads) for pair, farads in nets.table.items()]
    items += [((place, "total"), farads) for place, farads in totals.items()]
    for pair, farads in items:
        if not any(nets.side(place) for place in pair if place != "total"):
            continue
        twin = tuple(nets.twin(place) if place != "total" else place for place in pair)
        key = frozenset((frozenset(pair), frozenset(twin)))
        if key in seen:
            continue
        seen.add(key)
        if len(twin) == 2 and twin[1] == "total":
            other = totals.get(twin[0], 0.0)
        else:
            other = nets.table.get(frozenset(twin), 0.0)
        if frozenset(twin) == frozenset(pair):
            continue
        if abs(farads - other) <= max(absolute, share * max(farads, other)):
            continue
        if "p" not in {nets.side(place) for place in pair if place != "total"}:
            pair, twin, farads, other = twin, pair, other, farads
        pair = sorted(pair, key=lambda place: (place == "total", nets.side(place) != "p" if place != "total" else 1))
        rows.append((abs(farads - other), [nets.name(p) for p in pair], farads, other))
    return sorted(rows, key=lambda row: (-row[0], row[1]))


def shared_couplings(nets, shared=SHARED):
    """Capacitances from a net of either side to a shared threshold or reference, largest first."""
    rows = []
    for pair, farads in nets.table.items():
        a, b = tuple(pair)
        for side_place, other in ((a, b), (b, a)):
            if other in shared and nets.side(side_place):
                rows.append((farads, nets.name(side_place), other))
    return sorted(rows, reverse=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("--count", type=int, default=10)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--mirror", action="store_true", help="twin capacitances of the two sides that differ")
    mode.add_argument("--shared", action="store_true", help="capacitances from either side to THH, THL, VTM, VREF, NTM")
    parser.add_argument("--limit", type=float, help="fails if a listed figure reaches this many fF")
    args = parser.parse_args(argv)
    path = Path(args.extracted)
    if not path.is_file():
        raise SystemExit(f"couplings.py: {path} is missing")
    lines = path.read_text().splitlines()
    limit = args.limit if args.limit is not None else 1.0
    try:
        if args.mirror:
            rows = mismatches(Nets(lines))
            over = [row for row in rows if row[0] * 1e15 >= limit]
            print(f"couplings.py: {len(rows)} twin capacitances differ by more than 0.5 fF and 0.5 %, "
                  f"{len(over)} by {limit:g} fF or more")
            for difference, (first, second), farads, other in rows[:args.count]:
                print(f"{difference * 1e15:9.3f} fF  {first}  {second}  p {farads * 1e15:.3f}  m {other * 1e15:.3f}")
        elif args.shared:
            rows = shared_couplings(Nets(lines))
            over = [row for row in rows if row[0] * 1e15 >= limit]
            print(f"couplings.py: {len(rows)} capacitances from a side to a shared net, {len(over)} of {limit:g} fF or more")
            for farads, first, second in rows[:args.count]:
                print(f"{farads * 1e15:9.3f} fF  {first}  {second}")
        else:
            rows, ends = couplings(lines)
            over = [row for row in rows if row[0] * 1e15 >= limit]
            print(f"couplings.py: {len(rows)} capacitances between the sides, {len(over)} of {limit:g} fF or more")
            for farads, first, second in rows[:args.count]:
                names = [f"{net} ({'-'.join(ends[net])})" if net in ends else net for net in (first, second)]
                print(f"{farads * 1e15:9.3f} fF  {names[0]}  {names[1]}")
    except BadNetlist as error:
        raise SystemExit(f"couplings.py: {error}")
    if args.limit is not None and over:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
