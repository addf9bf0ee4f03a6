// Monitor reference DAC
`timescale 1ps / 1fs

module reference_dac (
  input  logic [7:0] code,
  output real        out
);

  `include "model_params.svh"

  always @(code)
    out = RDAC_MID_V + (real'(code) - 128.0) * RDAC_STEP_V;

endmodule
