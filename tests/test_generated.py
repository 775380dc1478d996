"""The committed per-tap slice netlists equal what their generator writes"""

import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")


def test_slice_netlists_are_current(tmp_path):
    for name in os.listdir(CELLS):
        shutil.copy(os.path.join(CELLS, name), tmp_path / name)
    print("regenerating wf_slices.spice in a copy of cells/")
    result = subprocess.run([sys.executable, str(tmp_path / "wf_slices.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(CELLS, "wf_slices.spice")) as committed:
        assert (tmp_path / "wf_slices.spice").read_text() == committed.read()
