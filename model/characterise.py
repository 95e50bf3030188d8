#!/usr/bin/env python3
"""Characterises the model at the corner that signoff gives, compares it with one idle run, and prints its figures."""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import samtern  # noqa: E402

LISTED = ("core", "driver", "bridge", "bias")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"no such vector|failed!", re.IGNORECASE)

# sigmas of the 50-sample mismatch run at tt (Records, Mismatch), in volts
HIGH_OFFSET_SIGMA = 7.64e-3
LOW_OFFSET_SIGMA = 9.85e-3
OPAMP_OFFSET_SIGMA = 0.36e-3
SAMPLES = (1, 2, 3, 4, 5, 6)
IDLE_RECORD = 10e-3
IDLE_SETTLE = 60e-6


class Failed(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise Failed(f"{name} is not set")
    return value


def expand(path, netlist, included):
    """Lines of a deck or cell file, each include made absolute and every listed cell taken from the netlist.

    A parent that includes other cells is written out in place, so that its own includes go
    through the same rule.
    """
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".include":
            lines.append(line)
            continue
        target = (path.parent / words[1]).resolve()
        if not target.is_file():
            raise Failed(f"{path.name} includes {words[1]}, which is missing")
        if target.parent == ROOT / "cells" and target.stem in LISTED:
            if not included:
                lines.append(f".include {netlist}")
                included.add(netlist)
            continue
        if any(text.split()[:1] == [".include"] for text in target.read_text().splitlines()):
            lines.extend(expand(target, netlist, included))
        else:
            lines.append(f".include {target}")
    return lines


def compose(deck, header, netlist, parameters=None, extra=()):
    """The deck with the corner's header after its title line, then the given parameters and extra lines."""
    lines = expand(deck, netlist, set())
    if not any(line.strip().lower() == "set num_threads=1" for line in lines):
        raise Failed(f"{deck.name} does not set num_threads=1")
    values = [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}"] + values + list(extra) + lines[1:]) + "\n"


def figures(text, names, source):
    """The named figures of an ngspice log; a failure line, or a name missing or not finite, fails."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise Failed(f"{source}: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise Failed(f"{source} printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise Failed(f"{source}: {', '.join(bad)} not finite")
    return values


def simulate(name, names, folder, header, netlist, parameters=None, extra=()):
    deck = ROOT / "model" / f"{name}.sp"
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, parameters, extra))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise Failed(f"ngspice ended {name} with exit code {result.returncode}")
    return figures(log, names, name)


def output_range(path, share=0.99):
    """Lowest and highest output at which the amplifier's gain is within share of its mid-range value."""
    if not path.is_file():
        raise Failed(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 20 or len(lines[0]) != 2 or lines[0][0] != "v-sweep":
        raise Failed(f"{path.name} is not a sweep of one vector")
    try:
        sweep, output = np.array([[float(word) for word in line] for line in lines[1:]]).T
    except ValueError:
        raise Failed(f"{path.name} holds a line that is not two numbers") from None
    if not (np.all(np.isfinite(output)) and np.all(np.diff(sweep) > 0)):
        raise Failed(f"{path.name} holds values that are not finite or a sweep that is not rising")
    gain = np.gradient(output, sweep)
    middle = np.abs(output - np.median(output)) < 0.1
    if not np.any(middle):
        raise Failed(f"{path.name} has no mid-range points")
    reference = np.median(np.abs(gain[middle]))
    linear = np.abs(gain) >= share * reference
    if not np.any(linear):
        raise Failed(f"{path.name} has no linear part")
    return float(np.min(output[linear])), float(np.max(output[linear]))


def cell_nets(cell, source=None):
    """Ports and inner nets of a subcircuit, from its file in cells/ (by default the one named after it)."""
    text = (ROOT / "cells" / f"{source or cell}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise Failed(f"cells/{cell}.spice has no subcircuit {cell}")
    ports = body.group(1).split()
    inner = []
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][:1].lower() not in "xcrm":
            continue
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_"):
                break
            if word not in ports and word != "0" and word not in inner:
                inner.append(word)
    return ports, inner


def core_lines(text):
    """Lines of the core's subcircuit in a netlist."""
    body = re.search(r"^\.subckt\s+core\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise Failed("the netlist holds no core")
    return body.group(0).splitlines()


def capacitors(lines):
    """(net, net, farads) of each capacitor among lines, nets in lower case."""
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][:1].lower() == "c":
            try:
                value = float(words[3])
            except ValueError:
                raise Failed(f"unreadable capacitor in the netlist: {line.strip()}") from None
            yield words[1].lower(), words[2].lower(), value


def core_capacitance(text):
    """Total capacitance of each net of the extracted core, by lower-case name; empty for a schematic core."""
    totals = {}
    for first, second, value in capacitors(core_lines(text)):
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def annotation(totals, instance, cell, prefixes, pins=None, source=None):
    """Capacitors to ground that put the extracted core's wiring on a schematic cell of a deck.

    Each inner net of the cell takes the mean over both sides of the total capacitance of its
    extracted twin (prefix, underscore, net), and each deck node in pins that of the named core
    nets. Coupling between nets is taken to ground.
    """
    if not totals:
        return []
    _, inner = cell_nets(cell, source)
    wanted = {f"{instance}.{net}": [f"{prefix}_{net}".lower() for prefix in prefixes] for net in inner}
    wanted.update({node: [name.lower() for name in names] for node, names in (pins or {}).items()})
    lines = []
    for index, (node, names) in enumerate(wanted.items()):
        value = sum(totals.get(name, 0.0) for name in names) / len(names)
        if value > 0:
            lines.append(f"cextracted_{instance.replace('.', '_')}_{index} {node} 0 {value:.6g}")
    if not lines:
        raise Failed(f"the extracted core has no capacitance on the nets of {cell}")
    return lines


NETS = {"p": ("sp", "xwindow_xsidep_mid", "vcp"), "m": ("sm", "xwindow_xsidem_mid", "vcm")}


def extracted_capacitance(text):
    """Each side's extracted capacitances around its integrator, from the capacitors of the netlist.

    A schematic core instantiates its window and has none, which gives zeros.
    """
    lines = core_lines(text)
    if any(line.split()[-1:] == ["window"] for line in lines if line[:1].lower() == "x"):
        return {side: {} for side in NETS}
    pairs = {}
    for first, second, value in capacitors(lines):
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
    result = {}
    for side, (summing, middle, output) in NETS.items():
        def between(a, b):
            return pairs.get(frozenset((a, b)), 0.0)

        def total(net):
            return sum(value for key, value in pairs.items() if net in key and len(key) == 2)

        if total(summing) == 0 or total(middle) == 0:
            raise Failed(f"the extracted core has no capacitance on {summing} or {middle}")
        result[side] = {
            "c_1": between(summing, middle),
            "c_2": between(middle, output),
            "c_direct": between(summing, output),
            "c_sum": total(summing) - between(summing, middle) - between(summing, output),
            "c_mid": total(middle) - between(summing, middle) - between(middle, output),
        }
    return result


def kit_coefficient(header, name):
    """A parameter of the kit's models, from the files that the corner's header includes."""
    pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_file():
            match = pattern.search(Path(words[1]).read_text())
            if match:
                return float(match.group(1))
    raise Failed(f"the kit's models give no {name}")


def unit_geometry():
    """Width and length of the window's resistor unit, from its cell."""
    text = (ROOT / "cells" / "window.spice").read_text()
    match = re.search(r"\.subckt window_r20k.*?\n\s*x\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)"
                      r"\s+l=([\d.]+)", text, re.DOTALL)
    if match is None:
        raise Failed("cells/window.spice has no readable window_r20k")
    return float(match.group(1)), float(match.group(2))


# window resistors in 20 k units
UNIT_COUNTS = {"window_r20k": 1, "window_r100k": 5}


def reference_offset_sigma(vdd, unit_sigma, text=None):
    """Mismatch sigma of an integrator's reference with the inputs centred, from the window_reference cell.

    Each instance is a resistor of its unit count with a draw of unit_sigma over the root of that count.
    The ports other than vdd, ref and vss are the input pins, held at vdd/2.
    """
    text = (ROOT / "cells" / "window.spice").read_text() if text is None else text
    body = re.search(r"^\.subckt\s+window_reference\s+(.*?)$(.*?)^\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise Failed("cells/window.spice has no subcircuit window_reference")
    ports = body.group(1).split()
    if not {"vdd", "ref", "vss"} <= set(ports):
        raise Failed("window_reference has no vdd, ref or vss port")
    fixed = {port: vdd if port == "vdd" else 0.0 if port == "vss" else vdd / 2 for port in ports if port != "ref"}
    resistors = []
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][:1] == "*":
            continue
        if words[0][:1].lower() == "x" and len(words) >= 5 and words[4] in UNIT_COUNTS:
            resistors.append((words[1], words[2], UNIT_COUNTS[words[4]]))
        elif not (words[0][:1].lower() == "x" and "cap_mim" in line):
            raise Failed(f"window_reference holds a device that is not a window unit: {line.strip()}")
    free = sorted({net for a, b, _ in resistors for net in (a, b)} - set(fixed))
    if "ref" not in free:
        raise Failed("window_reference has no resistor to ref")

    def solve(values):
        index = {net: k for k, net in enumerate(free)}
        matrix, drive = np.zeros((len(free), len(free))), np.zeros(len(free))
        for (a, b, _), value in zip(resistors, values):
            for near, far in ((a, b), (b, a)):
                if near in index:
                    matrix[index[near], index[near]] += 1 / value
                    if far in index:
                        matrix[index[near], index[far]] -= 1 / value
                    else:
                        drive[index[near]] += fixed[far] / value
        return np.linalg.solve(matrix, drive)[index["ref"]]

    nominal = [count for _, _, count in resistors]
    centre, step, total = solve(nominal), 1e-6, 0.0
    for k, (_, _, count) in enumerate(resistors):
        moved = list(nominal)
        moved[k] *= 1 + step
        total += ((solve(moved) - centre) / step * unit_sigma / math.sqrt(count)) ** 2
    return math.sqrt(total)


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def characterise(folder, header, netlist, vbat, vdd, temperature):
    totals = core_capacitance(Path(netlist).read_text())
    mixer = (annotation(totals, "xdut", "window", ["xwindow"], {"up": ["up", "um"], "um": ["up", "um"]})
             + annotation(totals, "xdut.xsidep", "window_side", ["xwindow_xsidep", "xwindow_xsidem"], source="window")
             + annotation(totals, "xdut.xsidem", "window_side", ["xwindow_xsidep", "xwindow_xsidem"], source="window"))
    network = simulate("network", ["window_high", "window_low", "k_other", "window_vdd_ua", "window_vbat_ua",
                                   "unit_kohm", "u_step", "mixer_lag_ns", "unit_pf"], folder, header, netlist,
                       extra=mixer)
    opamp = simulate("opamp", ["opamp_ua", "opamp_gbw_mhz", "opamp_gbw_2m_mhz", "opamp_dc_gain_db",
                               "opamp_input_pf", "loop_ugf_mhz", "loop_phase_margin_deg"], folder, header, netlist,
                     extra=annotation(totals, "xdut", "opamp", ["xopp", "xopm"], {"ib": ["iop", "iom"]}))
    simulate("range", [], folder, header, netlist)
    low, high = output_range(folder / "range.txt")
    noise = simulate("noise", ["side_noise_uv", "side_20hz_nv", "side_2khz_nv", "side_20khz_nv"],
                     folder, header, netlist)

    # the comparators see u ramp at the integrator's first-order slope, divided by the mixer
    r_unit = network["unit_kohm"] * 1e3
    series = 8 * network["unit_pf"] * 1e-12 / 2
    slope = vbat / 2 / (4 * r_unit) / series / (1 + network["k_other"])
    vref = vdd / 2
    wiring = (annotation(totals, "xhigh", "comparator_high", ["xchp", "xchm"],
                         {"high_out": ["setp", "setm"], "high_en": ["qbp", "qbm"], "high_q": ["qp", "qm"],
                          "high_ib": ["ichp", "ichm"]})
              + annotation(totals, "xhigh_latch", "latch", ["xlatchp", "xlatchm"])
              + annotation(totals, "xlow", "comparator_low", ["xclp", "xclm"],
                           {"low_out": ["resetp", "resetm"], "low_en": ["qp", "qm"], "low_qb": ["qbp", "qbm"],
                            "low_ib": ["iclp", "iclm"]})
              + annotation(totals, "xlow_latch", "latch", ["xlatchp", "xlatchm"]))
    comparators = simulate("comparators", ["high_delay_ns", "low_delay_ns", "high_ua", "low_ua"], folder, header,
                           netlist, {"cm_high": vref + network["window_high"] * vbat,
                                     "cm_low": vref - network["window_low"] * vbat, "slope": slope}, wiring)
    peak = math.sqrt(2 * samtern.POWER / samtern.LOAD)
    bridge = simulate("bridge", ["ron_p_ohm", "ron_n_ohm", "qg_p_pc", "qg_n_pc", "qoss_pc", "diode_v"],
                      folder, header, netlist, {"iout": peak})
    driver = simulate("driver", ["driver_rise_ns", "driver_fall_ns", "dead_rise_ns", "dead_fall_ns", "side_charge_pc",
                                 "driver_vdd_ua", "sense_ua", "supervisor_vdd_ua", "supervisor_vbat_ua"],
                      folder, header, netlist)

    width, length = unit_geometry()
    unit_sigma = kit_coefficient(header, "sw_mm_sky130_fd_pr__res_high_po") / math.sqrt(width * length)
    mim_sigma = kit_coefficient(header, "sw_mm_cmim") / 63.6
    vdd_current = (3 * opamp["opamp_ua"] + 2 * (comparators["high_ua"] + comparators["low_ua"])
                   + network["window_vdd_ua"] + 2 * driver["driver_vdd_ua"] + driver["sense_ua"]
                   + driver["supervisor_vdd_ua"]) * 1e-6
    vbat_current = (network["window_vbat_ua"] + driver["supervisor_vbat_ua"]) * 1e-6
    parameters = samtern.Parameters(
        vbat=vbat, vdd=vdd, temperature=temperature, r_unit=r_unit, c_unit=network["unit_pf"] * 1e-12,
        extracted=extracted_capacitance(Path(netlist).read_text()),
        gbw=opamp["opamp_gbw_mhz"] * 1e6, a_0=10 ** (opamp["opamp_dc_gain_db"] / 20),
        c_input=opamp["opamp_input_pf"] * 1e-12, loop_ugf=opamp["loop_ugf_mhz"] * 1e6,
        output_low=low, output_high=high,
        window_high=network["window_high"], window_low=network["window_low"], k=network["k_other"],
        mixer_lag=network["mixer_lag_ns"] * 1e-9,
        comparator_high=comparators["high_delay_ns"] * 1e-9, comparator_low=comparators["low_delay_ns"] * 1e-9,
        driver_rise=driver["driver_rise_ns"] * 1e-9, driver_fall=driver["driver_fall_ns"] * 1e-9,
        dead_rise=driver["dead_rise_ns"] * 1e-9, dead_fall=driver["dead_fall_ns"] * 1e-9,
        side_charge=driver["side_charge_pc"] * 1e-12,
        r_on_p=bridge["ron_p_ohm"], r_on_n=bridge["ron_n_ohm"], output_charge=bridge["qoss_pc"] * 1e-12,
        diode=bridge["diode_v"], vdd_current=vdd_current, vbat_current=vbat_current,
        side_noise=noise["side_noise_uv"] * 1e-6,
        resistor_sigma=unit_sigma, capacitor_sigma=mim_sigma,
        reference_sigma=reference_offset_sigma(vdd, unit_sigma),
        opamp_offset_sigma=OPAMP_OFFSET_SIGMA, high_offset_sigma=HIGH_OFFSET_SIGMA, low_offset_sigma=LOW_OFFSET_SIGMA)

    # the poly resistors must make their noise in .noise, so the estimate cannot lie below theirs
    floor = samtern.thermal_noise_floor(parameters)
    if parameters.side_noise < 0.9 * floor:
        raise Failed(f".noise gives {parameters.side_noise * 1e6:.3g} uV a side, below the resistors' "
                     f"{floor * 1e6:.3g} uV")

    block_figures = {
        "unit_kohm": network["unit_kohm"], "unit_pf": network["unit_pf"], "window_high": network["window_high"],
        "window_low": network["window_low"], "k_other": network["k_other"], "mixer_lag_ns": network["mixer_lag_ns"],
        "opamp_gbw_mhz": opamp["opamp_gbw_mhz"], "opamp_dc_gain_db": opamp["opamp_dc_gain_db"],
        "opamp_input_pf": opamp["opamp_input_pf"], "loop_ugf_mhz": opamp["loop_ugf_mhz"],
        "loop_phase_margin_deg": opamp["loop_phase_margin_deg"], "opamp_low_v": low, "opamp_high_v": high,
        "comparator_high_ns": comparators["high_delay_ns"], "comparator_low_ns": comparators["low_delay_ns"],
        "driver_rise_ns": driver["driver_rise_ns"], "driver_fall_ns": driver["driver_fall_ns"],
        "dead_rise_ns": driver["dead_rise_ns"], "dead_fall_ns": driver["dead_fall_ns"],
        "ron_p_ohm": bridge["ron_p_ohm"], "ron_n_ohm": bridge["ron_n_ohm"], "qg_p_pc": bridge["qg_p_pc"],
        "qg_n_pc": bridge["qg_n_pc"], "qoss_pc": bridge["qoss_pc"], "diode_v": bridge["diode_v"],
        "side_charge_pc": driver["side_charge_pc"], "vdd18_model_ua": vdd_current * 1e6,
        "vbat_quiescent_ua": vbat_current * 1e6, "side_noise_uv": noise["side_noise_uv"],
        "side_20hz_nv": noise["side_20hz_nv"], "side_2khz_nv": noise["side_2khz_nv"],
        "side_20khz_nv": noise["side_20khz_nv"], "resistor_noise_uv": floor * 1e6,
        "resistor_sigma_pct": unit_sigma * 100,
    }
    return parameters, block_figures


def idle_record(path, vbat):
    """The idle bench's figures of a transistor record; a record that gives none of them fails."""
    record = measure.load(path)
    try:
        return measure.idle_figures(record, vbat)
    except measure.BadRecord as error:
        raise Failed(f"the transistor idle run gave no figures: {error}") from None


def transistor_idle(folder, header, netlist, vbat):
    simulate("idle", [], folder, header, netlist)
    return idle_record(folder / "idle.txt", vbat)


def idle_noise(parameters):
    """Speaker noise of the idle model over the record's bands, without mismatch and for each sample."""
    runs = {}
    for seed in (None,) + SAMPLES:
        circuit = samtern.build(parameters, seed=seed)
        record = samtern.simulate(circuit, IDLE_RECORD + IDLE_SETTLE, measure_from=IDLE_SETTLE)
        speaker = record.speaker[record.time >= IDLE_SETTLE]
        bands = measure.idlenoise_figures({"time": record.time, "i(lspeaker)": record.speaker / samtern.LOAD},
                                          settle=IDLE_SETTLE)
        bands["audio_uv"] = samtern.band_rms(speaker, record.step, 100.0, samtern.BAND[1]) * 1e6
        # below the record's lowest resolved bin the pattern's density is taken as that of 100 to 200 Hz
        lowest = samtern.band_rms(speaker, record.step, 100.0, 200.0) / 10
        bands["audio_uv"] = math.hypot(bands["audio_uv"], lowest * math.sqrt(100 - samtern.BAND[0]) * 1e6)
        bands["seed"] = -1 if seed is None else seed
        runs[seed] = bands
    return runs


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vbat = float(setting("SIGNOFF_VBAT"))
    vdd = float(setting("SIGNOFF_VDD"))
    temperature = float(setting("SIGNOFF_TEMP"))
    if not folder.is_dir():
        raise Failed(f"{folder} is not a folder")

    print("The op-amp, comparators, latch and window are simulated from their schematics in cells/, because the "
          "core in the netlist is extracted as one flat cell; each carries the extracted core's capacitance on its "
          "nets, taken to ground.")
    parameters, block_figures = characterise(folder, header, netlist, vbat, vdd, temperature)
    report(block_figures)
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1))

    transistors = transistor_idle(folder, header, netlist, vbat)
    nominal = samtern.build(parameters)
    model_idle = samtern.idle(nominal)
    error = abs(model_idle["frequency_khz"] - transistors["frequency_khz"]) / transistors["frequency_khz"] * 100
    report({"model_gbw_mhz": nominal.gbw / 1e6, "frequency_khz": model_idle["frequency_khz"],
            "transistor_frequency_khz": transistors["frequency_khz"], "frequency_error_pct": error,
            "skew_deg": model_idle["skew_deg"], "transistor_skew_deg": transistors["skew_deg"],
            "battery_ma": model_idle["battery_ma"], "transistor_battery_ma": transistors["battery_ma"]})

    tone = samtern.tone_run(nominal)
    report({"thdn_pct": tone["thdn_pct"], "output_power_mw": tone["output_power_w"] * 1e3,
            "efficiency_pct": tone["efficiency_pct"], "thd10k_pct": samtern.tone_10k(nominal)["thd_pct"]})

    print("Noise of this clocked circuit is an estimate: .noise of each side's integrator with its network, "
          "reference and op-amp, since ngspice has no periodic noise analysis and its devices are silent in "
          "transient, and the idle output of the coupled loops from the model in time.")
    runs = idle_noise(parameters)
    own = runs[None]
    loudest = samtern.worst([runs[seed] for seed in SAMPLES], "audio_uv")
    report({f"idle_{name}": value for name, value in own.items() if name != "seed"})
    report({f"idle_worst_{name}": value for name, value in loudest.items()})
    report({"idle_least_noise_uv": min(runs[seed]["noise_uv"] for seed in SAMPLES),
            "idle_most_noise_uv": max(runs[seed]["noise_uv"] for seed in SAMPLES)})
    thermal = math.sqrt(2) * parameters.side_noise
    idle_part = max(own["audio_uv"], loudest["audio_uv"]) * 1e-6
    total = samtern.combined(thermal, idle_part)
    report({"thermal_noise_uv": thermal * 1e6, "noise_uv": total * 1e6, "snr_db": samtern.snr_db(total)})


if __name__ == "__main__":
    try:
        main()
    except (Failed, measure.BadRecord, ValueError, RuntimeError) as error:
        raise SystemExit(f"characterise.py: {error}")
