// Controller reset test

`timescale 1ns / 1ps

module wf_ctrl_reset_tb;

  localparam real Period = 5.0;
  localparam int OutputBits = 44;
  localparam int ResetCycles = 4;
  localparam int RunCycles = 80;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [6:0]  cmp = 7'b1010011;
  logic [6:0]  therm;
  logic        cal_en;
  logic [6:0]  trim_s;
  logic [27:0] trim_m;
  logic        done;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] seen_unknown = '0;
  integer checks = 0;
  integer done_cycle = -1;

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

  assign outputs = {done, cal_en, therm, trim_s, trim_m};

  always #(Period / 2) clk = ~clk;

  // Check every output bit at both clock edges
  task automatic check_outputs;
    for (int bit_index = 0; bit_index < OutputBits; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        seen_unknown[bit_index] = 1'b1;
    checks++;
  endtask

  initial begin
    // Start with reset unknown, as at power-up, then assert it
    rst_n = 1'bx;
    #0.2 rst_n = 1'b0;
    #1.0 check_outputs();
    $display("reset asserted at 0.2 ns, outputs checked from 1.2 ns");

    // Hold reset, then release it between clock edges
    repeat (ResetCycles) begin
      @(posedge clk) #0.5 check_outputs();
      @(negedge clk) #0.5 check_outputs();
    end
    #1.0 rst_n = 1'b1;
    $display("reset released at %0.1f ns", $realtime);

    // Run through calibration and past done, with the comparators toggling
    for (int cycle = 1; cycle <= RunCycles; cycle++) begin
      @(posedge clk) #0.5 check_outputs();
      if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;
      @(negedge clk) #0.5 check_outputs();
      cmp = {cmp[5:0], cmp[6] ^ cmp[2]};
    end

    $display("done seen at cycle %0d after release", done_cycle);
    $display("checks = %0d", checks);
    for (int bit_index = 0; bit_index < OutputBits; bit_index++)
      if (seen_unknown[bit_index]) $display("output bit %0d was unknown", bit_index);
    if (done_cycle < 0) $display("FAIL: done never rose");
    else $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
