import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import couplings  # noqa: E402
import reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "couplings.spice"
SCRIPT = ROOT / "layout" / "couplings.py"


def found(lines=None):
    return couplings.couplings(lines if lines is not None else CASE.read_text().splitlines())[0]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_only_pairs_of_opposite_sides_largest_first():
    pairs = [(round(farads * 1e15, 3), {first, second}) for farads, first, second in found()]
    assert pairs == [(3.0, {"net_1_0_5", "net_3_0_5"}), (1.5, {"xopm_tail", "xopp_tail"}),
                     (0.8, {"xwindow_xsidep_mid", "xwindow_xm"}), (0.2, {"sp", "sm"})]


def test_order_does_not_follow_the_file():
    lines = CASE.read_text().splitlines()
    swapped = [line.replace("3e-15", "1e-16") if line.startswith("Cw1") else line for line in lines]
    swapped = [line.replace("2e-16", "2.5e-15") if line.startswith("Cw0") else line for line in swapped]
    values = [round(farads * 1e15, 3) for farads, *_ in found(swapped)]
    assert values == [2.5, 1.5, 0.8, 0.1]


def test_inner_nodes_take_the_side_of_their_chain_and_shared_or_crossing_chains_none():
    ends = couplings.couplings(CASE.read_text().splitlines())[1]
    assert ends["net_1_0_5"] == ["OUTP", "sp"]
    assert ends["net_5_0_5"] == ["VSS", "vtm"]
    assert all("net_5_0_5" not in pair and "net_7_0_5" not in pair for pair in found())


def test_report_in_femtofarads_and_the_limit(tmp_path):
    result = run(CASE, "--count", "2")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "couplings.py: 4 capacitances between the sides, 2 of 1 fF or more"
    assert lines[1].split()[:2] == ["3.000", "fF"] and "(OUTP-sp)" in lines[1]
    assert len(lines) == 3
    assert run(CASE, "--limit", "3.5").returncode == 0
    assert run(CASE, "--limit", "1").returncode == 1


def test_missing_file_garbled_line_and_no_subcircuit_fail(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw0 sp sm 2e-16", "Cw0 sp sm"))
    result = run(garbled)
    assert result.returncode != 0 and "Cw0" in result.stderr
    with pytest.raises(reduce.BadNetlist):
        found([line for line in CASE.read_text().splitlines() if not line.startswith(".subckt")])
    with pytest.raises(reduce.BadNetlist):
        found([line.replace("6e-15", "6e-15f?") for line in CASE.read_text().splitlines()])


MIRROR = ROOT / "tests" / "cases" / "mirror.spice"


def mirror_rows(lines=None):
    nets = couplings.Nets(lines if lines is not None else MIRROR.read_text().splitlines())
    return [(round(difference * 1e15, 3), first, second, round(farads * 1e15, 3), round(other * 1e15, 3))
            for difference, (first, second), farads, other in couplings.mismatches(nets)]


def test_twin_capacitances_that_differ_largest_first_side_p_first():
    assert mirror_rows() == [
        (4.0, "xwindow_xp", "total", 4.0, 0.0),
        (4.0, "xwindow_xp", "vtm", 4.0, 0.0),
        (2.0, "(OUTP+1 sp+1)", "VSS", 5.0, 7.0),
        (2.0, "(OUTP+1 sp+1)", "total", 5.0, 7.0),
        (2.0, "sp", "vtm", 3.0, 1.0),
        (1.8, "sp", "total", 13.0, 11.2),
    ]


def test_twin_rows_whichever_side_is_larger():
    lines = MIRROR.read_text().splitlines()
    swapped = [line.replace("3e-15", "0.5e-15") if line.startswith("Cw2 ") else line for line in lines]
    swapped = [line.replace("1e-15", "3.5e-15") if line.startswith("Cw3 ") else line for line in swapped]
    rows = {(first, second): (p, m) for _, first, second, p, m in mirror_rows(swapped)}
    assert rows[("sp", "vtm")] == (0.5, 3.5)
    assert rows[("sp", "total")] == (10.5, 13.7)


def test_parallel_strings_are_one_place_and_small_or_relative_differences_pass():
    nets = couplings.Nets(MIRROR.read_text().splitlines())
    assert nets.place("net_3_0_5") == nets.place("net_4_0_5") == (("VDD", 1), ("vrefp", 1))
    assert nets.table[frozenset({(("VDD", 1), ("vrefp", 1)), "thh"})] == pytest.approx(2e-15)
    listed = {(first, second) for _, first, second, *_ in mirror_rows()}
    assert ("vcp", "VDD") not in listed and ("(VDD+1 vrefp+1)", "thh") not in listed


def test_shared_couplings_largest_first():
    rows = couplings.shared_couplings(couplings.Nets(MIRROR.read_text().splitlines()))
    assert [(round(farads * 1e15, 3), first, second) for farads, first, second in rows] == [
        (4.0, "xwindow_xp", "vtm"), (3.0, "sp", "vtm"), (2.2, "(VDD+1 vrefm+1)", "thh"),
        (2.0, "(VDD+1 vrefp+1)", "thh"), (1.0, "sm", "vtm")]


def test_mirror_and_shared_reports_and_their_limits(tmp_path):
    result = run(MIRROR, "--mirror", "--count", "1")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "couplings.py: 6 twin capacitances differ by more than 0.5 fF and 0.5 %, 6 by 1 fF or more"
    assert lines[1].split() == ["4.000", "fF", "xwindow_xp", "total", "p", "4.000", "m", "0.000"]
    assert run(MIRROR, "--mirror", "--limit", "4.5").returncode == 0
    assert run(MIRROR, "--mirror", "--limit", "4").returncode == 1
    shared = run(MIRROR, "--shared", "--limit", "5")
    assert shared.returncode == 0 and shared.stdout.splitlines()[1].split()[:3] == ["4.000", "fF", "xwindow_xp"]
    assert run(MIRROR, "--shared", "--limit", "3").returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MIRROR.read_text().replace("Cw3 sm vtm 1e-15", "Cw3 sm vtm"))
    for mode in ("--mirror", "--shared"):
        result = run(garbled, mode)
        assert result.returncode != 0 and "Cw3" in result.stderr
        assert run(tmp_path / "none.spice", mode).returncode != 0
