// StrongARM comparator
`timescale 1ps / 1fs

module comparator (
  input  real  inp,
  input  real  inn,
  input  logic clk,
  input  real  extra_offset_v,
  output logic decision
);

  `include "model_params.svh"

  initial decision = 1'b0;

  // Decide on the clock's rising edge and hold until the next one
  always @(posedge clk)
    decision <= inp - inn > COMPARATOR_OFFSET_V + extra_offset_v;

endmodule
