// Duty average, two RC sections
`timescale 1ps / 1fs

module duty_average (
  input  logic in,
  output real  avg
);

  `include "model_params.svh"
  import rc_sections::*;

  real middle, level, last_s, now_s;

  initial begin
    middle = 0.0;
    avg = 0.0;
    level = 0.0;
    last_s = 0.0;
  end

  always @(in) begin
    now_s = $realtime * 1.0e-12;
    advance(middle, avg, level, 1.0 / DUTY_R1C1_S, 1.0 / DUTY_R2C1_S, 1.0 / DUTY_R2C2_S, now_s - last_s);
    last_s = now_s;
    level = in ? VDD : 0.0;
  end

endmodule
