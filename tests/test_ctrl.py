"""Calibration controller logic and bench interface"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ROOT / "rtl" / "wf_ctrl.sv"
SHELL = ROOT / "rtl" / "wf_ctrl_cosim.sv"
BENCH = ROOT / "tb" / "wf_ctrl_tb.sv"
MODEL = ROOT / "model" / "wispflash_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_nominal.txt"
INTERFACE_DECK = ROOT / "tests" / "cases" / "ctrl_io.sp"
CYCLE_LIMIT = 64
CASES = 6

# Deliberate test bugs, each applied to a copy of the controller
MUTANTS = {
    "inverted_keep": ("if (majority(votes[k], therm[k]) != trim_s[k])",
                      "if (majority(votes[k], therm[k]) == trim_s[k])"),
    "gate_never_closes": (".GATE (~done),", ".GATE (1'b1),"),
    "codes_on_rising_edge": ("always_ff @(negedge gated_clk or negedge reset_n)",
                             "always_ff @(posedge gated_clk or negedge reset_n)"),
    "votes_kept_between_bits": ("              votes[k] <= '0;\n", ""),
    "eight_votes": ("Votes = 4'd9", "Votes = 4'd8"),
    "short_settling": ("LastSettleSlot = 4'd3", "LastSettleSlot = 4'd2"),
    "calibration_switch_never_set": ("cal_en <= 1'b1;", "cal_en <= 1'b0;"),
    "sign_vote_inverted": ("trim_s[k] <= majority(votes[k], therm[k]);",
                           "trim_s[k] <= ~majority(votes[k], therm[k]);"),
    "last_bit_skipped": ("LastBit = 3'd4", "LastBit = 3'd3"),
    "therm_on_gated_clock": ("always_ff @(posedge clk or negedge reset_n)",
                             "always_ff @(posedge gated_clk or negedge reset_n)"),
    "therm_bits_reversed": ("else          therm <= cmp;",
                            "else          therm <= {cmp[0], cmp[1], cmp[2], cmp[3], cmp[4], cmp[5], cmp[6]};"),
    "done_with_last_bit": ("              cal_en <= 1'b0;\n              state  <= Release;",
                           "              cal_en <= 1'b0;\n              done   <= 1'b1;\n"
                           "              state  <= Release;"),
    "cal_en_kept_after_search": ("              cal_en <= 1'b0;\n              state  <= Release;",
                                 "              state  <= Release;"),
}


def run_bench(rtl, workdir):
    """Compile and run the logic bench in Icarus; return (failures, checks, log)."""
    image = workdir / "wf_ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "wf_ctrl_tb",
                       "-o", str(image), str(BENCH), str(MODEL), str(rtl),
                       str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    print("running", " ".join(compile_command))
    built = subprocess.run(compile_command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(image), f"+wf_model_params={PARAMS}"], cwd=workdir,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    failures = re.search(r"^failures = (\d+)", log, re.M)
    checks = re.search(r"^checks = (\d+)", log, re.M)
    return (int(failures.group(1)) if failures else None,
            int(checks.group(1)) if checks else None, log)


def reference_code(offset):
    """Sign and magnitude that the search must reach for an offset in steps."""
    if offset >= 0:
        return 0, min(15, math.floor(offset))
    return 1, min(15, math.ceil(-offset) - 1)


def test_reference_code():
    assert reference_code(0.1) == (0, 0)
    assert reference_code(-0.1) == (1, 0)
    assert reference_code(-2.967) == (1, 2)
    assert reference_code(7.49) == (0, 7)
    assert reference_code(-15.9) == (1, 15)


def test_logic_bench(tmp_path):
    failures, checks, log = run_bench(RTL, tmp_path)
    print(log)
    cycles = [int(c) for c in re.findall(r"done after (\d+) cycles", log)]
    assert failures == 0
    assert checks is not None and checks > 1000
    assert len(cycles) == CASES
    assert all(c <= CYCLE_LIMIT for c in cycles)


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_bench_catches_planted_bug(tmp_path, name):
    before, after = MUTANTS[name]
    source = RTL.read_text()
    assert before in source, f"{name} no longer applies"
    mutant = tmp_path / "wf_ctrl.sv"
    mutant.write_text(f"// Deliberate test bug: {name}\n" + source.replace(before, after, 1))
    failures, _, log = run_bench(mutant, tmp_path)
    print(f"{name}: failures = {failures}")
    assert failures is None or failures > 0, log[-2000:]


def test_lint():
    command = ["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--timescale", "1ns/1ps", "-DFUNCTIONAL",
               "+define+UNIT_DELAY=", "--top-module", "wf_ctrl_cosim", str(SHELL), str(RTL),
               str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    own = [line for line in result.stderr.splitlines()
           if line.startswith("%") and "/rtl/" in line]
    print("\n".join(own))
    assert result.returncode == 0
    assert not own


@pytest.fixture(scope="module")
def cosim_library():
    build = ROOT / "rtl" / "cosim_build.py"
    library = ROOT / "build" / "cosim" / "wf_ctrl_cosim" / "wf_ctrl_cosim.so"
    if library.exists() and all(library.stat().st_mtime >= p.stat().st_mtime
                                for p in (build, SHELL, RTL)):
        print(f"{library} is up to date")
        return
    command = ["python3", str(build), "--top", "wf_ctrl_cosim", "--out", str(library.parent),
               "--kit", str(SHELL), str(RTL)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_interface(cosim_library, tmp_path):
    env = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(INTERFACE_DECK)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (.+)$", log, re.M))
    print({k: v for k, v in figures.items() if k.startswith(("cal_", "done", "slice"))})
    assert "cal_cycles" in figures, log[-3000:]
    assert int(figures["cal_cycles"]) <= CYCLE_LIMIT
    assert figures["done_level"].strip() == "1"
    assert figures["cal_en_level"].strip() == "0"
    offsets = re.findall(r"offset\d=(-?[\d.]+)", INTERFACE_DECK.read_text())
    assert len(offsets) == 7
    for k, offset in enumerate(map(float, offsets), start=1):
        sign, magnitude = reference_code(offset)
        residual = offset + (magnitude + 0.5 if sign else -(magnitude + 0.5))
        expected = (sign, magnitude, int(residual < 0))
        got = tuple(int(float(x)) for x in figures[f"slice{k}"].split())
        print(f"slice {k}: offset {offset} code and therm {got}, expected {expected}")
        assert got == expected


def run_script(work, **environment):
    env = {name: value for name, value in os.environ.items() if name != "WF_MODEL_PARAMS"}
    env.update(SIGNOFF_DIR=str(work), **environment)
    print("running benches/ctrl_bench.sh in", work)
    return subprocess.run(["bash", str(ROOT / "benches" / "ctrl_bench.sh")], env=env,
                          capture_output=True, text=True, timeout=300)


def test_bench_script_prints_figures(tmp_path):
    result = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert any(re.fullmatch(r"checks = \d+", line) for line in lines)


def test_bench_script_fails_without_parameters(tmp_path):
    result = run_script(tmp_path, WF_MODEL_PARAMS=str(tmp_path / "nothing.txt"))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not any(line.startswith("failures = ") for line in result.stdout.splitlines())


def test_bench_script_reads_other_parameters(tmp_path):
    """A half unit of a whole step on comparator 5 moves its residuals, and the bench counts them."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        if line.split() == ["half_mv", "5", "1.2"]:
            line = "half_mv 5 2.4"
        lines.append(line)
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path / "work", WF_MODEL_PARAMS=str(params))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    failures = [int(line.split()[-1]) for line in result.stdout.splitlines()
                if line.startswith("failures = ")]
    assert failures and failures[0] > 0
    assert any("slice 5 residual" in line for line in result.stdout.splitlines())


def test_bench_script_follows_other_weights(tmp_path):
    """Every weight and half unit 7% larger, and offsets and tap errors added: the step is the model's own."""
    lines = []
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].startswith(("up_w", "down_w", "half_mv")):
            line = f"{fields[0]} {fields[1]} {1.07 * float(fields[2]):.4f}"
        elif len(fields) == 3 and fields[0] in ("offset_mv", "tap_error_mv"):
            line = f"{fields[0]} {fields[1]} {int(fields[1]) - 4.5}"
        lines.append(line)
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path / "work", WF_MODEL_PARAMS=str(params))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
