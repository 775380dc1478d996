// d_cosim port loopback

module wf_ctrl_loopback (
  input  logic [8:0]  digital_in,
  output logic [15:0] status,
  output logic [27:0] magnitude
);

  logic [43:0] outputs;

  // Echo a lone input bit, or set the output bit that the low six bits name
  // An input with 110 in its top bits selects; any other pattern with more
  // than one bit set reads all zero.
  always_comb begin
    outputs = '0;
    if (digital_in[8:6] == 3'b110) begin
      if (digital_in[5:0] < 6'd44) outputs[digital_in[5:0]] = 1'b1;
    end else if ($onehot0(digital_in)) begin
      outputs[28 +: 9] = digital_in;
    end
  end

  assign {status, magnitude} = outputs;

endmodule
