#!/usr/bin/env python3
"""Lists the capacitances between nets of the two sides in Magic's extraction of the core."""

import argparse
import sys
from pathlib import Path

from reduce import BadNetlist, number

PORTS = {"p": {"INN", "OUTP", "IOP", "ICHP", "ICLP", "QP"}, "m": {"INP", "OUTM", "IOM", "ICHM", "ICLM", "QM"}}
NETS = {"p": {"sp", "vcp", "up", "qbp", "setp", "resetp", "vrefp", "xwindow_xp"},
        "m": {"sm", "vcm", "um", "qbm", "setm", "resetm", "vrefm", "xwindow_xm"}}
INSTANCES = {"p": ("xopp_", "xchp_", "xclp_", "xlatchp_", "xwindow_xsidep_", "xwindow_xrefp_"),
             "m": ("xopm_", "xchm_", "xclm_", "xlatchm_", "xwindow_xsidem_", "xwindow_xrefm_")}


def named_side(net):
    for side in "pm":
        if net in PORTS[side] or net in NETS[side] or net.startswith(INSTANCES[side]):
            return side
    return None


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
    return ends


def couplings(lines):
    if not any(line.startswith(".subckt") for line in lines):
        raise BadNetlist("no subcircuit")
    ends = resistor_ends(lines)

    def side(net):
        if net in ends:
            sides = {named_side(end) for end in ends[net]} - {None}
            return sides.pop() if len(sides) == 1 else None
        return named_side(net)

    found = []
    for line in lines:
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BadNetlist(f"a capacitor line that is not NAME NET NET VALUE: {line}")
        first, second, farads = fields[1], fields[2], number(fields[3])
        if {side(first), side(second)} == {"p", "m"}:
            found.append((farads, first, second))
    return sorted(found, reverse=True), ends


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("--count", type=int, default=10)
    parser.add_argument("--limit", type=float, help="fails if a coupling reaches this many fF")
    args = parser.parse_args(argv)
    path = Path(args.extracted)
    if not path.is_file():
        raise SystemExit(f"couplings.py: {path} is missing")
    try:
        found, ends = couplings(path.read_text().splitlines())
    except BadNetlist as error:
        raise SystemExit(f"couplings.py: {error}")
    limit = args.limit if args.limit is not None else 1.0
    over = [item for item in found if item[0] * 1e15 >= limit]
    print(f"couplings.py: {len(found)} capacitances between the sides, {len(over)} of {limit:g} fF or more")
    for farads, first, second in found[:args.count]:
        names = [f"{net} ({'-'.join(ends[net])})" if net in ends else net for net in (first, second)]
        print(f"{farads * 1e15:9.3f} fF  {names[0]}  {names[1]}")
    if args.limit is not None and over:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
