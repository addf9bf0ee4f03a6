// Injection-locked two-stage ring, Adler phase model
`timescale 1ps / 1fs

module ring (
  input  logic        enable,
  input  logic        kick,            // held differential while high, restarts a stopped ring
  input  logic        stop,            // a rising edge drops the ring into its common-mode state
  input  logic [6:0]  range_t,
  input  logic [14:0] band_t,
  input  logic        injen,
  input  logic        ck,
  input  real         spacing_s,
  input  real         duty_i,
  input  real         duty_q,
  input  real         duty_ib,
  input  real         duty_qb,
  input  real         frequency_factor,
  input  real         detune,          // fractional shift of the free-running frequency
  output logic        a_p,
  output logic        a_n,
  output logic        b_p,
  output logic        b_n
);

  `include "model_params.svh"

  localparam real TWO_PI = 6.283185307179586;

  real phase;          // ring cycles
  real now_s;
  real period_s;
  real rate1, rate2, step_s;
  real clock_last_s, clock_period_s, clock_edge_s;
  real clock_count;
  real latency_s;
  integer quarter;

  function automatic integer ones(input logic [14:0] bits);
    integer k;
    ones = 0;
    for (k = 0; k < 15; k++) ones += bits[k];
  endfunction

  // Follow the injected clock's phase from its rising edges
  initial begin
    clock_last_s = -1.0;
    clock_period_s = 0.0;
    clock_count = 0.0;
  end

  always @(posedge ck) begin
    clock_edge_s = $realtime * 1.0e-12;
    if (clock_last_s >= 0.0) clock_period_s = clock_edge_s - clock_last_s;
    clock_last_s = clock_edge_s;
    clock_count = clock_count + 1.0;
  end

  function automatic logic clock_running(input real t);
    return clock_period_s > 0.0 && t - clock_last_s < 1.5 * clock_period_s;
  endfunction

  function automatic real clock_phase(input real t);
    return clock_count + (t - clock_last_s) / clock_period_s;
  endfunction

  // Look the state's figures up once a code change, not at every step
  real state_hz, state_shift, state_half;

  always @(range_t or band_t) begin
    state_hz = free_running_hz(ones({8'b0, range_t}), ones(band_t));
    state_shift = injection_shift(ones({8'b0, range_t}), ones(band_t));
    state_half = lock_half_range(ones({8'b0, range_t}), ones(band_t));
  end

  // Centre frequency, with the injection's shift while injen is high
  function automatic real centre_hz();
    real centre;
    centre = state_hz * frequency_factor * (1.0 + detune);
    if (injen) centre = centre * (1.0 + state_shift);
    return centre;
  endfunction

  // Adler's equation for ring phase p against the clock's phase c, both in cycles:
  // dp/dt = centre - half_range * centre * sin(2 pi (2 p - c))
  function automatic real rate_hz(input real t, input real p);
    real centre;
    centre = centre_hz();
    if (injen && clock_running(t))
      return centre - state_half * centre * $sin(TWO_PI * (2.0 * p - clock_phase(t)));
    return centre;
  endfunction

  // Drive the nodes of one quarter. A node's duty away from one half moves its
  // rising edge early and its falling edge late by half of it each. Stage B's
  // edges carry the skew, set so that the I-to-Q rising-edge spacing moves by
  // spacing_s. The common latency keeps every delay positive.
  task automatic drive_quarter(input integer k);
    real stage_b_s, node_i, node_q, node_ib, node_qb;
    latency_s = period_s / 8.0;
    node_i = ring_duty(0) - 0.5 + duty_i;
    node_q = ring_duty(1) - 0.5 + duty_q;
    node_ib = ring_duty(2) - 0.5 + duty_ib;
    node_qb = ring_duty(3) - 0.5 + duty_qb;
    stage_b_s = spacing_s + (node_q - node_i) * period_s / 2.0;
    case (k)
      0: begin
        a_p <= #(delay_ps(latency_s - node_i * period_s / 2.0)) 1'b1;
        a_n <= #(delay_ps(latency_s + node_ib * period_s / 2.0)) 1'b0;
      end
      1: begin
        b_p <= #(delay_ps(latency_s + stage_b_s - node_q * period_s / 2.0)) 1'b1;
        b_n <= #(delay_ps(latency_s + stage_b_s + node_qb * period_s / 2.0)) 1'b0;
      end
      2: begin
        a_n <= #(delay_ps(latency_s - node_ib * period_s / 2.0)) 1'b1;
        a_p <= #(delay_ps(latency_s + node_i * period_s / 2.0)) 1'b0;
      end
      3: begin
        b_n <= #(delay_ps(latency_s + stage_b_s - node_qb * period_s / 2.0)) 1'b1;
        b_p <= #(delay_ps(latency_s + stage_b_s + node_q * period_s / 2.0)) 1'b0;
      end
    endcase
  endtask

  function automatic real delay_ps(input real delay_s);
    return delay_s > 0.0 ? delay_s * 1.0e12 : 0.0;
  endfunction

  initial begin
    a_p = 1'b0;
    a_n = 1'b1;
    b_p = 1'b0;
    b_n = 1'b1;
    phase = 0.0;
    quarter = 0;
    period_s = 0.25e-9;
  end

  // Step a quarter cycle at a time, midpoint rule on the Adler equation
  // Common-mode state, left only through kick or a fresh enable
  logic stopped = 1'b0;

  always @(posedge stop) stopped = 1'b1;
  always @(posedge kick or posedge enable) stopped = 1'b0;

  always @(posedge stop) begin
    a_p <= 1'b1;
    a_n <= 1'b1;
    b_p <= 1'b1;
    b_n <= 1'b1;
  end

  always begin
    if (enable !== 1'b1 || kick === 1'b1) begin
      wait (enable === 1'b1 && kick !== 1'b1);
      #(BIAS_START_S * 1.0e12);
    end else if (stopped) begin
      @(negedge stopped);
    end else if (^{range_t, band_t, injen} === 1'bx) begin
      @(range_t or band_t or injen);
    end else begin
      now_s = $realtime * 1.0e-12;
      rate1 = rate_hz(now_s, phase);
      rate2 = rate_hz(now_s + 0.125 / rate1, phase + 0.125);
      if (!(rate1 > 0.0 && rate2 > 0.0 && rate2 < 1.0e12)) begin
        $display("model: error: ring rate %g Hz at range %b band %b", rate2, range_t, band_t);
        $finish;
      end
      step_s = 0.25 / rate2;
      period_s = 4.0 * step_s;
      #(step_s * 1.0e12);
      phase = phase + 0.25;
      quarter = (quarter + 1) % 4;
      drive_quarter(quarter);
    end
  end

endmodule
