// Calibration controller testbench

`timescale 1ns / 1ps

module wf_ctrl_tb;

  localparam real Period = 5.0;
  localparam real MaskDelay = 0.3;
  localparam int Slices = 7;
  localparam int CycleLimit = 64;
  localparam int Cases = 6;
  localparam int SettleCycles = 4;
  localparam real SupplyV = 1.8;
  localparam real ReferenceHighV = 1.3;
  localparam real ReferenceLowV = 0.5;
  localparam real SweepStepV = 0.0137;
  localparam real ThermMarginV = 0.010;
  localparam real Tolerance = 1.0e-9;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [6:0]  out;
  logic [6:0]  cmp;
  logic [6:0]  therm;
  logic        cal_en;
  logic [6:0]  trim_s;
  logic [27:0] trim_m;
  logic        done;

  real vdd = SupplyV;
  real vss = 0.0;
  real vin = 0.9;
  real vrefp = ReferenceHighV;
  real vrefn = ReferenceLowV;

  // Offsets in steps and in mV, upsets and the decision count
  real    offset_steps [Slices];
  real    offset_mv [Slices];
  bit     upset [Slices];
  integer decisions [Slices];
  logic [6:0] invert = '0;
  logic       settling = 1'b0;
  bit         sweep = 1'b1;
  real        sweep_direction = 1.0;
  real        vin_last_edge = 0.0;
  real        vin_previous_edge = 0.0;

  integer  failures = 0;
  integer  checks = 0;
  integer  cal_en_rises = 0;
  integer  levels = 0;
  realtime last_fall = 0.0;
  realtime cal_en_rise = 0.0;
  bit      watch_edges = 1'b0;
  bit      frozen = 1'b0;
  logic [38:0] frozen_state;

  wf_analog_model analog (
    .VDD    (vdd),
    .VSS    (vss),
    .VIN    (vin),
    .VREFP  (vrefp),
    .VREFN  (vrefn),
    .CLK    (clk),
    .CAL_EN (cal_en),
    .TRIM_S (trim_s),
    .TRIM_M (trim_m),
    .OUT    (out)
  );

  wf_ctrl dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .therm  (therm),
    .cal_en (cal_en),
    .trim_s (trim_s),
    .trim_m (trim_m),
    .done   (done)
  );

  always #(Period / 2) clk = ~clk;

  always @(negedge clk) last_fall = $realtime;

  always @(posedge cal_en) begin
    cal_en_rise = $realtime;
    cal_en_rises = cal_en_rises + 1;
  end

  // Pass decisions to the controller
  // The model's taps settle at once, so the decisions of the first four
  // edges after CAL_EN rises are made unknown here, and a vote taken that
  // early turns the codes unknown. An upset slice has four decisions in
  // every nine of calibration inverted, which a majority of 9 must outvote.
  // Both masks change before the model's earliest output and after the
  // controller's capture.
  always @(posedge clk) begin
    logic [6:0] next_invert;
    for (int k = 0; k < Slices; k++) begin
      next_invert[k] = upset[k] && cal_en === 1'b1 && decisions[k] % 9 < 8 && decisions[k] % 9 % 2 == 0;
      decisions[k] = decisions[k] + 1;
    end
    invert <= #(MaskDelay) next_invert;
    settling <= #(MaskDelay) cal_en === 1'b1 && $realtime - cal_en_rise < SettleCycles * Period;
  end

  assign cmp = settling ? 7'bx : out ^ invert;

  always @(posedge clk) begin
    vin_previous_edge = vin_last_edge;
    vin_last_edge = vin;
  end

  // Sweep VIN between the checks
  always @(negedge clk) begin
    if (sweep) begin
      if (vin > ReferenceHighV + 0.05) sweep_direction = -1.0;
      if (vin < ReferenceLowV - 0.05) sweep_direction = 1.0;
      vin = vin + sweep_direction * SweepStepV;
    end
  end

  // Trim levels from the model
  // A code's level is its threshold shift in calibration, without the half
  // unit. An offset of n + f steps lies the fraction f of the way from code
  // n to code n + 1 on the side that the search will take, and beyond code
  // 15 the last step is extended. The weights need not be binary.
  function automatic real code_level_mv(input int k, input logic sign, input int magnitude);
    real shift;
    shift = analog.trim_shift_mv(k + 1, sign, magnitude[3:0], 1'b1);
    return shift < 0.0 ? -shift : shift;
  endfunction

  function automatic real steps_to_mv(input int k, input real steps);
    logic sign;
    real  size;
    int   whole;
    sign = steps < 0.0;
    size = sign ? -steps : steps;
    whole = int'($floor(size));
    if (whole > 14) whole = 14;
    size = code_level_mv(k, sign, whole)
           + (size - whole) * (code_level_mv(k, sign, whole + 1) - code_level_mv(k, sign, whole));
    return sign ? -size : size;
  endfunction

  // Local step at a result
  // The step that a residual is held to is the gap between the code found
  // and the next code out, where the offset lies (codes 14 and 15 at the
  // end of the range).
  function automatic real local_step_mv(input int k, input logic sign, input int magnitude);
    int low;
    low = magnitude > 14 ? 14 : magnitude;
    return code_level_mv(k, sign, low + 1) - code_level_mv(k, sign, low);
  endfunction

  // Smallest overdrive the model resolves in a half period
  function automatic real resolvable_mv(input int k);
    real rise, fall;
    rise = analog.rise_c_mv[k + 1] / ($exp((Period / 2 - analog.rise_a_ns[k + 1]) / analog.rise_b_ns[k + 1]) - 1.0);
    fall = analog.fall_c_mv[k + 1] / ($exp((Period / 2 - analog.fall_a_ns[k + 1]) / analog.fall_b_ns[k + 1]) - 1.0);
    return rise > fall ? rise : fall;
  endfunction

  // Reference search
  // The same successive approximation on the model's calibration threshold,
  // written apart from the controller. A trial within twice the resolvable
  // overdrive may go either way, so such a result is marked as a tie.
  task automatic reference_code(input int k, input real offset, output logic sign,
                                output logic [3:0] magnitude, output bit tie);
    real level;
    real limit;
    logic [3:0] trial;
    limit = 2.0 * resolvable_mv(k);
    sign = offset < 0.0;
    tie = (offset < 0.0 ? -offset : offset) < limit;
    magnitude = '0;
    for (int b = 3; b >= 0; b--) begin
      trial = magnitude | (4'b1 << b);
      level = offset + analog.trim_shift_mv(k + 1, sign, trial, 1'b1);
      if ((level < 0.0) == sign) magnitude = trial;
      if ((level < 0.0 ? -level : level) < limit) tie = 1'b1;
    end
  endtask

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) fail(what);
  endtask

  // Check code changes against the falling edge
  always @(cal_en or trim_s or trim_m) begin
    if (watch_edges && rst_n) begin
      checks = checks + 1;
      if ($realtime != last_fall || clk !== 1'b0)
        fail($sformatf("cal_en or trim changed away from a falling edge (last fall %0.3f ns)", last_fall));
    end
  end

  // Check calibration registers after done
  function automatic logic [38:0] calibration_state;
    logic [27:0] votes;
    for (int k = 0; k < Slices; k++) votes[4 * k +: 4] = dut.votes[k];
    return {dut.state, dut.slot, dut.bit_index, dut.reset_sync, votes};
  endfunction

  always @(clk) begin
    if (frozen) begin
      #0.5;
      if (frozen) begin
        checks = checks + 1;
        if (calibration_state() !== frozen_state || cal_en !== 1'b0 || done !== 1'b1)
          fail("a calibration register changed after done");
      end
    end
  end

  always @(trim_s or trim_m)
    if (frozen) fail("a trim code changed after done");

  always @(dut.gated_clk)
    if (frozen && rst_n) fail("the gated clock toggled after done");

  // Check unknown outputs
  // therm carries the unsettled decisions during calibration, so it is
  // checked after done only.
  always @(clk) begin
    if ($realtime > 1.0) begin
      checks = checks + 1;
      if ((^{cal_en, trim_s, trim_m, done}) === 1'bx || (done && (^therm) === 1'bx))
        fail($sformatf("unknown output %b", {therm, cal_en, trim_s, trim_m, done}));
    end
  end

  // Set one calibration case
  // Offsets are the calibration threshold minus the tap, so the mismatch
  // set in the model makes up for its own offset and calibration shift.
  task automatic load_case(input int index);
    real values [Slices];
    bit  upsets [Slices];
    case (index)
      0: begin
        values = '{0.1, -0.1, 0.49, -0.49, 0.51, -0.51, 0.9};
        upsets = '{0, 0, 0, 0, 0, 0, 0};
      end
      1: begin
        values = '{-0.9, 0.0, 15.4, -15.4, 15.5, -15.5, 7.49};
        upsets = '{0, 0, 0, 0, 0, 0, 0};
      end
      2: begin
        values = '{3.1, -3.1, 5.49, -5.49, 10.51, -10.51, -2.967};
        upsets = '{1, 1, 1, 1, 1, 1, 1};
      end
      3: begin
        values = '{8.9, -8.9, 12.9, -12.9, 1.1, -1.1, -7.51};
        upsets = '{1, 0, 1, 0, 1, 0, 1};
      end
      4: begin
        values = '{14.49, -14.49, 14.51, -14.51, 15.9, -15.9, 0.0};
        upsets = '{0, 1, 0, 1, 0, 1, 1};
      end
      default: begin
        values = '{0.49, -0.51, 4.9, -4.1, 6.51, -6.49, 11.1};
        upsets = '{1, 1, 0, 0, 1, 1, 0};
      end
    endcase
    for (int k = 0; k < Slices; k++) begin
      offset_steps[k] = values[k];
      offset_mv[k] = steps_to_mv(k, values[k]);
      analog.extra_offset_mv[k + 1] = offset_mv[k] - analog.offset_mv[k + 1] - analog.cal_shift_mv[k + 1];
      upset[k] = upsets[k];
      decisions[k] = k;
    end
  endtask

  // Check the codes and residuals
  // The residual is the conversion threshold minus the tap, read from the
  // model, with the calibration shift added back, because the search sees
  // only the calibration threshold. It must lie within half the local step.
  task automatic check_codes(input int index);
    logic       sign;
    logic [3:0] magnitude;
    bit         tie;
    logic       code_s;
    logic [3:0] code_m;
    real        residual, step;
    string      note;

    for (int k = 0; k < Slices; k++) begin
      code_s = trim_s[k];
      code_m = trim_m[4 * k +: 4];
      reference_code(k, offset_mv[k], sign, magnitude, tie);
      residual = analog.threshold_mv[k + 1] + analog.cal_shift_mv[k + 1];
      step = local_step_mv(k, code_s, int'(code_m));
      note = tie ? ", either code" : "";
      $display("case %0d slice %0d: offset %0.3f steps %0.3f mV, code %0d/%0d, residual %0.3f mV, step %0.3f mV%s",
               index, k + 1, offset_steps[k], offset_mv[k], code_s, code_m, residual, step, note);
      if (!tie)
        check(code_s == sign && code_m == magnitude,
              $sformatf("slice %0d code %0d/%0d, expected %0d/%0d", k + 1, code_s, code_m, sign, magnitude));
      if (offset_steps[k] <= 15.5 && offset_steps[k] >= -15.5)
        check(residual <= step / 2 + Tolerance && residual >= -step / 2 - Tolerance,
              $sformatf("slice %0d residual %0.3f mV beyond half a step of %0.3f mV", k + 1, residual, step));
    end
  endtask

  // Find the code a level should give
  task automatic expected_code(input real level, output logic [6:0] expected, output real nearest);
    real distance;
    nearest = 1.0;
    for (int k = 0; k < Slices; k++) begin
      distance = level - analog.threshold_v(k + 1);
      expected[k] = distance > 0.0;
      if (distance < 0.0) distance = -distance;
      if (distance < nearest) nearest = distance;
    end
  endtask

  // Check the first code after done
  // The edge before done decides with CAL_EN low, so THERM is valid at the
  // first rising edge after done. A sweep level within the margin of a
  // threshold is left out and logged.
  task automatic check_first_code(input int index);
    logic [6:0] expected;
    real        nearest;
    expected_code(vin_previous_edge, expected, nearest);
    if (nearest < ThermMarginV - Tolerance) begin
      $display("case %0d: first code after done not checked, VIN %0.4f V is %0.2f mV from a threshold",
               index, vin_previous_edge, nearest * 1.0e3);
      return;
    end
    check(therm === expected,
          $sformatf("first therm after done %b at VIN %0.4f V, expected %b", therm, vin_previous_edge, expected));
  endtask

  // Check THERM against VIN
  // VIN is set at a falling edge, decided at the next rising edge and
  // registered one edge later.
  task automatic convert_level(input real level);
    logic [6:0] expected;
    real        nearest;
    expected_code(level, expected, nearest);
    if (nearest < ThermMarginV - Tolerance) return;
    levels = levels + 1;
    @(negedge clk);
    vin = level;
    repeat (2) @(posedge clk);
    #0.1;
    check(therm === expected,
          $sformatf("therm %b at VIN %0.4f V, expected %b", therm, level, expected));
  endtask

  task automatic convert_after_done(input int index);
    real threshold;
    int  first_level;
    first_level = levels;
    sweep = 1'b0;
    for (int k = 0; k < Slices; k++) begin
      threshold = analog.threshold_v(k + 1);
      convert_level(threshold + ThermMarginV);
      convert_level(threshold - ThermMarginV);
    end
    for (int k = Slices - 1; k >= 0; k--) begin
      threshold = analog.threshold_v(k + 1);
      convert_level(threshold - 3.0 * ThermMarginV);
      convert_level(threshold + 3.0 * ThermMarginV);
    end
    convert_level(ReferenceLowV);
    convert_level(ReferenceHighV);
    $display("case %0d: %0d THERM levels converted", index, levels - first_level);
    sweep = 1'b1;
  endtask

  // Run one calibration from reset
  // Every case after the first asserts reset during conversion, while VIN
  // moves and with new offsets.
  task automatic run_case(input int index);
    int  cycles;
    int  rises;
    real charge;
    real start;

    load_case(index);
    $display("case %0d: offsets %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f steps", index,
             offset_steps[0], offset_steps[1], offset_steps[2], offset_steps[3], offset_steps[4],
             offset_steps[5], offset_steps[6]);

    // Assert reset away from both edges
    @(posedge clk);
    #1.1;
    frozen = 1'b0;
    rst_n = 1'b0;
    #0.001;
    check(cal_en === 1'b0 && done === 1'b0 && trim_s === '0 && trim_m === '0,
          "reset did not clear the outputs at once");
    repeat (3) @(posedge clk);
    #1.3;
    rst_n = 1'b1;
    rises = cal_en_rises;

    // Count cycles to done
    cycles = 0;
    while (cycles < CycleLimit + 8) begin
      @(posedge clk);
      cycles = cycles + 1;
      if (done === 1'b1) break;
    end
    #0.1;
    $display("case %0d: done after %0d cycles", index, cycles);
    check(done === 1'b1 && cycles <= CycleLimit,
          $sformatf("done after %0d cycles, limit %0d", cycles, CycleLimit));
    check(cal_en === 1'b0, "cal_en still high at done");
    check(cal_en_rises == rises + 1,
          $sformatf("cal_en rose %0d times during calibration", cal_en_rises - rises));

    // Compare codes and residuals
    check_first_code(index);
    check_codes(index);

    // Convert after done and hold the calibration
    frozen_state = calibration_state();
    frozen = 1'b1;
    charge = analog.supply_charge_fc;
    start = $realtime;
    convert_after_done(index);
    if (index == 0)
      $display("case 0: model supply power %0.3f mW in conversion",
               analog.average_power_mw(analog.supply_charge_fc - charge, $realtime - start));
    repeat (5) @(posedge clk);
  endtask

  // Reset during calibration
  task automatic interrupt_case;
    load_case(0);
    $display("case reset: reset asserted during the search");
    @(posedge clk);
    #0.7;
    frozen = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2.0;
    rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #0.9;
    rst_n = 1'b0;
    #0.001;
    check(cal_en === 1'b0 && trim_m === '0 && trim_s === '0,
          "reset during the search did not clear the codes at once");
  endtask

  // Drive reset from unknown so that the asynchronous clear sees an edge
  initial begin
    #0.2 rst_n = 1'b0;
    for (int k = 0; k < Slices; k++) begin
      offset_steps[k] = 0.0;
      upset[k] = 1'b0;
      decisions[k] = 0;
    end
    watch_edges = 1'b1;

    for (int c = 0; c < Cases; c++) begin
      run_case(c);
      if (c == 2) interrupt_case();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
