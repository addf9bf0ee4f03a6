// Starve skew between the ring stages
`timescale 1ps / 1fs

module skew (
  input  real vq,
  input  real vq_area_vs,         // time integral of vq from the pump
  output real spacing_s,          // change of the I-to-Q rising-edge spacing at the ring nodes
  output real duty_i,             // change of each node's duty, fraction of the period
  output real duty_q,
  output real duty_ib,
  output real duty_qb,
  output real frequency_factor
);

  `include "model_params.svh"

  real offset_v, end_v;
  real offsets [0:SKEW_POINTS - 1];
  real spacings [0:SKEW_POINTS - 1];
  real duties [0:4 * SKEW_POINTS - 1];
  integer n;
  logic loaded;

  // Copy the measured table once: the pump's ends, a small step either side and mid-rail
  initial begin
    for (n = 0; n < SKEW_POINTS; n++) begin
      offsets[n] = skew_offset_v(n);
      spacings[n] = skew_spacing_s(n);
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
    spacing_s = spacings[at] + (spacings[at + 1] - spacings[at]) * part;
    duty_i = duty_at(0, at, part);
    duty_q = duty_at(1, at, part);
    duty_ib = duty_at(2, at, part);
    duty_qb = duty_at(3, at, part);

    // Residual frequency change, square in the skew, as measured at either end
    end_v = offset_v / SKEW_SPAN_V;
    frequency_factor = 1.0 + (offset_v > 0.0 ? SKEW_FREQUENCY_SHIFT_UP : SKEW_FREQUENCY_SHIFT_DOWN) * end_v * end_v;
  end

endmodule
