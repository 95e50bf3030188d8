import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rating  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rating"


def test_project_bridge_terminals():
    found = {name: rest for name, *rest in rating.probes()}
    assert found["xdut.xbridgep.xmp"] == ["thick_p", "outp", "xdut.gpp", "vbat"]
    assert found["xdut.xbridgem.xmn"] == ["thick_n", "outm", "xdut.gnm", "pgnd"]
    assert found["xdut.xdriverp.xm1"][0] == "low_n"
    assert not any(name.startswith("xdut.xcore.") for name in found)


def test_hierarchy_and_skipped_core():
    found = rating.probes(CASES)
    assert found == [("xdut.xstage.xin", "low_n", "xdut.xstage.driven", "outp", "vss"),
                     ("xdut.xstage.xpower", "thick_p", "outp", "xdut.xstage.driven", "vbat")]


def test_polarity_of_the_oxide_and_junction_classes():
    # an NMOS gate above its source stresses the oxide; a PMOS gate below its source does
    watched = rating.pairs([("n", "thick_n", "d", "g", "s"), ("p", "thick_p", "d", "g", "s")])
    assert ("n gs", "oxide", "g", "s") in watched and ("n gs", "junction", "s", "g") in watched
    assert ("p gs", "oxide", "s", "g") in watched and ("p gs", "junction", "g", "s") in watched
    assert ("n gd", "oxide", "g", "d") in watched and ("p gd", "junction", "g", "d") in watched
    assert ("n ds", "ds", "d", "s") in watched and ("n ds", "ds", "s", "d") in watched


def test_missing_cell_fails(tmp_path):
    (tmp_path / "parent.spice").write_text((CASES / "parent.spice").read_text())
    with pytest.raises(rating.NetlistError):
        rating.probes(tmp_path)


def test_continuation_line_fails(tmp_path):
    (tmp_path / "stage.spice").write_text(".subckt stage a b\nxm a b\n+ b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(rating.NetlistError):
        rating.library(tmp_path)


def run_pairs(tmp_path, watched, first, second):
    deck = tmp_path / "deck.sp"
    deck.write_text("rating test\n"
                    f"va a 0 pwl(0 0 1n {first} 2n 0)\n"
                    f"vb b 0 pwl(0 0 2n 0 3n {second} 4n 0)\n"
                    "vsupply vdd 0 0\nra a 0 1k\nrb b 0 1k\n"
                    ".control\ntran 0.1n 5n\n.endc\n" + rating.control(watched) + ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("rating_"):
            figures[words[0]] = float(words[2])
    return figures, output


@pytest.mark.parametrize("first, second", [(6.0, 2.0), (2.0, 6.0)])
def test_largest_voltages_in_both_orders(tmp_path, first, second):
    # a - b peaks at +first and -second, so a limit of 5.5 V on a - b sees first and one on b - a sees second
    watched = [("power gs", "oxide", "a", "b"), ("power gs", "junction", "b", "a"),
               ("power ds", "ds", "a", "vdd"), ("power ds", "ds", "vdd", "a"),
               ("thin gs", "low", "b", "vdd"), ("thin gs", "low", "vdd", "b")]
    figures, output = run_pairs(tmp_path, watched, first, second)
    assert figures["rating_oxide_v"] == pytest.approx(first, abs=1e-3)
    assert figures["rating_junction_v"] == pytest.approx(second, abs=1e-3)
    assert figures["rating_ds_v"] == pytest.approx(first, abs=1e-3)
    assert figures["rating_low_v"] == pytest.approx(second, abs=1e-3)
    margin = min(5.5 - first, 10.5 - second, 10.5 - first, 1.95 - second)
    assert figures["rating_margin_v"] == pytest.approx(margin, abs=1e-3)
    assert "largest oxide voltage at power gs" in output


def test_missing_net_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error, so the error itself must appear
    figures, output = run_pairs(tmp_path, [("power gs", "oxide", "a", "nowhere")], 1.0, 1.0)
    assert "error" in output.lower() and "invalid" in output.lower()
