#!/usr/bin/env python3
"""Reduces Magic's extraction of the core to the netlist that the whole-circuit benches simulate.

Magic writes every gate stripe as a transistor of its own, and the core's wide pairs and their
dummies come to over a thousand of them, which slowed every whole-circuit run sevenfold. Three
steps bring the run time near the schematic's:
- fingers of one model, length and finger width on the same four nets become one device with nf
  fingers and the summed width, junction areas and perimeters, which BSIM4 evaluates per finger as
  before; its mismatch is drawn once from the whole area, as for the fingers together;
- dummies, whose drain, gate and source are one net, carry no current and are left out, as LVS
  leaves them out; their junction capacitance of a few femtofarads goes with them;
- a coupling capacitor under 1 fF between two signal nets is replaced by one of the same value from
  each net to ground, so every net keeps its total load.
Every other line is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
GROUND = "VSS"
SMALL = 1e-15


class BadNetlist(Exception):
    pass


def parameters(text):
    pairs = dict(re.findall(r"(\w+)=(\S+)", text))
    if "w" not in pairs or "l" not in pairs:
        raise BadNetlist(f"a transistor without w or l: {text}")
    return pairs


def number(value):
    """A SPICE number, with Magic's k suffix for thousands."""
    try:
        if value.endswith("k"):
            return float(value[:-1]) * 1e3
        return float(value)
    except ValueError:
        raise BadNetlist(f"not a number: {value}") from None


def join_fingers(lines):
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
        if drain == gate == source:
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += number(values.get(field, "0"))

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


def ground_small_couplings(lines):
    grounded = OrderedDict()
    out = []
    for line in lines:
        match = CAPACITOR.match(line)
        if match:
            name, first, second, value = match.groups()
            farads = number(value)
            if farads < SMALL and GROUND not in (first, second):
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + farads
                continue
        out.append(line)
    if not any(line.startswith(".ends") for line in out):
        raise BadNetlist("the subcircuit has no end")
    end = max(index for index, line in enumerate(out) if line.startswith(".ends"))
    added = [f"Cground{index} {net} {GROUND} {farads:.6g}" for index, (net, farads) in enumerate(grounded.items())]
    return out[:end] + added + out[end:]


def reduce(lines):
    return ground_small_couplings(join_fingers(lines))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce.py EXTRACTED.spice OUT.spice")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"reduce.py: {source} is missing")
    lines = source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"reduce.py: {source} holds no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"reduce.py: {source} has continued lines, which this reader does not join")
    try:
        reduced = reduce(lines)
    except BadNetlist as error:
        raise SystemExit(f"reduce.py: {error}")
    Path(argv[2]).write_text("\n".join(reduced) + "\n")
    counts = [sum(1 for line in text if TRANSISTOR.match(line)) for text in (lines, reduced)]
    couplings = [sum(1 for line in text if CAPACITOR.match(line)) for text in (lines, reduced)]
    print(f"reduce.py: {counts[0]} transistors into {counts[1]}, {couplings[0]} capacitors into {couplings[1]}")


if __name__ == "__main__":
    main(sys.argv)
