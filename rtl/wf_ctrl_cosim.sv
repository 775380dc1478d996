// Calibration controller for d_cosim

module wf_ctrl_cosim (
  input  logic [8:0]  digital_in,
  output logic [15:0] status,
  output logic [27:0] magnitude
);

  // Keep every port under 32 bits
  // The ngspice shim tests each bit with a 32-bit integer, so a wider
  // port reads back garbled.
  wf_ctrl core (
    .clk    (digital_in[8]),
    .rst_n  (digital_in[7]),
    .cmp    (digital_in[6:0]),
    .therm  (status[13:7]),
    .cal_en (status[14]),
    .trim_s (status[6:0]),
    .trim_m (magnitude),
    .done   (status[15])
  );

endmodule
