import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def project_copy(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "test_mode.sv", tmp_path / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tmp_path / "benches" / "logic")
    shutil.copy(ROOT / "Makefile", tmp_path)
    return tmp_path


def run_logic(folder):
    result = subprocess.run(["make", "--no-print-directory", "-s", "-C", str(folder), "logic"],
                            capture_output=True, text=True, timeout=300)
    figures = dict((name, int(value)) for name, value in
                   re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.MULTILINE))
    return result, figures


def test_clean_design_passes_every_case(tmp_path):
    result, figures = run_logic(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    cases = re.findall(r"^case \d+: .* count (\d+), expected (\d+) to (\d+)$", result.stdout, re.MULTILINE)
    assert len(cases) == 49
    assert ("255", "255", "255") in cases


def test_missing_model_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "benches" / "logic" / "test_mode_model.sv").unlink()
    result, figures = run_logic(folder)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_rtl_fails(tmp_path):
    folder = project_copy(tmp_path)
    rtl = folder / "rtl" / "test_mode.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    result, figures = run_logic(folder)
    assert result.returncode != 0
    assert figures == {}


def test_missing_figure_line_fails(tmp_path):
    folder = project_copy(tmp_path)
    bench = folder / "benches" / "logic" / "reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d", unknown);', ""))
    result, figures = run_logic(folder)
    assert result.returncode != 0
    assert "unknown_outputs" not in figures
