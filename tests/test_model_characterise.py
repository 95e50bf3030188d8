import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402


def test_figures_of_a_clean_log():
    log = "Circuit: model\nron_p_ohm = 1.6550000000e-01\n  qg_p_pc = 216.3\nother = 4\n"
    assert characterise.figures(log, ["ron_p_ohm", "qg_p_pc"], "bridge") == {"ron_p_ohm": 0.1655, "qg_p_pc": 216.3}


@pytest.mark.parametrize("log", [
    "ron_p_ohm = 0.17\n",
    "ron_p_ohm = 0.17\nqg_p_pc = 2.1e-1x\n",
    "ron_p_ohm = 0.17\nqg_p_pc = nan\n",
    "ron_p_ohm = 0.17\nqg_p_pc = 216\nError: measure  charge_p  integ : out of interval\n",
    "ron_p_ohm = 0.17\nqg_p_pc = 216\n meas tran charge_p integ i(vdrive_p) failed!\n",
    "ron_p_ohm = 0.17\nqg_p_pc = 216\ndoAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_figures_of_a_garbled_or_failed_log_fail(log):
    with pytest.raises(characterise.Failed):
        characterise.figures(log, ["ron_p_ohm", "qg_p_pc"], "bridge")


def test_compose_takes_listed_cells_from_the_netlist_and_writes_out_parents():
    text = characterise.compose(CASES / "model_deck.sp", "/kit/header.spice", "/run/cells.spice", {"iout": 0.158})
    lines = text.splitlines()
    assert lines[0].startswith("model deck case")
    assert lines[1] == ".include /kit/header.spice"
    assert ".param iout=0.158" in lines
    assert lines.count(".include /run/cells.spice") == 1
    assert f".include {ROOT / 'cells' / 'supervisor.spice'}" in lines
    assert f".include {ROOT / 'cells' / 'opamp.spice'}" in lines
    assert not any(line.startswith(".include") and line.endswith(("bridge.spice", "core.spice", "driver.spice"))
                   for line in lines)
    assert any(line.startswith(".subckt samtern") for line in lines)


def test_compose_fails_on_a_missing_include_or_threads(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.control\nset num_threads=1\n.endc\n.end\n")
    with pytest.raises(characterise.Failed):
        characterise.compose(deck, "/kit/header.spice", "/run/cells.spice")
    deck.write_text("title\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(characterise.Failed):
        characterise.compose(deck, "/kit/header.spice", "/run/cells.spice")


def sweep_file(path, sign):
    """Gain of four, linear to 0.7 V either side of 0.9 V and compressed beyond."""
    sweep = np.linspace(0.5, 1.3, 4001)
    swing = sign * 4 * (sweep - 0.9)
    beyond = np.maximum(np.abs(swing) - 0.7, 0.0)
    output = 0.9 + np.sign(swing) * (np.minimum(np.abs(swing), 0.7) + 0.1 * np.tanh(beyond / 0.1))
    path.write_text("v-sweep v(out)\n" + "".join(f"{x:.6e} {y:.9e}\n" for x, y in zip(sweep, output)))


@pytest.mark.parametrize("sign", [1, -1])
def test_output_range_of_a_known_transfer(tmp_path, sign):
    path = tmp_path / "range.txt"
    sweep_file(path, sign)
    low, high = characterise.output_range(path)
    edge = 0.7 + 0.1 * math.tanh(math.atanh(0.1))
    assert low == pytest.approx(0.9 - edge, abs=2e-3)
    assert high == pytest.approx(0.9 + edge, abs=2e-3)


def test_output_range_of_a_missing_or_garbled_file_fails(tmp_path):
    path = tmp_path / "range.txt"
    with pytest.raises(characterise.Failed):
        characterise.output_range(path)
    sweep_file(path, 1)
    lines = path.read_text().splitlines()
    lines[2000] = "9.0e-01 1.2.3"
    path.write_text("\n".join(lines))
    with pytest.raises(characterise.Failed):
        characterise.output_range(path)
    sweep_file(path, 1)
    lines = path.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines))
    with pytest.raises(characterise.Failed):
        characterise.output_range(path)


def test_extracted_capacitance_of_each_side():
    result = characterise.extracted_capacitance((CASES / "model_core.spice").read_text())
    assert result["p"] == pytest.approx({"c_1": 3e-12, "c_2": 2.5e-12, "c_direct": 0.3e-12, "c_sum": 0.7e-12,
                                         "c_mid": 1.1e-12})
    assert result["m"] == pytest.approx({"c_1": 3.5e-12, "c_2": 2.0e-12, "c_direct": 0.4e-12, "c_sum": 0.6e-12,
                                         "c_mid": 0.9e-12})


def test_a_schematic_core_has_no_extracted_capacitance():
    text = (CASES / "model_schematic_core.spice").read_text()
    assert characterise.extracted_capacitance(text) == {"p": {}, "m": {}}
    assert characterise.core_capacitance(text) == {}
    assert characterise.annotation({}, "xhigh", "comparator_high", ["xchp", "xchm"]) == []


def test_extracted_capacitance_fails_without_the_nets_or_the_core():
    text = (CASES / "model_core.spice").read_text()
    with pytest.raises(characterise.Failed):
        characterise.extracted_capacitance(text.replace(" sm ", " s_m ").replace(" sm\n", " s_m\n"))
    with pytest.raises(characterise.Failed):
        characterise.extracted_capacitance(text.replace("2.5e-12", "2.5p-x"))
    with pytest.raises(characterise.Failed):
        characterise.extracted_capacitance("* nothing\n")


def test_annotation_takes_the_mean_of_both_sides():
    totals = characterise.core_capacitance((CASES / "model_core.spice").read_text())
    lines = characterise.annotation(totals, "xhigh", "comparator_high", ["xchp", "xchm"],
                                    {"high_out": ["setp", "setm"]})
    values = {line.split()[1]: float(line.split()[3]) for line in lines}
    assert values["xhigh.second"] == pytest.approx(50e-15)
    assert values["xhigh.first"] == pytest.approx(30e-15)
    assert values["high_out"] == pytest.approx(40e-15)
    assert all(line.split()[2] == "0" for line in lines)
    with pytest.raises(characterise.Failed):
        characterise.annotation(totals, "xlatch", "latch", ["xlatchp", "xlatchm"])


def test_cell_nets_split_ports_from_inner_nets():
    ports, inner = characterise.cell_nets("comparator_high")
    assert ports == ["INP", "INM", "EN", "OUT", "IB", "VDD", "VSS"]
    assert {"second", "first", "tail", "buffer2"} <= set(inner)
    assert not set(ports) & set(inner)


def reference_cell(ports, legs):
    # legs of (from, strings, units a string, unit cell) into ref
    lines = [f".subckt window_reference {ports}"]
    for leg, (start, strings, units, unit) in enumerate(legs):
        for string in range(strings):
            nodes = [start] + [f"n{leg}_{string}_{k}" for k in range(1, units)] + ["ref"]
            lines += [f"xr{leg}_{string}_{k} {a} {b} vss {unit} $ size"
                      for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    lines += ["xc ref vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56", ".ends window_reference"]
    return "\n".join(lines) + "\n"


def test_reference_sigma_of_rail_legs_alone_and_with_pin_legs():
    rails = [("vdd", 3, 3, "window_r20k"), ("vss", 3, 3, "window_r20k")]
    alone = characterise.reference_offset_sigma(1.8, 0.01, reference_cell("vdd ref vss", rails))
    assert alone == pytest.approx(1.8 / 4 * math.sqrt(2) * 0.01 / 3, rel=1e-3)
    pins = rails + [("inp", 2, 5, "window_r20k"), ("inn", 2, 5, "window_r20k")]
    both = characterise.reference_offset_sigma(1.8, 0.01, reference_cell("vdd ref vss inp inn", pins))
    assert both == pytest.approx(1.8 / 5.6 * math.sqrt(2) * 0.01 / 3, rel=1e-3)
    assert characterise.reference_offset_sigma(1.8, 0.01) == pytest.approx(both, rel=1e-6)


def test_reference_sigma_of_an_unequal_or_coarser_leg():
    # a lower leg of two units in series against the upper 20 k of nine: ref at 1.2 V, 0.4 V per unit of ln R
    cell = reference_cell("vdd ref vss", [("vdd", 3, 3, "window_r20k"), ("vss", 1, 2, "window_r20k")])
    expected = 0.4 * 0.01 * math.hypot(1 / 3, 1 / math.sqrt(2))
    assert characterise.reference_offset_sigma(1.8, 0.01, cell) == pytest.approx(expected, rel=1e-3)
    coarse = reference_cell("vdd ref vss", [("vdd", 3, 3, "window_r100k"), ("vss", 3, 3, "window_r100k")])
    assert characterise.reference_offset_sigma(1.8, 0.01, coarse) == pytest.approx(
        1.8 / 4 * math.sqrt(2) * 0.01 / 3 / math.sqrt(5), rel=1e-3)


def test_reference_sigma_of_a_missing_or_foreign_cell_fails():
    with pytest.raises(characterise.Failed):
        characterise.reference_offset_sigma(1.8, 0.01, ".subckt window_side a b\n.ends window_side\n")
    foreign = reference_cell("vdd ref vss", [("vdd", 1, 1, "window_r20k")]).replace(
        ".ends", "xr9 ref vss vss sky130_fd_pr__res_high_po w=1.41 l=85.64\n.ends")
    with pytest.raises(characterise.Failed):
        characterise.reference_offset_sigma(1.8, 0.01, foreign)


def test_kit_coefficient_from_the_header_includes(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n+ sw_other = 1\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {models}\n.temp 27\n")
    assert characterise.kit_coefficient(header, "sw_mm_cmim") == pytest.approx(4.7e-3)
    with pytest.raises(characterise.Failed):
        characterise.kit_coefficient(header, "sw_mm_sky130_fd_pr__res_high_po")


def idle_file(path, edges):
    time = np.arange(0, 30e-6, 2e-9)
    phase = (time * 350e3) % 1
    high = 3.6 * (phase < 0.5) if edges else np.zeros_like(time)
    rows = np.column_stack([time, high, high, 1e-4 * np.sin(2 * np.pi * 350e3 * time),
                            np.full_like(time, -0.4e-3), np.full_like(time, -0.6e-3)])
    path.write_text("time v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)\n"
                    + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_idle_record_gives_the_frequency_and_battery_current(tmp_path):
    path = tmp_path / "idle.txt"
    idle_file(path, True)
    figures = characterise.idle_record(path, 3.6)
    assert figures["frequency_khz"] == pytest.approx(350, rel=2e-3)
    assert figures["battery_ma"] == pytest.approx(1.0, rel=1e-6)


def test_idle_record_without_switching_or_file_fails(tmp_path):
    path = tmp_path / "idle.txt"
    with pytest.raises(measure.BadRecord):
        characterise.idle_record(path, 3.6)
    idle_file(path, False)
    with pytest.raises(characterise.Failed):
        characterise.idle_record(path, 3.6)
