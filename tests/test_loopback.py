"""d_cosim port loopback"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim"
BUILD = ROOT / "rtl" / "cosim_build.py"
DECK = ROOT / "tests" / "cases" / "loopback.sp"
LOOPBACK = ROOT / "tests" / "cases" / "wf_ctrl_loopback.sv"
INSTANCE = COSIM / "wf_ctrl_loopback" / "wf_ctrl_loopback.spice"
SHELL_INSTANCE = COSIM / "wf_ctrl_cosim" / "wf_ctrl_cosim.spice"
INPUT_BITS = 9
OUTPUT_BITS = 44


def build(top, out, *sources, kit=False):
    library = Path(out) / f"{top}.so"
    if library.exists() and all(library.stat().st_mtime >= Path(p).stat().st_mtime
                                for p in (BUILD, *sources)):
        print(f"{library} is up to date")
        return subprocess.CompletedProcess([], 0, "", "")
    command = ["python3", str(BUILD), "--top", top, "--out", str(out)]
    if kit:
        command.append("--kit")
    command += [str(s) for s in sources]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True)


def run_deck(deck, workdir):
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for name in ("bits_walked", "bits_checked", "wrong_bits"):
        match = re.search(rf"^{name} = (\d+)", log, re.M)
        figures[name] = int(match.group(1)) if match else None
    return figures, log


def nodes(instance):
    """Node order of a generated instance, without its model line."""
    text = instance.read_text()
    return re.findall(r"^\+ \[([^\]]*)\]", text, re.M)


@pytest.fixture(scope="module")
def libraries():
    print("building the loopback and the controller shell")
    loopback = build("wf_ctrl_loopback", COSIM / "wf_ctrl_loopback", LOOPBACK)
    assert loopback.returncode == 0, loopback.stderr
    shell = build("wf_ctrl_cosim", COSIM / "wf_ctrl_cosim", ROOT / "rtl" / "wf_ctrl_cosim.sv",
                  ROOT / "rtl" / "wf_ctrl.sv", kit=True)
    assert shell.returncode == 0, shell.stderr
    return INSTANCE


def test_same_port_order_as_shell(libraries):
    loopback, shell = nodes(libraries), nodes(SHELL_INSTANCE)
    print("loopback nodes", loopback)
    assert loopback == shell
    assert len(loopback[0].split()) == INPUT_BITS
    assert len(loopback[1].split()) == OUTPUT_BITS


def test_every_bit_walks(libraries, tmp_path):
    figures, log = run_deck(DECK, tmp_path)
    print(figures)
    assert figures["bits_walked"] == INPUT_BITS + OUTPUT_BITS, log[-3000:]
    assert figures["bits_checked"] == (INPUT_BITS + OUTPUT_BITS) * OUTPUT_BITS
    assert figures["wrong_bits"] == 0, log[-3000:]


@pytest.mark.parametrize("first, second", [
    ("digital_in_1", "digital_in_0"),
    ("digital_in_8", "digital_in_7"),
    ("status_15", "status_14"),
    ("magnitude_13", "magnitude_12"),
    ("status_0", "magnitude_27"),
])
def test_swapped_pair_is_caught(libraries, tmp_path, first, second):
    text = libraries.read_text()
    swapped = re.sub(rf"\b({first}|{second})\b",
                     lambda m: second if m.group(1) == first else first, text)
    assert swapped != text
    instance = tmp_path / "swapped.spice"
    instance.write_text(swapped)
    deck = tmp_path / "loopback.sp"
    deck.write_text(DECK.read_text().replace(
        "$ROOT/build/cosim/wf_ctrl_loopback/wf_ctrl_loopback.spice", str(instance)))
    figures, log = run_deck(deck, tmp_path)
    print(f"{first} and {second} swapped:", figures)
    assert figures["bits_walked"] == INPUT_BITS + OUTPUT_BITS, log[-3000:]
    assert figures["wrong_bits"] > 0


@pytest.mark.parametrize("width", [32, 40])
def test_wide_port_is_refused(tmp_path, width):
    source = LOOPBACK.read_text()
    source = source.replace("output logic [27:0] magnitude", f"output logic [{width - 1}:0] magnitude")
    source = source.replace("logic [43:0] outputs;", f"logic [{width + 15}:0] outputs;")
    wide = tmp_path / "wf_ctrl_loopback.sv"
    wide.write_text(source)
    result = build("wf_ctrl_loopback", tmp_path / "build", wide)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert f"{width} bits wide" in result.stderr


def test_missing_figures_fail(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DECK.read_text().replace("$ROOT/build/cosim/wf_ctrl_loopback/", str(tmp_path) + "/"))
    figures, _ = run_deck(deck, tmp_path)
    print("without the library:", figures)
    assert not (figures["bits_walked"] == INPUT_BITS + OUTPUT_BITS and figures["wrong_bits"] == 0)
