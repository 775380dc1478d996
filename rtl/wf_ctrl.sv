// Calibration controller

module wf_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  cmp,
  output logic [6:0]  therm,
  output logic        cal_en,
  output logic [6:0]  trim_s,
  output logic [27:0] trim_m,
  output logic        done
);

  localparam int Slices = 7;
  localparam int MagnitudeBits = 4;
  localparam logic [3:0] Votes = 4'd9;
  localparam logic [3:0] LastSettleSlot = 4'd3;
  localparam logic [2:0] LastBit = 3'd4;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Search,
    Release
  } state_t;

  logic       gated_clk;
  logic [1:0] reset_sync;
  logic       reset_n;
  state_t     state;
  logic [3:0] slot;
  logic [2:0] bit_index;
  logic [3:0] votes [Slices];

  // Gate calibration clock
  // The gate closes once done is set, so every register on gated_clk holds
  // its value from then on. Reset clears done asynchronously, which opens
  // the gate again before the synchroniser has to run.
  sky130_fd_sc_hd__dlclkp_4 clock_gate (
    .CLK  (clk),
    .GATE (~done),
    .GCLK (gated_clk)
  );

  // Synchronise reset release
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Capture decisions
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) therm <= '0;
    else          therm <= cmp;
  end

  // Sequence the search
  // These registers change on the falling edge, while the slices reset. A
  // vote at this edge is the decision that therm captured half a cycle
  // earlier.
  always_ff @(negedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      state     <= Idle;
      slot      <= '0;
      bit_index <= '0;
      cal_en    <= 1'b0;
      done      <= 1'b0;
      trim_s    <= '0;
      trim_m    <= '0;
      for (int k = 0; k < Slices; k++) votes[k] <= '0;
    end else begin
      case (state)
        Idle: begin
          cal_en <= 1'b1;
          slot   <= '0;
          state  <= Settle;
        end

        Settle: begin
          if (slot == LastSettleSlot) begin
            slot  <= '0;
            state <= Search;
          end else begin
            slot <= slot + 1'b1;
          end
        end

        Search: begin
          if (slot < Votes) begin
            // Leave out slot 0, whose decision was made before the code changed
            if (slot != 4'd0)
              for (int k = 0; k < Slices; k++) votes[k] <= votes[k] + therm[k];
            slot <= slot + 1'b1;
          end else begin
            for (int k = 0; k < Slices; k++) begin
              if (bit_index == 3'd0) begin
                trim_s[k] <= majority(votes[k], therm[k]);
                trim_m[MagnitudeBits * k + MagnitudeBits - 1] <= 1'b1;
              end else begin
                if (majority(votes[k], therm[k]) != trim_s[k])
                  trim_m[MagnitudeBits * k + MagnitudeBits - int'(bit_index)] <= 1'b0;
                if (bit_index < LastBit)
                  trim_m[MagnitudeBits * k + MagnitudeBits - 1 - int'(bit_index)] <= 1'b1;
              end
              votes[k] <= '0;
            end
            slot      <= '0;
            bit_index <= bit_index + 1'b1;
            if (bit_index == LastBit) begin
              cal_en <= 1'b0;
              state  <= Release;
            end
          end
        end

        Release: begin
          done <= 1'b1;
        end
      endcase
    end
  end

  function automatic logic majority(input logic [3:0] count, input logic last);
    return ({1'b0, count} + {4'd0, last}) > {1'b0, Votes >> 1};
  endfunction

endmodule
