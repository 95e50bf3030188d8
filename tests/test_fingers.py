import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def value(line, name):
    return float(next(word.split("=")[1] for word in line.split() if word.startswith(name + "=")))


def test_parallel_fingers_in_either_orientation_become_one_device():
    joined = devices(fingers.join(CASE.read_text().splitlines()))
    assert value(joined["X0"], "nf") == 3
    assert value(joined["X0"], "w") == pytest.approx(75)
    assert value(joined["X0"], "as") == pytest.approx(4.25 + 1140.8 + 4.25)
    assert value(joined["X0"], "ps") == pytest.approx(25.34 + 6834.12 + 25.34)
    assert "X1" not in joined and "X2" not in joined


def test_other_nets_widths_and_lengths_stay_apart():
    joined = devices(fingers.join(CASE.read_text().splitlines()))
    assert value(joined["X3"], "nf") == 1
    assert value(joined["X4"], "w") == pytest.approx(12)
    assert value(joined["X5"], "l") == pytest.approx(2)
    assert value(joined["X6"], "nf") == 2
    assert joined["X8"].endswith("l=85.64")


def test_other_lines_are_kept_in_order():
    joined = fingers.join(CASE.read_text().splitlines())
    assert joined[0] == "* core, extracted by Magic"
    assert "C0 fold VSS 1.5e-15" in joined
    assert joined[-1] == ".ends pair"


def test_a_device_with_fingers_already_is_refused():
    with pytest.raises(fingers.BadNetlist):
        fingers.join(["X0 a b c d sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2"])


def test_missing_and_garbled_netlists_fail(tmp_path):
    absent = subprocess.run([sys.executable, ROOT / "layout" / "fingers.py", tmp_path / "absent.spice", tmp_path / "out"],
                            capture_output=True, text=True)
    assert absent.returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1\n")
    done = subprocess.run([sys.executable, ROOT / "layout" / "fingers.py", garbled, tmp_path / "out"],
                          capture_output=True, text=True)
    assert done.returncode != 0
