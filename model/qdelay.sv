// Quadrature delay cells after the ring stages
`timescale 1ps / 1fs

module qdelay (
  input  real  vq,
  input  real  vq_area_vs,    // time integral of vq from the pump
  input  logic a_p,
  input  logic a_n,
  input  logic b_p,
  input  logic b_n,
  output logic i_node,        // cell A's outputs, into the I and Ib buffers
  output logic ib_node,
  output logic q_node,        // cell B's outputs, into the Q and Qb buffers
  output logic qb_node
);

  `include "model_params.svh"

  localparam integer A = 0;
  localparam integer B = 1;

  // Interpolate the measured table in vq, holding its end values beyond it
  function automatic integer segment(input real level);
    integer k;
    segment = 0;
    for (k = 1; k < QDELAY_POINTS - 1; k++)
      if (level >= qdelay_level_v(k)) segment = k;
  endfunction

  function automatic real part(input real level, input integer k);
    real share;
    share = (level - qdelay_level_v(k)) / (qdelay_level_v(k + 1) - qdelay_level_v(k));
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return share;
  endfunction

  // Delay of one cell alone at vq, the buffers' own delay taken off the table's
  function automatic real cell_delay_s(input integer stage, input real level);
    integer k;
    real total;
    k = segment(level);
    total = qdelay_delay_s(stage, k) + (qdelay_delay_s(stage, k + 1) - qdelay_delay_s(stage, k)) * part(level, k);
    return total - BUFFER_DELAY_S;
  endfunction

  // Duty of one cell output at vq, as a fraction
  function automatic real duty_at(input integer phase, input real level);
    integer k;
    k = segment(level);
    return qdelay_duty(phase, k) + (qdelay_duty(phase, k + 1) - qdelay_duty(phase, k)) * part(level, k);
  endfunction

  // Rising-edge I-to-Q spacing that the cells add at vq, for the bench's preset
  function automatic real spacing_at(input real level, input real period_s);
    return cell_delay_s(B, level) - cell_delay_s(A, level)
           - (duty_at(1, level) - duty_at(0, level)) * period_s / 2.0;
  endfunction

  // Follow each stage's vq as its mean over the stage's last cycle. The pump's
  // triangle runs at twice the output frequency, so a whole cycle of pump events
  // holds two of its periods, and both cells see the same mean.
  real mark_s, mark_area, last_mark_s [0:1], last_mark_area [0:1], seen_v [0:1];
  real period_s, last_rise_s;

  initial begin
    mark_s = 0.0;
    mark_area = 0.0;
    last_mark_s[A] = 0.0;
    last_mark_s[B] = 0.0;
    last_mark_area[A] = 0.0;
    last_mark_area[B] = 0.0;
    seen_v[A] = VDD / 2.0;
    seen_v[B] = VDD / 2.0;
    period_s = 0.25e-9;
    last_rise_s = -1.0;
    i_node = 1'b0;
    ib_node = 1'b1;
    q_node = 1'b0;
    qb_node = 1'b1;
  end

  always @(vq_area_vs) begin
    mark_s = $realtime * 1.0e-12;
    mark_area = vq_area_vs;
  end

  task automatic follow(input integer stage);
    if (mark_s > last_mark_s[stage]) seen_v[stage] = (mark_area - last_mark_area[stage]) / (mark_s - last_mark_s[stage]);
    else seen_v[stage] = vq;
    last_mark_s[stage] = mark_s;
    last_mark_area[stage] = mark_area;
  endtask

  always @(posedge a_p) begin
    if (last_rise_s > 0.0) period_s = $realtime * 1.0e-12 - last_rise_s;
    last_rise_s = $realtime * 1.0e-12;
    follow(A);
  end

  always @(posedge b_p) follow(B);

  // Delay each edge by its cell's delay, the rising edge early and the
  // falling edge late by half the duty's excess
  function automatic real edge_ps(input integer stage, input integer phase, input logic rising);
    real shift, delay;
    shift = (duty_at(phase, seen_v[stage]) - 0.5) * period_s / 2.0;
    delay = cell_delay_s(stage, seen_v[stage]) + (rising ? -shift : shift);
    return delay > 0.0 ? delay * 1.0e12 : 0.0;
  endfunction

  always @(a_p) i_node <= #(edge_ps(A, 0, a_p)) a_p;
  always @(b_p) q_node <= #(edge_ps(B, 1, b_p)) b_p;
  always @(a_n) ib_node <= #(edge_ps(A, 2, a_n)) a_n;
  always @(b_n) qb_node <= #(edge_ps(B, 3, b_n)) b_n;

endmodule
