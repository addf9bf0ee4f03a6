// Starve skew between the ring stages
`timescale 1ps / 1fs

module skew (
  input  real vq,
  input  real vq_area_vs,         // time integral of vq from the pump
  output real stage_detune,       // stage A's frequency above the ring's, stage B's below, a fraction
  output real duty_i,             // change of each node's duty, fraction of the period
  output real duty_q,
  output real duty_ib,
  output real duty_qb,
  output real frequency_factor
);

  `include "model_params.svh"

  localparam real TWO_PI = 6.283185307179586;
  localparam real PI = 3.141592653589793;

  real offset_v;
  real offsets [0:SKEW_POINTS - 1];
  real detunes [0:SKEW_POINTS - 1];
  real duties [0:4 * SKEW_POINTS - 1];
  integer n;
  logic loaded;

  // Residual frequency change, square in the skew, as measured at either end
  function automatic real factor_at(input real offset);
    real part;
    part = offset / SKEW_SPAN_V;
    return 1.0 + (offset > 0.0 ? SKEW_FREQUENCY_SHIFT_UP : SKEW_FREQUENCY_SHIFT_DOWN) * part * part;
  endfunction

  // Find the stage detune that holds the measured spacing in the ring's
  // coupled equations, at the state and clock of the skew's locked runs. The
  // pulse centres are what the stages hold, so the error is the rising-edge
  // spacing plus half of Q's node duty less I's, in cycles. Mid-rail keeps
  // its rising edges in quadrature, as the table is taken from there.
  function automatic real detune_for(input integer k);
    real half, period, error, factor, pulled, clock_side;
    half = lock_half_range(SKEW_RANGE, SKEW_BAND);
    period = 1.0 / (free_running_hz(SKEW_RANGE, SKEW_BAND) * (1.0 + injection_shift(SKEW_RANGE, SKEW_BAND)));
    error = skew_spacing_s(k) / period
            + (ring_duty(1) + skew_duty(1, k) - ring_duty(0) - skew_duty(0, k)) / 2.0;
    factor = factor_at(skew_offset_v(k));

    // The runs held the clock at twice the unskewed centre
    clock_side = (factor - 1.0) / (half * factor * $cos(TWO_PI * error));
    if (clock_side > 1.0) clock_side = 1.0;
    if (clock_side < -1.0) clock_side = -1.0;
    pulled = half * $sqrt(1.0 - clock_side * clock_side);
    return (pulled + 2.0 / PI) * $sin(TWO_PI * error);
  endfunction

  // Copy the measured table once: the pump's ends, a small step either side and mid-rail
  initial begin
    for (n = 0; n < SKEW_POINTS; n++) begin
      offsets[n] = skew_offset_v(n);
      detunes[n] = detune_for(n);
    end
    for (n = 0; n < 4 * SKEW_POINTS; n++) duties[n] = skew_duty(n / SKEW_POINTS, n % SKEW_POINTS);
    loaded = 1'b1;
  end

  // Interpolate the table, for the bench's preset
  function automatic integer segment(input real offset);
    integer k;
    segment = 0;
    for (k = 1; k < SKEW_POINTS - 1; k++)
      if (offset >= skew_offset_v(k)) segment = k;
  endfunction

  function automatic real fraction(input real offset, input integer k);
    return (offset - skew_offset_v(k)) / (skew_offset_v(k + 1) - skew_offset_v(k));
  endfunction

  function automatic real spacing_at(input real offset);
    integer k;
    k = segment(offset);
    return skew_spacing_s(k) + (skew_spacing_s(k + 1) - skew_spacing_s(k)) * fraction(offset, k);
  endfunction

  function automatic real duty_at(input integer phase, input integer k, input real part);
    return duties[phase * SKEW_POINTS + k]
           + (duties[phase * SKEW_POINTS + k + 1] - duties[phase * SKEW_POINTS + k]) * part;
  endfunction

  integer at;
  real part;

  // Follow vq through the skew's own response, fed with vq's mean since the
  // last pump event. The pump's triangle runs at the ring's second harmonic,
  // and a skew that took vq as it stands at each event would hand each stage
  // one corner of it.
  real seen_v, last_s, last_area, now_s, mean_v;

  initial begin
    seen_v = VDD / 2.0;
    last_s = 0.0;
    last_area = 0.0;
  end

  always @(vq or vq_area_vs or loaded) begin
    now_s = $realtime * 1.0e-12;
    mean_v = now_s > last_s && vq_area_vs != last_area ? (vq_area_vs - last_area) / (now_s - last_s) : vq;
    seen_v = mean_v + (seen_v - mean_v) * $exp(-(now_s - last_s) / SKEW_RESPONSE_S);
    last_s = now_s;
    last_area = vq_area_vs;

    // Hold vq within the pump's ends
    offset_v = seen_v - VDD / 2.0;
    if (offset_v > SKEW_SPAN_V) offset_v = SKEW_SPAN_V;
    if (offset_v < -SKEW_SPAN_V) offset_v = -SKEW_SPAN_V;

    at = 0;
    for (n = 1; n < SKEW_POINTS - 1; n++)
      if (offset_v >= offsets[n]) at = n;
    part = (offset_v - offsets[at]) / (offsets[at + 1] - offsets[at]);
    stage_detune = detunes[at] + (detunes[at + 1] - detunes[at]) * part;
    duty_i = duty_at(0, at, part);
    duty_q = duty_at(1, at, part);
    duty_ib = duty_at(2, at, part);
    duty_qb = duty_at(3, at, part);
    frequency_factor = factor_at(offset_v);
  end

endmodule
