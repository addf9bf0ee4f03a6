// Output buffer with rise and fall trims
`timescale 1ps / 1fs

module output_buffer #(
  parameter integer PHASE = 0    // I, Q, Ib, Qb = 0 to 3
) (
  input  logic       in,
  input  logic [4:0] trim_rise,
  input  logic [4:0] trim_fall,
  output logic       out
);

  `include "model_params.svh"

  localparam integer BASE = 16;

  real rise_s, fall_s;

  initial out = 1'b0;

  // Delay each edge by its own trim, the falling one also by the base duty error
  always @(in) begin
    rise_s = BUFFER_DELAY_S + (real'(trim_rise) - BASE) * trim_rise_step_s(PHASE);
    fall_s = BUFFER_DELAY_S + fall_offset_s(PHASE) + (real'(trim_fall) - BASE) * trim_fall_step_s(PHASE);
    out <= #((in ? rise_s : fall_s) * 1.0e12) in;
  end

endmodule
