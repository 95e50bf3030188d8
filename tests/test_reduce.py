import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reduce.spice"


def reduced():
    return reduce.reduce(CASE.read_text().splitlines())


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def value(line, name):
    return float(next(word.split("=")[1] for word in line.split() if word.startswith(name + "=")))


def load(lines, net):
    return sum(float(line.split()[3]) for line in lines if line.startswith("C") and net in line.split()[1:3])


def test_parallel_fingers_in_either_orientation_become_one_device():
    joined = devices(reduced())
    assert value(joined["X0"], "nf") == 3
    assert value(joined["X0"], "w") == pytest.approx(75)
    assert value(joined["X0"], "as") == pytest.approx(4.25 + 1140.8 + 4.25)
    assert value(joined["X0"], "ps") == pytest.approx(25.34 + 6834.12 + 25.34)
    assert "X1" not in joined and "X2" not in joined


def test_other_nets_widths_and_lengths_stay_apart():
    joined = devices(reduced())
    assert value(joined["X3"], "nf") == 1
    assert value(joined["X4"], "w") == pytest.approx(12)
    assert value(joined["X5"], "l") == pytest.approx(2)
    assert joined["X8"].endswith("l=85.64")


def test_dummies_go_and_a_device_with_its_drain_on_its_source_stays():
    joined = devices(reduced())
    assert "X6" not in joined and "X7" not in joined
    assert "X9" in joined


def test_small_couplings_go_to_ground_and_every_net_keeps_its_load():
    before = CASE.read_text().splitlines()
    after = reduced()
    for net in ("fold", "OUT", "INP", "INM", "TAIL"):
        assert load(after, net) == pytest.approx(load(before, net), rel=1e-6)
    assert "C3 INP INM 2.5e-14" in after
    assert "C1 fold OUT 2e-16" not in after
    assert "C4 TAIL VSS 4e-17" in after


def test_other_lines_are_kept_in_order():
    lines = reduced()
    assert lines[0] == "* core, extracted by Magic"
    assert "C0 fold VSS 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_a_device_with_fingers_already_and_a_garbled_size_are_refused():
    with pytest.raises(reduce.BadNetlist):
        reduce.join_fingers(["X0 a b c d sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2"])
    with pytest.raises(reduce.BadNetlist):
        reduce.join_fingers(["X0 a b c d sky130_fd_pr__nfet_01v8 w=2x l=1"])
    with pytest.raises(reduce.BadNetlist):
        reduce.join_fingers(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1"])


def test_missing_and_headless_netlists_fail(tmp_path):
    script = ROOT / "layout" / "reduce.py"
    absent = subprocess.run([sys.executable, script, tmp_path / "absent.spice", tmp_path / "out"],
                            capture_output=True, text=True)
    assert absent.returncode != 0
    headless = tmp_path / "headless.spice"
    headless.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    done = subprocess.run([sys.executable, script, headless, tmp_path / "out"], capture_output=True, text=True)
    assert done.returncode != 0
