// Converter real-number model

`timescale 1ns / 1ps

module wf_analog_model (
  input  real         VDD,
  input  real         VSS,
  input  real         VIN,
  input  real         VREFP,
  input  real         VREFN,
  input  logic        CLK,
  input  logic        CAL_EN,
  input  logic [6:0]  TRIM_S,
  input  logic [27:0] TRIM_M,
  output logic [6:0]  OUT
);

  localparam int Slices = 7;
  localparam int MagnitudeBits = 4;
  localparam int Keys = 23;
  localparam int GlobalKeys = 4;
  localparam real SupplyLow = 1.62;
  localparam real SupplyHigh = 1.98;
  localparam real OverdriveFloor = 1.0e-6;
  localparam real LateNs = 0.5;

  // Characterised parameters
  string corner;
  real   vdd_v;
  real   ladder_ohm;
  real   clock_charge_fc;
  real   tap_error_mv [1:Slices];
  real   offset_mv [1:Slices];
  real   half_mv [1:Slices];
  real   up_w_mv [1:Slices][0:MagnitudeBits-1];
  real   down_w_mv [1:Slices][0:MagnitudeBits-1];
  real   cal_shift_mv [1:Slices];
  real   rise_a_ns [1:Slices];
  real   rise_b_ns [1:Slices];
  real   rise_c_mv [1:Slices];
  real   fall_a_ns [1:Slices];
  real   fall_b_ns [1:Slices];
  real   fall_c_mv [1:Slices];
  real   charge_fc [1:Slices];

  // Mismatch, set by a testbench
  real extra_offset_mv [1:Slices];

  // State for testbenches
  real threshold_mv [1:Slices];
  real last_tcq_ns [1:Slices];
  int  unresolved [1:Slices];
  real supply_charge_fc;
  bit  loaded;
  bit  supply_warned;

  string key_names [Keys] = '{
    "corner", "vdd_v", "ladder_ohm", "clock_charge_fc",
    "tap_error_mv", "offset_mv", "half_mv",
    "up_w0_mv", "up_w1_mv", "up_w2_mv", "up_w3_mv",
    "down_w0_mv", "down_w1_mv", "down_w2_mv", "down_w3_mv",
    "cal_shift_mv", "rise_a_ns", "rise_b_ns", "rise_c_mv",
    "fall_a_ns", "fall_b_ns", "fall_c_mv", "charge_fc"
  };

  // Compute trim shift and threshold
  function automatic real trim_shift_mv(input int k, input logic sign, input logic [3:0] magnitude,
                                       input logic calibrating);
    real shift;
    shift = (calibrating === 1'b1) ? 0.0 : half_mv[k];
    for (int b = 0; b < MagnitudeBits; b++)
      if (magnitude[b] === 1'b1) shift += (sign === 1'b1) ? up_w_mv[k][b] : down_w_mv[k][b];
    return (sign === 1'b1) ? shift : -shift;
  endfunction

  function automatic real tap_v(input int k);
    return VREFN + k * (VREFP - VREFN) / 8.0 + tap_error_mv[k] * 1.0e-3;
  endfunction

  function automatic real threshold_above_tap_mv(input int k);
    real level;
    level = offset_mv[k] + extra_offset_mv[k]
            + trim_shift_mv(k, TRIM_S[k - 1], TRIM_M[MagnitudeBits * (k - 1) +: MagnitudeBits], CAL_EN);
    if (CAL_EN === 1'b1) level += cal_shift_mv[k];
    return level;
  endfunction

  function automatic real threshold_v(input int k);
    return tap_v(k) + threshold_above_tap_mv(k) * 1.0e-3;
  endfunction

  // Compute clock-to-output from overdrive
  function automatic real clock_to_output_ns(input int k, input logic rising, input real overdrive_mv);
    real od;
    od = (overdrive_mv < OverdriveFloor) ? OverdriveFloor : overdrive_mv;
    if (rising)
      return rise_a_ns[k] + rise_b_ns[k] * $ln(1.0 + rise_c_mv[k] / od);
    return fall_a_ns[k] + fall_b_ns[k] * $ln(1.0 + fall_c_mv[k] / od);
  endfunction

  // Average supply power over a window
  // The charge is counted from VDD, so fC per ns is uA. The ladder's power
  // comes from the reference pins and is added at their present levels.
  function automatic real average_power_mw(input real charge_fc_window, input real window_ns);
    if (window_ns <= 0.0)
      $fatal(1, "wf_analog_model: power window of %g ns", window_ns);
    return (VDD - VSS) * charge_fc_window / window_ns * 1.0e-3
           + (VREFP - VREFN) * (VREFP - VREFN) / ladder_ohm * 1.0e3;
  endfunction

  // Read the parameter file
  function automatic int key_id(input string key);
    for (int id = 0; id < Keys; id++)
      if (key == key_names[id]) return id;
    return -1;
  endfunction

  function automatic bit blank_or_comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1'b1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic store(input int id, input int k, input real value);
    case (id)
      1:  vdd_v = value;
      2:  ladder_ohm = value;
      3:  clock_charge_fc = value;
      4:  tap_error_mv[k] = value;
      5:  offset_mv[k] = value;
      6:  half_mv[k] = value;
      7, 8, 9, 10:   up_w_mv[k][id - 7] = value;
      11, 12, 13, 14: down_w_mv[k][id - 11] = value;
      15: cal_shift_mv[k] = value;
      16: rise_a_ns[k] = value;
      17: rise_b_ns[k] = value;
      18: rise_c_mv[k] = value;
      19: fall_a_ns[k] = value;
      20: fall_b_ns[k] = value;
      21: fall_c_mv[k] = value;
      22: charge_fc[k] = value;
      default: $fatal(1, "wf_analog_model: no store for key %0d", id);
    endcase
  endtask

  task automatic load_parameters;
    string path;
    string line;
    string key;
    string text;
    string rest;
    int    file;
    int    index;
    int    fields;
    int    id;
    int    number;
    real   value;
    bit    seen [Keys][Slices + 1];

    if (!$value$plusargs("wf_model_params=%s", path))
      $fatal(1, "wf_analog_model: no +wf_model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "wf_analog_model: cannot open parameter file %s", path);
    foreach (seen[i, j]) seen[i][j] = 1'b0;

    // Parse KEY INDEX VALUE lines
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if (blank_or_comment(line)) continue;
      fields = $sscanf(line, "%s %d %s %s", key, index, text, rest);
      if (fields != 3)
        $fatal(1, "wf_analog_model: %s line %0d does not parse: %s", path, number, line);
      id = key_id(key);
      if (id < 0)
        $fatal(1, "wf_analog_model: %s line %0d has unknown key %s", path, number, key);
      if ((id < GlobalKeys && index != 0) || (id >= GlobalKeys && (index < 1 || index > Slices)))
        $fatal(1, "wf_analog_model: %s line %0d: index %0d out of range for %s", path, number, index, key);
      if (seen[id][index])
        $fatal(1, "wf_analog_model: %s line %0d repeats %s %0d", path, number, key, index);
      seen[id][index] = 1'b1;
      if (id == 0) begin
        corner = text;
      end else begin
        // Reject trailing text and non-finite numbers
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value > 1.0e30 || value < -1.0e30)
          $fatal(1, "wf_analog_model: %s line %0d: %s is not a number", path, number, text);
        store(id, index, value);
      end
    end
    $fclose(file);

    // Require every key
    for (int i = 0; i < GlobalKeys; i++)
      if (!seen[i][0])
        $fatal(1, "wf_analog_model: %s has no %s", path, key_names[i]);
    for (int i = GlobalKeys; i < Keys; i++)
      for (int k = 1; k <= Slices; k++)
        if (!seen[i][k])
          $fatal(1, "wf_analog_model: %s has no %s for comparator %0d", path, key_names[i], k);

    // Reject values the equations cannot use
    if (ladder_ohm <= 0.0)
      $fatal(1, "wf_analog_model: ladder_ohm must be positive");
    for (int k = 1; k <= Slices; k++)
      if (rise_c_mv[k] <= 0.0 || fall_c_mv[k] <= 0.0)
        $fatal(1, "wf_analog_model: rise_c_mv and fall_c_mv of comparator %0d must be positive", k);

    $display("wf_analog_model: %s, corner %s, characterised at %0.3f V", path, corner, vdd_v);
  endtask

  task automatic print_parameters;
    $display("wf_analog_model: ladder %0.1f ohm, clock charge %0.1f fC", ladder_ohm, clock_charge_fc);
    $display("  k  tap_err offset  half   up_w0..3 (mV)              down_w0..3 (mV)            cal   rise a/b/c         fall a/b/c         charge");
    for (int k = 1; k <= Slices; k++)
      $display("  %0d %7.3f %7.3f %5.3f  %6.3f %6.3f %6.3f %6.3f  %6.3f %6.3f %6.3f %6.3f  %6.3f  %5.3f %5.3f %6.1f  %5.3f %5.3f %6.1f  %6.1f",
               k, tap_error_mv[k], offset_mv[k], half_mv[k],
               up_w_mv[k][0], up_w_mv[k][1], up_w_mv[k][2], up_w_mv[k][3],
               down_w_mv[k][0], down_w_mv[k][1], down_w_mv[k][2], down_w_mv[k][3],
               cal_shift_mv[k], rise_a_ns[k], rise_b_ns[k], rise_c_mv[k],
               fall_a_ns[k], fall_b_ns[k], fall_c_mv[k], charge_fc[k]);
  endtask

  initial begin
    load_parameters();
    if ($test$plusargs("wf_model_verbose")) print_parameters();
    loaded = 1'b1;
  end

  // Count supply charge
  always @(posedge CLK) begin
    if (loaded) begin
      supply_charge_fc += clock_charge_fc;
      for (int k = 1; k <= Slices; k++) supply_charge_fc += charge_fc[k];
      if (!supply_warned && (VDD - VSS < SupplyLow || VDD - VSS > SupplyHigh)) begin
        $display("wf_analog_model: warning: supply %0.3f V is outside %0.2f V to %0.2f V, where the model is not characterised",
                 VDD - VSS, SupplyLow, SupplyHigh);
        supply_warned = 1'b1;
      end
    end
  end

  // Decide and drive each output
  // A decision races the falling edge. One that has not reached the output
  // within LateNs after it is dropped, because the slice's set-reset latch
  // keeps its state once the comparator has reset. The schematic slices set
  // their output up to 0.3 ns after the clock pin falls (ff_cold, taps 2 to
  // 4, 2 mV), so LateNs is 0.5 ns. The output starts unknown, as the latch
  // does at power-up, and unknown codes or CAL_EN make it unknown.
  for (genvar k = 1; k <= Slices; k++) begin : comparator
    logic state;

    always @(posedge CLK) begin : decide
      real   input_v;
      real   threshold;
      real   delay;
      logic  decision;

      if (loaded) begin
        threshold = threshold_v(k);
        threshold_mv[k] = threshold_above_tap_mv(k);
        input_v = (CAL_EN === 1'b1) ? tap_v(k) : VIN;
        // Test with a reduction, because Icarus 13 gives $isunknown of a
        // concatenation as 1
        if ((^{CAL_EN, TRIM_S[k - 1], TRIM_M[MagnitudeBits * (k - 1) +: MagnitudeBits]}) === 1'bx) begin
          decision = 1'bx;
          delay = (rise_a_ns[k] < fall_a_ns[k]) ? rise_a_ns[k] : fall_a_ns[k];
        end else begin
          decision = input_v > threshold;
          delay = clock_to_output_ns(k, decision, (input_v > threshold ? input_v - threshold : threshold - input_v) * 1.0e3);
        end

        if (decision !== state) begin
          fork
            begin
              /* verilator lint_off ZERODLY */
              #(delay);
              /* verilator lint_on ZERODLY */
              state = decision;
              last_tcq_ns[k] = delay;
            end
            begin
              @(negedge CLK);
              #(LateNs);
              unresolved[k]++;
            end
          join_any
          disable fork;
        end
      end
    end

    assign OUT[k - 1] = state;
  end

endmodule


module wispflash_model (
  input  real        VDD,
  input  real        VSS,
  input  real        VIN,
  input  real        VREFP,
  input  real        VREFN,
  input  logic       CLK,
  input  logic       RST_N,
  output logic [6:0] THERM,
  output logic       CAL_DONE
);

  logic [6:0]  cmp;
  logic        cal_en;
  logic [6:0]  trim_s;
  logic [27:0] trim_m;

  wf_analog_model analog (
    .VDD    (VDD),
    .VSS    (VSS),
    .VIN    (VIN),
    .VREFP  (VREFP),
    .VREFN  (VREFN),
    .CLK    (CLK),
    .CAL_EN (cal_en),
    .TRIM_S (trim_s),
    .TRIM_M (trim_m),
    .OUT    (cmp)
  );

  wf_ctrl ctrl (
    .clk    (CLK),
    .rst_n  (RST_N),
    .cmp    (cmp),
    .therm  (THERM),
    .cal_en (cal_en),
    .trim_s (trim_s),
    .trim_m (trim_m),
    .done   (CAL_DONE)
  );

endmodule
