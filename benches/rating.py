#!/usr/bin/env python3
"""Writes build/rating.spice, the probes of the device ratings that the battery and rating benches include.

Every transistor of the IP outside the drawn core is found in its cell, with its terminals named as
the benches' netlist names them. The file saves those nets and, after the deck's own analysis, prints
the largest gate-to-source, gate-to-drain and drain-to-source voltage of the thick-oxide devices, the
largest voltage between any two terminals of a 1.8 V device, and the least margin to the kit's
operating limits over the last analysis. The core's devices run between the die's VDD18 and VSS,
which stand in for them.

The kit rates a g5v0d10v5 device for 5.5 V from gate to source and 10.5 V from drain to source with
the gate at the source, so a diffusion may sit up to 10.5 V beyond the gate in the polarity that forms
no channel, and the gate at most 5.5 V beyond either diffusion in the polarity that does.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "samtern"
# the bench's instance of the IP and the nets on its ports
INSTANCE = "xdut"
BENCH_NETS = ["inp", "inn", "outp", "outm", "vbat", "pgnd", "vdd", "vss", "ibias", "sense", "sync_off"]
SKIPPED = {"core"}
THICK = "g5v0d10v5"
# the figures printed, and the classes held against a limit
PRINTED = ("gs", "gd", "ds", "oxide", "junction", "low")
LIMITS = {"oxide": 5.5, "junction": 10.5, "ds": 10.5, "low": 1.95}


class NetlistError(Exception):
    pass


def subcircuits(path):
    """{name: (ports, lines)} of the .subckt blocks of a cell file, with comments dropped.

    The cells write each device on one line, so a continuation line, whose terminals this reader
    would miss, is an error.
    """
    found, current = {}, None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{path.name}: continuation lines are not read: {line}")
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def library(folder):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        cells.update(subcircuits(path))
    return cells


def devices(cells, name, nets, prefix):
    """(instance, kind, drain, gate, source) of every kit transistor below the subcircuit name."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    ports, lines = cells[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{name} has {len(ports)} ports, called with {len(nets)}")
    local = dict(zip(ports, nets))

    def net(word):
        return local.get(word, f"{prefix}.{word}" if prefix else word)

    found = []
    for words in lines:
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals[-1]
        if "fet" in model and model.startswith("sky130_fd_pr__"):
            drain, gate, source = (net(word) for word in terminals[:3])
            kind = ("thick" if THICK in model else "low") + ("_p" if "pfet" in model else "_n")
            found.append((f"{prefix}.{words[0]}" if prefix else words[0], kind, drain, gate, source))
        elif model.startswith("sky130_fd_pr__"):
            continue
        elif model not in SKIPPED:
            child = f"{prefix}.{words[0]}" if prefix else words[0]
            found += devices(cells, model, [net(word) for word in terminals[:-1]], child)
    return found


def probes(folder=ROOT / "cells"):
    cells = library(folder)
    found = devices(cells, TOP, BENCH_NETS, INSTANCE)
    if not any(kind.startswith("thick") for _, kind, *_ in found):
        raise NetlistError("no thick-oxide device found")
    return found


def pairs(found):
    """(label, class, a, b) of every voltage v(a) - v(b) to watch; the die's control rail stands for the core.

    A thick device's magnitudes go to gs, gd and ds; its gate beyond a diffusion in the channel's polarity
    goes to oxide, and a diffusion beyond the gate in the other polarity to junction.
    """
    watched = [("core vdd to vss", "low", "vdd", "vss"), ("core vdd to vss", "low", "vss", "vdd")]
    for name, kind, drain, gate, source in found:
        if kind.startswith("low"):
            for label, a, b in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
                watched += [(f"{name} {label}", "low", a, b), (f"{name} {label}", "low", b, a)]
            continue
        for label, a, b in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
            watched += [(f"{name} {label}", label, a, b), (f"{name} {label}", label, b, a)]
        for label, diffusion in (("gs", source), ("gd", drain)):
            on, off = (gate, diffusion) if kind == "thick_n" else (diffusion, gate)
            watched += [(f"{name} {label}", "oxide", on, off), (f"{name} {label}", "junction", off, on)]
    return [pair for pair in watched if pair[2] != pair[3]]


def control(watched):
    nets = sorted({net for _, _, a, b in watched for net in (a, b)})
    lines = [".save " + " ".join(f"v({net})" for net in nets[k:k + 8]) for k in range(0, len(nets), 8)]
    lines += [".control"]
    for name in dict.fromkeys(PRINTED + tuple(LIMITS)):
        lines += [f"let rating_{name} = 0", f"set worst_{name} = none"]
    for label, group, a, b in watched:
        lines += [f"let stress = vecmax(v({a}) - v({b}))",
                  f"if stress > rating_{group}",
                  f"let rating_{group} = stress",
                  f"set worst_{group} = \"{label}\"",
                  "end"]
    lines += ["let rating_margin = 1e3"]
    for name, limit in LIMITS.items():
        lines += [f"let headroom = {limit} - rating_{name}",
                  "if headroom < rating_margin", "let rating_margin = headroom", "end"]
    for name in PRINTED:
        lines += [f"echo \"rating_{name}_v = $&rating_{name}\"",
                  f"echo \"rating: largest {name} voltage at $worst_{name}\""]
    lines += ["echo \"rating_margin_v = $&rating_margin\"", ".endc"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: rating.py OUTPUT")
    try:
        text = control(pairs(probes()))
    except NetlistError as error:
        raise SystemExit(f"rating.py: {error}")
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("* written by benches/rating.py from the cells; do not edit\n" + text)


if __name__ == "__main__":
    main(sys.argv)
