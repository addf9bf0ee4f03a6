// Starve skew between the ring stages
`timescale 1ps / 1fs

module skew (
  input  real vq,
  output real spacing_s,          // change of the I-to-Q rising-edge spacing at the ring nodes
  output real duty_i,             // change of each node's duty, fraction of the period
  output real duty_q,
  output real duty_ib,
  output real duty_qb,
  output real frequency_factor
);

  `include "model_params.svh"

  real offset_v, end_v;

  // Spacing through the measured points: the pump's ends, mid-rail and the small step
  function automatic real spacing_at(input real offset);
    if (offset >= 0.0 && offset <= SKEW_STEP_V) return SKEW_GAIN_S_PER_V * offset;
    if (offset < 0.0 && offset >= -SKEW_STEP_V) return SKEW_GAIN_S_PER_V * offset;
    if (offset > 0.0)
      return SKEW_GAIN_S_PER_V * SKEW_STEP_V
             + (SKEW_REACH_UP_S - SKEW_GAIN_S_PER_V * SKEW_STEP_V) * (offset - SKEW_STEP_V) / (SKEW_SPAN_V - SKEW_STEP_V);
    return -SKEW_GAIN_S_PER_V * SKEW_STEP_V
           + (SKEW_REACH_DOWN_S + SKEW_GAIN_S_PER_V * SKEW_STEP_V) * (offset + SKEW_STEP_V) / (SKEW_STEP_V - SKEW_SPAN_V);
  endfunction

  always @(vq) begin
    // Hold vq within the pump's ends
    offset_v = vq - VDD / 2.0;
    if (offset_v > SKEW_SPAN_V) offset_v = SKEW_SPAN_V;
    if (offset_v < -SKEW_SPAN_V) offset_v = -SKEW_SPAN_V;

    spacing_s = spacing_at(offset_v);
    duty_i = skew_duty_per_v(0) * offset_v;
    duty_q = skew_duty_per_v(1) * offset_v;
    duty_ib = skew_duty_per_v(2) * offset_v;
    duty_qb = skew_duty_per_v(3) * offset_v;

    // Residual frequency change, square in the skew, as measured at either end
    end_v = offset_v / SKEW_SPAN_V;
    frequency_factor = 1.0 + (offset_v > 0.0 ? SKEW_FREQUENCY_SHIFT_UP : SKEW_FREQUENCY_SHIFT_DOWN) * end_v * end_v;
  end

endmodule
