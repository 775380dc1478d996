// Calibration controller testbench

`timescale 1ns / 1ps

module wf_ctrl_tb;

  localparam real Period = 5.0;
  localparam real ClockToOutput = 0.3;
  localparam int Slices = 7;
  localparam int CycleLimit = 64;
  localparam int Cases = 6;
  localparam int SettleCycles = 4;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [6:0]  cmp = '0;
  logic [6:0]  therm;
  logic        cal_en;
  logic [6:0]  trim_s;
  logic [27:0] trim_m;
  logic        done;

  // Comparator state, in trim steps
  real    offset [Slices];
  real    level [Slices];
  bit     upset [Slices];
  integer decisions [Slices];
  logic [6:0] expected_therm;

  integer failures = 0;
  integer checks = 0;
  realtime last_fall = 0.0;
  realtime cal_en_rise = 0.0;
  bit     watch_edges = 1'b0;
  bit     frozen = 1'b0;
  logic [38:0] frozen_state;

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

  always @(posedge cal_en) cal_en_rise = $realtime;

  // Model the slices
  // A slice decides at the rising edge with the code and CAL_EN it sees
  // then, and holds the decision for the whole cycle. Its decision is
  // unknown until the tap has settled for four cycles after CAL_EN rises,
  // so a vote taken too early turns the codes unknown. An upset slice
  // inverts four decisions in every nine, which a majority of 9 must
  // outvote.
  always @(posedge clk) begin
    logic [6:0] next;
    for (int k = 0; k < Slices; k++) begin
      real threshold;
      real input_level;
      threshold = offset[k] + shift(k);
      input_level = cal_en ? 0.0 : level[k];
      next[k] = input_level > threshold;
      if (cal_en && $realtime - cal_en_rise < SettleCycles * Period)
        next[k] = 1'bx;
      if (upset[k] && decisions[k] % 9 < 8 && decisions[k] % 9 % 2 == 0)
        next[k] = ~next[k];
      decisions[k] = decisions[k] + 1;
    end
    cmp <= #(ClockToOutput) next;
  end

  function automatic real shift(input int k);
    real magnitude;
    magnitude = trim_m[4 * k +: 4];
    if (!cal_en)
      magnitude = magnitude + 0.5;
    return trim_s[k] ? magnitude : -magnitude;
  endfunction

  // Reference search result
  function automatic int expected_sign(input real value);
    return value < 0.0;
  endfunction

  function automatic int expected_magnitude(input real value);
    int m;
    if (value >= 0.0) begin
      m = $floor(value);
    end else begin
      m = $ceil(-value) - 1;
    end
    if (m > 15) m = 15;
    return m;
  endfunction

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
      offset[k] = values[k];
      upset[k] = upsets[k];
      decisions[k] = k;
      level[k] = (k % 2 == 0) ? 5.0 : -5.0;
    end
  endtask

  // Run one calibration from reset
  task automatic run_case(input int index);
    int cycles;
    int code_s, code_m;
    real residual;

    load_case(index);
    $display("case %0d: offsets %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f %0.2f steps", index,
             offset[0], offset[1], offset[2], offset[3], offset[4], offset[5], offset[6]);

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

    // Count cycles to done
    cycles = 0;
    while (cycles < CycleLimit + 8) begin
      @(posedge clk);
      cycles = cycles + 1;
      if (done === 1'b1) break;
    end
    $display("case %0d: done after %0d cycles", index, cycles);
    check(done === 1'b1 && cycles <= CycleLimit,
          $sformatf("done after %0d cycles, limit %0d", cycles, CycleLimit));
    check(cal_en === 1'b0, "cal_en still high at done");

    // Compare codes with the reference
    for (int k = 0; k < Slices; k++) begin
      code_s = trim_s[k];
      code_m = trim_m[4 * k +: 4];
      residual = offset[k] + (code_s ? code_m + 0.5 : -(code_m + 0.5));
      $display("case %0d slice %0d: offset %0.3f sign %0d magnitude %0d residual %0.3f", index,
               k + 1, offset[k], code_s, code_m, residual);
      check(code_s == expected_sign(offset[k]) && code_m == expected_magnitude(offset[k]),
            $sformatf("slice %0d code %0d/%0d, expected %0d/%0d", k + 1, code_s, code_m,
                      expected_sign(offset[k]), expected_magnitude(offset[k])));
      if (offset[k] <= 15.5 && offset[k] >= -15.5)
        check(residual <= 0.5 && residual >= -0.5,
              $sformatf("slice %0d residual %0.3f beyond half a step", k + 1, residual));
    end

    // Convert after done and hold the calibration
    frozen_state = calibration_state();
    frozen = 1'b1;
    for (int n = 0; n < 40; n++) begin
      @(negedge clk);
      for (int k = 0; k < Slices; k++) begin
        upset[k] = 1'b0;
        level[k] = ((n + k) % 3 == 0) ? 1.0 : -1.0;
        expected_therm[k] = level[k] > 0.0;
      end
      repeat (2) @(posedge clk);
      #0.1;
      check(therm === expected_therm,
            $sformatf("therm %b after done, expected %b", therm, expected_therm));
    end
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
      offset[k] = 0.0;
      level[k] = 0.0;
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
