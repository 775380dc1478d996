// Model clock-to-output and tone bench

`timescale 1ns / 1ps

module wf_model_tb;

  localparam real Period = 5.0;
  localparam int Slices = 7;
  localparam real LeadMv = -200.0;
  localparam real InputDelay = 2.8;
  localparam int ToneLength = 64;
  localparam int ToneBin = 31;
  localparam real ToneMid = 0.9;
  localparam real ToneAmplitude = 0.4;
  localparam real TonePhase = 0.1;
  localparam real OffsetSigmaMv = 5.0;
  localparam int CalibrationLimit = 80;

  real vdd = 1.8;
  real vss = 0.0;
  real vrefp = 1.3;
  real vrefn = 0.5;
  real vin_delay = 0.0;
  real vin_tone = 0.9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic [6:0] trim_s = '1;
  logic [27:0] trim_m = '0;
  logic [6:0] out;
  logic [6:0] therm;
  logic       cal_done;

  real overdrives [$];
  string params_path;
  string checks_path;
  string codes_path;

  // Clock, first rising edge at 5 ns
  always #(Period / 2) clk = ~clk;

  // Comparators alone at a fixed code
  wf_analog_model analog (
    .VDD    (vdd),
    .VSS    (vss),
    .VIN    (vin_delay),
    .VREFP  (vrefp),
    .VREFN  (vrefn),
    .CLK    (clk),
    .CAL_EN (cal_en),
    .TRIM_S (trim_s),
    .TRIM_M (trim_m),
    .OUT    (out)
  );

  // Macro with its controller
  wispflash_model macro (
    .VDD      (vdd),
    .VSS      (vss),
    .VIN      (vin_tone),
    .VREFP    (vrefp),
    .VREFN    (vrefn),
    .CLK      (clk),
    .RST_N    (rst_n),
    .THERM    (therm),
    .CAL_DONE (cal_done)
  );

  // Read the check overdrives
  task automatic read_checks;
    integer handle, count;
    real value;
    handle = $fopen(checks_path, "r");
    if (handle == 0) $fatal(1, "FAIL no check file %s", checks_path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%f", value);
      if (count == 1) overdrives.push_back(value);
    end
    $fclose(handle);
    if (overdrives.size() == 0) $fatal(1, "FAIL no overdrive in %s", checks_path);
  endtask

  // Apply a level after the next falling edge, as the transistor bench does
  task automatic next_level(input real level);
    @(negedge clk);
    #(InputDelay - Period / 2);
    vin_delay = level;
  endtask

  // Time one decision of one comparator
  task automatic time_edge(input int k, input real overdrive, input bit rising);
    real start_time;
    logic expected;
    bit seen;
    real value;
    expected = rising;
    @(posedge clk);
    start_time = $realtime;
    seen = 1'b0;
    fork
      begin
        wait (out[k - 1] === expected);
        seen = 1'b1;
      end
      #(Period - 0.05);
    join_any
    disable fork;
    value = seen ? ($realtime - start_time) : 1.0e3;
    $display("tcq %0d %0g %s %0.5f", k, overdrive, rising ? "rise" : "fall", value);
  endtask

  // Measure clock-to-output about each comparator's own threshold
  task automatic measure_delays;
    real threshold;
    cal_en = 1'b0;
    trim_s = '1;
    trim_m = '0;
    for (int k = 1; k <= Slices; k++) begin
      threshold = analog.threshold_v(k);
      next_level(threshold + LeadMv * 1e-3);
      @(posedge clk);
      #(Period / 2 - 0.1);
      if (out[k - 1] !== 1'b0) $fatal(1, "FAIL comparator %0d did not read the lead-in low", k);
      foreach (overdrives[i]) begin
        vin_delay = threshold + overdrives[i] * 1e-3;
        #(InputDelay - Period / 2 + 0.1);
        time_edge(k, overdrives[i], 1'b1);
        next_level(threshold - overdrives[i] * 1e-3);
        time_edge(k, overdrives[i], 1'b0);
        @(negedge clk);
        #(InputDelay - Period / 2);
      end
    end
  endtask

  // Calibrate the macro with fixed-seed offsets, then convert the tone
  task automatic convert_tone;
    integer seed, handle, cycles, code;
    real offset;
    real levels [ToneLength];
    seed = 7;
    for (int k = 1; k <= Slices; k++) begin
      offset = $dist_normal(seed, 0, 1000) * 1e-3 * OffsetSigmaMv;
      macro.analog.extra_offset_mv[k] = offset;
      $display("offset %0d %0.3f mV", k, offset);
    end

    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < CalibrationLimit) begin
      @(posedge clk);
      cycles++;
    end
    if (cal_done !== 1'b1) $fatal(1, "FAIL calibration did not finish in %0d cycles", CalibrationLimit);
    $display("calibration done after %0d cycles", cycles);
    for (int k = 1; k <= Slices; k++)
      $display("residual %0d %0.4f mV", k, 1e3 * (macro.analog.threshold_v(k) - macro.analog.tap_v(k)));

    // Sample n is taken at a rising edge and is in THERM after the next one
    handle = $fopen(codes_path, "w");
    if (handle == 0) $fatal(1, "FAIL cannot write %s", codes_path);
    $fdisplay(handle, "# sample input_v code");
    for (int n = 0; n < ToneLength + 1; n++) begin
      @(negedge clk);
      if (n < ToneLength) begin
        levels[n] = ToneMid + ToneAmplitude * $sin(2.0 * 3.14159265358979 * ToneBin * n / ToneLength + TonePhase);
        vin_tone = levels[n];
      end
      @(posedge clk);
      #1.0;
      if (n > 0) begin
        code = 0;
        for (int k = 0; k < Slices; k++) code += therm[k];
        $fdisplay(handle, "%0d %0.6f %0d", n - 1, levels[n - 1], code);
      end
    end
    $fclose(handle);
  endtask

  initial begin
    if (!$value$plusargs("wf_model_checks=%s", checks_path)) $fatal(1, "FAIL no +wf_model_checks");
    if (!$value$plusargs("wf_model_codes=%s", codes_path)) $fatal(1, "FAIL no +wf_model_codes");
    read_checks();
    measure_delays();
    convert_tone();
    $display("model_bench_done");
    $finish;
  end

endmodule
