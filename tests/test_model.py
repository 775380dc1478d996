"""Real-number model against its equations"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "wispflash_model.sv"
CTRL = ROOT / "rtl" / "wf_ctrl.sv"
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VREFP = 1.3
VREFN = 0.5

BENCH = """
`timescale 1ns / 1ps
module model_tb;
  real vdd = {vdd};
  real vss = 0.0;
  real vin = 0.9;
  real vrefp = {vrefp};
  real vrefn = {vrefn};
  real half_period = 2.5;
  logic clk = 1'b0;
  logic cal_en = 1'b0;
  logic [6:0] trim_s = '0;
  logic [27:0] trim_m = '0;
  logic [6:0] out;
  wf_analog_model m (.VDD(vdd), .VSS(vss), .VIN(vin), .VREFP(vrefp), .VREFN(vrefn), .CLK(clk),
                     .CAL_EN(cal_en), .TRIM_S(trim_s), .TRIM_M(trim_m), .OUT(out));
  always #(half_period) clk = ~clk;
  initial begin
    #1;
{body}
    $display("bench done");
    $finish;
  end
endmodule
"""


def parameters(tmp_path, changes=None, drop=(), extra=()):
    """Write a copy of the nominal set with values changed, lines dropped or added."""
    changes = changes or {}
    lines = []
    for line in NOMINAL.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and not line.startswith("#"):
            key = (fields[0], int(fields[1]))
            if key in drop or fields[0] in drop:
                continue
            if key in changes:
                line = f"{fields[0]} {fields[1]} {changes[key]}"
        lines.append(line)
    lines.extend(extra)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(tmp_path, body, params, plusargs=(), vdd=1.8, top=None):
    """Compile a bench around the model and run it; return (returncode, log)."""
    bench = tmp_path / "model_tb.sv"
    bench.write_text(BENCH.format(body=body, vdd=vdd, vrefp=VREFP, vrefn=VREFN))
    image = tmp_path / "model_tb.vvp"
    sources = [str(bench), str(MODEL)]
    if top:
        sources = [str(top), str(MODEL), str(CTRL), str(KIT_VERILOG / "primitives.v"),
                   str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb", "-o",
               str(image), *sources]
    print("running", " ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    arguments = ["vvp", "-n", str(image), *plusargs]
    if params is not None:
        arguments.append(f"+wf_model_params={params}")
    run = subprocess.run(arguments, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    print(log[-3000:])
    return run.returncode, log


def figures(log, name):
    return [[float(x) for x in line.split()[1:]]
            for line in log.splitlines() if line.startswith(name + " ")]


def tap(k, error_mv=0.0):
    return VREFN + k * (VREFP - VREFN) / 8 + error_mv * 1e-3


def shift_mv(sign, magnitude, up, down, half, calibrating):
    """Trim shift by the model's equation, in mV."""
    weights = up if sign else down
    total = sum(w for b, w in enumerate(weights) if magnitude >> b & 1)
    if not calibrating:
        total += half
    return total if sign else -total


def clock_to_output(a, b, c, overdrive_mv):
    return a + b * math.log(1 + c / max(overdrive_mv, 1e-6))


# Comparator 3 with unequal weights on each side, so a swapped sign or side shows
UP = (2.1, 4.4, 9.0, 18.5)
DOWN = (2.7, 5.1, 10.2, 20.1)
SLICE3 = {("tap_error_mv", 3): -0.8, ("offset_mv", 3): 1.5, ("half_mv", 3): 1.1,
          ("cal_shift_mv", 3): 0.6,
          **{(f"up_w{b}_mv", 3): w for b, w in enumerate(UP)},
          **{(f"down_w{b}_mv", 3): w for b, w in enumerate(DOWN)}}
CODES = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 1, 0), (0, 6, 0), (1, 9, 0), (0, 15, 0), (1, 15, 0),
         (0, 5, 1), (1, 5, 1), (0, 0, 1), (1, 12, 1)]


def test_threshold_follows_equation(tmp_path):
    params = parameters(tmp_path, SLICE3)
    steps = []
    for sign, magnitude, calibrating in CODES:
        steps.append(f"""
    @(negedge clk);
    trim_s[2] = {sign}; trim_m[8 +: 4] = {magnitude}; cal_en = {calibrating};
    @(posedge clk); #0.01;
    $display("threshold {sign} {magnitude} {calibrating} %0.9f %0.6f", m.threshold_v(3), m.threshold_mv[3]);""")
    body = "    m.extra_offset_mv[3] = 0.3;\n" + "\n".join(steps)
    code, log = simulate(tmp_path, body, params)
    assert code == 0
    rows = figures(log, "threshold")
    assert len(rows) == len(CODES)
    for (sign, magnitude, calibrating), row in zip(CODES, rows):
        assert row[:3] == [sign, magnitude, calibrating]
        above_tap = 1.5 + 0.3 + shift_mv(sign, magnitude, UP, DOWN, 1.1, calibrating)
        if calibrating:
            above_tap += 0.6
        expected = tap(3, -0.8) + above_tap * 1e-3
        print(f"code {sign}/{magnitude} cal {calibrating}: {row[3]:.9f} V, expected {expected:.9f} V")
        assert row[3] == pytest.approx(expected, abs=1e-9)
        assert row[4] == pytest.approx(above_tap, abs=1e-5)


def test_decision_at_the_threshold(tmp_path):
    """VIN 0.5 mV either side of the threshold in conversion; the tap alone in calibration."""
    params = parameters(tmp_path, SLICE3)
    steps = []
    for sign, magnitude in [(0, 3), (1, 3), (1, 14), (0, 14)]:
        steps.append(f"""
    @(negedge clk);
    trim_s[2] = {sign}; trim_m[8 +: 4] = {magnitude}; cal_en = 0;
    vin = m.threshold_v(3) + 0.0005;
    @(negedge clk); 
    $display("decision {sign} {magnitude} 1 %0d", out[2]);
    @(negedge clk);
    vin = m.threshold_v(3) - 0.0005;
    @(negedge clk); 
    $display("decision {sign} {magnitude} 0 %0d", out[2]);""")
    # In calibration VIN sits far from the tap, so only the tap can decide
    for sign, magnitude in [(0, 0), (1, 2), (0, 4), (0, 2)]:
        above_tap = 1.5 + shift_mv(sign, magnitude, UP, DOWN, 1.1, True) + 0.6
        steps.append(f"""
    @(negedge clk);
    trim_s[2] = {sign}; trim_m[8 +: 4] = {magnitude}; cal_en = 1;
    vin = {0.5 if above_tap < 0 else 1.3};
    @(negedge clk); 
    $display("calibration {sign} {magnitude} %0d", out[2]);""")
    code, log = simulate(tmp_path, "\n".join(steps), params)
    assert code == 0
    decisions = figures(log, "decision")
    assert len(decisions) == 8
    for sign, magnitude, expected, got in decisions:
        assert got == expected, f"code {sign}/{magnitude}"
    calibration = figures(log, "calibration")
    assert len(calibration) == 4
    for sign, magnitude, got in calibration:
        above_tap = 1.5 + shift_mv(int(sign), int(magnitude), UP, DOWN, 1.1, True) + 0.6
        print(f"calibration code {sign}/{magnitude}: threshold {above_tap:+.2f} mV from the tap, out {got}")
        assert got == int(above_tap < 0)


# Comparator 2 with unequal rising and falling laws, so a swapped edge shows
RISE = (0.6, 0.10, 250.0)
FALL = (0.9, 0.20, 120.0)
TIMING = {("rise_a_ns", 2): RISE[0], ("rise_b_ns", 2): RISE[1], ("rise_c_mv", 2): RISE[2],
          ("fall_a_ns", 2): FALL[0], ("fall_b_ns", 2): FALL[1], ("fall_c_mv", 2): FALL[2]}
STEPS = [(-5.0, None), (5.0, "rise"), (-50.0, "fall"), (50.0, "rise"), (-5.0, "fall")]


def test_clock_to_output(tmp_path):
    params = parameters(tmp_path, TIMING)
    steps = []
    for overdrive, _ in STEPS:
        steps.append(f"""
    @(negedge clk);
    vin = m.threshold_v(2) + {overdrive * 1e-3};
    @(posedge clk);
    edge_time = $realtime;
    @(out[1] or negedge clk);
    $display("edge {overdrive} %0d %0.4f %0.6f", out[1], $realtime - edge_time, m.last_tcq_ns[2]);""")
    body = "    begin\n    real edge_time;\n" + "\n".join(steps) + "\n    end"
    code, log = simulate(tmp_path, body, params)
    assert code == 0
    rows = figures(log, "edge")
    assert len(rows) == len(STEPS)
    for (overdrive, direction), (_, level, delay, last) in zip(STEPS[1:], rows[1:]):
        law = RISE if direction == "rise" else FALL
        expected = clock_to_output(*law, abs(overdrive))
        print(f"{direction} at {abs(overdrive)} mV: {delay:.4f} ns, expected {expected:.4f} ns")
        assert level == (1 if direction == "rise" else 0)
        assert delay == pytest.approx(expected, abs=0.002)
        assert last == pytest.approx(expected, abs=1e-6)


def test_unresolved_decision_holds_output(tmp_path):
    """The overdrive floor of 1e-6 mV needs 3.04 ns on the nominal set, longer than a 2.5 ns
    high phase and the 0.5 ns that the latch still accepts after it."""
    assert clock_to_output(0.7, 0.12, 300.0, 1e-6) > 3.0
    body = """
    @(negedge clk); vin = m.threshold_v(1) - 0.001;
    repeat (2) @(negedge clk);
    $display("level low %0d %0d", out[0], m.unresolved[1]);
    vin = m.threshold_v(1) + 1.0e-12;
    repeat (3) @(negedge clk); #0.6;
    $display("level tiny %0d %0d", out[0], m.unresolved[1]);
    half_period = 5.0;
    repeat (2) @(negedge clk); 
    $display("level slow %0d %0d %0.4f", out[0], m.unresolved[1], m.last_tcq_ns[1]);
    vin = m.threshold_v(1) - 1.0e-12;
    half_period = 2.5;
    repeat (3) @(negedge clk); #0.6;
    $display("level tiny_below %0d %0d", out[0], m.unresolved[1]);"""
    code, log = simulate(tmp_path, body, NOMINAL)
    assert code == 0
    rows = {line.split()[1]: [float(x) for x in line.split()[2:]]
            for line in log.splitlines() if line.startswith("level ")}
    assert rows["low"] == [0, 0]
    # Three edges go unresolved and the output stays low
    assert rows["tiny"] == [0, 3]
    # A 5 ns high phase resolves the same overdrive
    assert rows["slow"][:2] == [1, 3]
    assert rows["slow"][2] == pytest.approx(clock_to_output(0.7, 0.12, 300.0, 1e-6), abs=1e-3)
    assert rows["tiny_below"] == [1, 6]


def test_unknown_code_gives_unknown_output(tmp_path):
    body = """
    @(negedge clk); vin = 1.3;
    repeat (2) @(negedge clk);
    $display("known %b", out[3]);
    trim_m[12] = 1'bx;
    repeat (2) @(negedge clk);
    $display("unknown %b", out[3]);"""
    code, log = simulate(tmp_path, body, NOMINAL)
    assert code == 0
    assert "known 1" in log.splitlines()
    assert "unknown x" in log.splitlines()


def test_supply_power(tmp_path):
    """100 edges of 7 x 450 fC + 300 fC at 1.8 V over 500 ns, plus 0.8 V across 8 kohm."""
    body = """
    begin
      real charge;
      real start;
      @(negedge clk);
      charge = m.supply_charge_fc;
      start = $realtime;
      repeat (100) @(negedge clk);
      $display("power %0.3f %0.3f %0.6f", m.supply_charge_fc - charge, $realtime - start,
               m.average_power_mw(m.supply_charge_fc - charge, $realtime - start));
    end"""
    code, log = simulate(tmp_path, body, NOMINAL)
    assert code == 0
    (charge, window, power), = figures(log, "power")
    assert charge == pytest.approx(100 * (7 * 450 + 300))
    assert window == pytest.approx(500.0)
    assert power == pytest.approx(1.8 * 3450 / 5 * 1e-3 + 0.8 ** 2 / 8000 * 1e3, abs=1e-6)
    assert power == pytest.approx(1.322, abs=1e-6)


@pytest.mark.parametrize("vdd, warnings", [(1.8, 0), (1.5, 1), (2.1, 1)])
def test_supply_outside_range_warns_once(tmp_path, vdd, warnings):
    code, log = simulate(tmp_path, "    repeat (10) @(posedge clk);", NOMINAL, vdd=vdd)
    assert code == 0
    assert log.count("warning: supply") == warnings


def test_verbose_table(tmp_path):
    _, quiet = simulate(tmp_path, "    #1;", NOMINAL)
    code, verbose = simulate(tmp_path, "    #1;", NOMINAL, plusargs=["+wf_model_verbose"])
    assert code == 0
    rows = [line for line in verbose.splitlines() if re.match(r"\s+[1-7]\s", line)]
    assert len(rows) == 7
    assert "19.200" in rows[6] and "450.0" in rows[6]
    assert not [line for line in quiet.splitlines() if re.match(r"\s+[1-7]\s", line)]


BAD_FILES = {
    "missing_key": ({"drop": [("charge_fc", 4)]}, "no charge_fc for comparator 4"),
    "missing_global": ({"drop": ["ladder_ohm"]}, "has no ladder_ohm"),
    "garbled_value": ({"drop": [("offset_mv", 3)], "extra": ["offset_mv 3 1.0x"]}, "is not a number"),
    "garbled_index": ({"drop": [("offset_mv", 3)], "extra": ["offset_mv three 0"]}, "does not parse"),
    "extra_field": ({"drop": [("half_mv", 2)], "extra": ["half_mv 2 1.2 mV"]}, "does not parse"),
    "unknown_key": ({"extra": ["offset_uv 2 0"]}, "unknown key offset_uv"),
    "index_high": ({"extra": ["half_mv 8 1.2"]}, "index 8 out of range"),
    "index_on_global": ({"drop": ["ladder_ohm"], "extra": ["ladder_ohm 1 8000"]}, "index 1 out of range"),
    "repeated_key": ({"extra": ["rise_a_ns 5 0.7"]}, "repeats rise_a_ns 5"),
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_parameter_file_fails(tmp_path, name):
    edits, message = BAD_FILES[name]
    params = parameters(tmp_path, drop=edits.get("drop", ()), extra=edits.get("extra", ()))
    code, log = simulate(tmp_path, "    repeat (4) @(posedge clk);", params)
    assert code != 0
    assert message in log
    assert "bench done" not in log


def test_missing_plusarg_fails(tmp_path):
    code, log = simulate(tmp_path, "    #1;", None)
    assert code != 0
    assert "no +wf_model_params" in log


def test_missing_file_fails(tmp_path):
    code, log = simulate(tmp_path, "    #1;", tmp_path / "nothing.txt")
    assert code != 0
    assert "cannot open" in log


TOP_BENCH = """
`timescale 1ns / 1ps
module model_tb;
  real vdd = 1.8;
  real vss = 0.0;
  real vin = 0.9;
  real vrefp = 1.3;
  real vrefn = 0.5;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [6:0] therm;
  logic done;
  int cycles = 0;
  real levels [5] = '{0.55, 0.73, 0.98, 1.07, 1.25};
  wispflash_model macro (.VDD(vdd), .VSS(vss), .VIN(vin), .VREFP(vrefp), .VREFN(vrefn), .CLK(clk),
                         .RST_N(rst_n), .THERM(therm), .CAL_DONE(done));
  always #2.5 clk = ~clk;
  initial begin
    macro.analog.extra_offset_mv[1] = 7.9;
    macro.analog.extra_offset_mv[4] = -20.5;
    macro.analog.extra_offset_mv[7] = 33.0;
    #11.3 rst_n = 1'b1;
    while (done !== 1'b1 && cycles < 100) begin @(posedge clk); cycles++; end
    $display("done %0d", cycles);
    for (int k = 1; k <= 7; k++) $display("residual %0d %0.4f", k, macro.analog.threshold_mv[k]);
    foreach (levels[i]) begin
      @(negedge clk) vin = levels[i];
      repeat (2) @(posedge clk);
      #0.1 $display("therm %0.3f %b", vin, therm);
    end
    $display("bench done");
    $finish;
  end
endmodule
"""


def test_macro_calibrates_and_converts(tmp_path):
    top = tmp_path / "top_tb.sv"
    top.write_text(TOP_BENCH)
    code, log = simulate(tmp_path, "", NOMINAL, top=top)
    assert code == 0
    (cycles,), = figures(log, "done")
    assert cycles <= 64
    residuals = figures(log, "residual")
    assert len(residuals) == 7
    assert all(abs(r) <= 1.2 + 1e-9 for _, r in residuals)
    codes = dict(line.split()[1:] for line in log.splitlines() if line.startswith("therm "))
    assert codes == {"0.550": "0000000", "0.730": "0000011", "0.980": "0001111",
                     "1.070": "0011111", "1.250": "1111111"}


def test_lint():
    command = ["verilator", "--lint-only", "--timing", "-DFUNCTIONAL", "+define+UNIT_DELAY=",
               "--top-module", "wispflash_model", str(MODEL), str(CTRL),
               str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stderr[-2000:])
    assert result.returncode == 0
    assert "%Warning" not in result.stderr
