#!/usr/bin/env python3
"""Joins the parallel fingers of each transistor in an extracted netlist.

Magic writes every gate stripe as a transistor of its own, and the core's wide pairs come to
several hundred of them, which slows every whole-circuit run sevenfold. Fingers of one model,
length and finger width on the same four nets become one device with nf fingers and the summed
width, junction areas and perimeters, which BSIM4 evaluates per finger as before. Its mismatch is
drawn once from the whole area, as for the fingers together. Every other line is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class BadNetlist(Exception):
    pass


def parameters(text):
    pairs = dict(re.findall(r"(\w+)=(\S+)", text))
    if "w" not in pairs or "l" not in pairs:
        raise BadNetlist(f"a transistor without w or l: {text}")
    return pairs


def scaled(value):
    """A SPICE number, with Magic's k suffix for thousands."""
    if value.endswith("k"):
        return float(value[:-1]) * 1e3
    return float(value)


def join(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = TRANSISTOR.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "nf" in values or "m" in values:
            raise BadNetlist(f"{name} already has fingers or a multiplier")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += scaled(values.get(field, "0"))

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, _, length, _ = item
        group = groups[item]
        sums = group["sums"]
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={sums['w']:.6g} l={length} nf={group['count']} "
                   f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED.spice OUT.spice")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"fingers.py: {source} is missing")
    lines = source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"fingers.py: {source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"fingers.py: {source} has continued lines, which this reader does not join")
    try:
        joined = join(lines)
    except BadNetlist as error:
        raise SystemExit(f"fingers.py: {error}")
    Path(argv[2]).write_text("\n".join(joined) + "\n")
    before = sum(1 for line in lines if TRANSISTOR.match(line))
    after = sum(1 for line in joined if TRANSISTOR.match(line))
    print(f"fingers.py: {before} transistors joined into {after}")


if __name__ == "__main__":
    main(sys.argv)
