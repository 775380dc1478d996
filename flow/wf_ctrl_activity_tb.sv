// Controller activity after calibration

`timescale 1ns / 1ps

module wf_ctrl_activity_tb;

  localparam real Period = 5.0;
  localparam real DecisionDelay = 2.2;
  localparam int CalibrationLimit = 200;
  localparam int SettleCycles = 10;
  localparam int WindowCycles = 400;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [6:0]  cmp = '0;
  logic [6:0]  therm;
  logic        cal_en;
  logic [6:0]  trim_s;
  logic [27:0] trim_m;
  logic        done;

  int          cycle = 0;
  int          release_cycle = -1;
  int          errors = 0;
  int          gated_edges = 0;
  logic        window = 1'b0;
  logic [6:0]  expected;
  logic [35:0] held_trim;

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

  always @(posedge clk) cycle <= cycle + 1;

  // Count edges of the gated clock in the window
  always @(posedge dut.clock_gate.GCLK) if (window) gated_edges++;

  // Return a converter's code on a near-Nyquist full-scale tone
  // The envelope sets how far the code swings from mid-scale, and the sign
  // alternates, so the code changes on every cycle.
  function automatic logic [6:0] tone_code(input int sample);
    real envelope;
    int swing;
    int level;
    envelope = 3.999 * $cos(2.0 * 3.14159265 * 0.01 * sample);
    swing = $rtoi(envelope < 0.0 ? -envelope : envelope);
    level = sample % 2 == 0 ? 4 + swing : 3 - swing;
    return 7'((1 << level) - 1);
  endfunction

  // Drive decisions after each rising edge
  // During calibration cmp alternates between two fixed patterns.
  always @(posedge clk) begin
    #(DecisionDelay);
    if (window) cmp = tone_code(cycle);
    else cmp = cycle % 2 == 0 ? 7'b1010101 : 7'b0101010;
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset from an unknown state
    rst_n = 1'bx;
    #0.2 rst_n = 1'b0;
    #(4 * Period + 0.3) rst_n = 1'b1;
    release_cycle = cycle;
    $display("reset released at %0t", $realtime);

    // Wait for calibration to finish
    for (int k = 0; k < CalibrationLimit && done !== 1'b1; k++) @(negedge clk);
    if (done !== 1'b1) begin
      $display("error: done not raised within %0d cycles", CalibrationLimit);
      $fatal(1);
    end
    $display("done raised %0d cycles after reset release", cycle - release_cycle);
    repeat (SettleCycles) @(posedge clk);

    // Dump the conversion window only
    // Level 2 takes the ports of every cell, which OpenSTA reads as pin activity.
    held_trim = {cal_en, trim_s, trim_m};
    @(posedge clk);
    #0.5;
    window = 1'b1;
    $dumpfile("activity.vcd");
    $dumpvars(2, dut);
    $display("dumping %0d cycles from %0t", WindowCycles, $realtime);

    for (int k = 0; k < WindowCycles; k++) begin
      @(posedge clk);
      expected = cmp;
      #0.5;
      if (therm !== expected) errors++;
      if ({cal_en, trim_s, trim_m} !== held_trim || done !== 1'b1) errors++;
    end
    window = 1'b0;

    // Check the window
    $display("window ended at %0t with %0d errors and %0d gated clock edges", $realtime, errors,
             gated_edges);
    if (errors != 0 || gated_edges != 0) begin
      $display("error: the window did not hold the converter's behaviour");
      $fatal(1);
    end
    $display("activity window complete");
    $finish;
  end

endmodule
