"""Tests of the controller reset test's command"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ctrl_reset.sh"
PATCH = ROOT / "tests" / "faults" / "ctrl_no_trim_reset.patch"


def run(root, work, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(work), **environment)
    print("running", SCRIPT, "in", root)
    return subprocess.run(["bash", str(root / "benches" / "ctrl_reset.sh")], env=env,
                          capture_output=True, text=True, timeout=300)


def copy_project(target):
    for folder in ("benches", "rtl", "tb"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def test_clean_controller_has_no_unknown_output(tmp_path):
    result = run(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_missing_reset_is_counted(tmp_path):
    copy = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    result = run(copy, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    counts = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert counts == ["unknown_outputs = 28"]


def test_missing_cell_models_fail(tmp_path):
    result = run(ROOT, tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_controller_that_never_finishes_gives_no_figure(tmp_path):
    copy = copy_project(tmp_path / "copy")
    source = copy / "rtl" / "wf_ctrl.sv"
    # Keep done low, so that calibration never finishes
    text = source.read_text().replace("        Release: begin\n          done <= 1'b1;", "        Release: begin\n          done <= 1'b0;")
    assert text != source.read_text()
    source.write_text(text)
    result = run(copy, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
