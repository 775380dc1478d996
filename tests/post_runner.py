"""Run a bench's measurement script on a folder and collect its figures"""

import os
import subprocess
import sys

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def figures(script, folder, vdd):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, script)],
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)},
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return result.returncode, values
