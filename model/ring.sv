// Injection-locked two-stage ring, coupled Adler stages
`timescale 1ps / 1fs

module ring (
  input  logic        enable,
  input  logic        kick,            // held differential while high, restarts a stopped ring
  input  logic        stop,            // a rising edge drops the ring into its common-mode state
  input  logic [6:0]  range_t,
  input  logic [14:0] band_t,
  input  logic        injen,
  input  logic        ck,
  input  real         detune,          // fractional shift of the free-running frequency
  output logic        a_p,
  output logic        a_n,
  output logic        b_p,
  output logic        b_n
);

  `include "model_params.svh"

  localparam real TWO_PI = 6.283185307179586;
  localparam real PI = 3.141592653589793;

  // Stage phases in ring cycles. Stage A switches where its phase crosses a
  // multiple of one half and stage B where its own does, a quarter cycle
  // later in quadrature. The state is kept as the mean phase and the spacing
  // error, theta_a = mean + error / 2 and theta_b = mean - 1/4 - error / 2.
  real mean;
  real error;
  integer next_a, next_b;       // index of each stage's next half-cycle crossing
  real now_s, period_s, step_s, rate1, rate2;
  real clock_last_s, clock_period_s, clock_edge_s;
  real clock_count;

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
    centre = state_hz * (1.0 + detune);
    if (injen) centre = centre * (1.0 + state_shift);
    return centre;
  endfunction

  // Each stage follows dtheta/dt = f - H f sin(2 pi phi) -+ K sin(2 pi error),
  // pulled by its own tail injection (phi is twice its phase less the clock's,
  // stage B injected half a clock cycle later) and by the other stage. Their
  // mean and difference are
  //   dmean/dt  = f - H f sin(2 pi phi) cos(2 pi error)
  //   derror/dt = -(2 H f cos(2 pi phi) + 2 K) sin(2 pi error)
  // with phi = 2 mean - clock. Without injection the mean is the old single
  // Adler equation, and H is the measured lock half-range. Both stages take
  // the common starve, so neither runs apart from the ring, and an error left
  // by a restart or a slip decays.
  //
  // The coupling K = 2 f / pi comes from the stage delay. Each stage takes a
  // quarter of the free-running period, so a stage u faster than the ring
  // would move the other stage's switching by u / 4 of a period in a free
  // ring, which is what the small-signal error u f / (2 pi K) gives with that K.
  function automatic real mean_rate(input real t, input real m, input real centre, input logic injected);
    if (injected) return centre - state_half * centre * $sin(TWO_PI * (2.0 * m - clock_phase(t))) * $cos(TWO_PI * error);
    return centre;
  endfunction

  function automatic real error_rate(input real pull, input real e);
    return -pull * $sin(TWO_PI * e);
  endfunction

  // Step the spacing error over one step. The coupling settles it in about
  // a tenth of a cycle, faster than the quarter-cycle step, so the step is
  // linearly implicit (trapezoidal) where the error is stable, and split when
  // it moves far, as in a slip.
  task automatic step_error(input real h, input real pull);
    real change, slope, part;
    integer n, pieces;
    change = h * error_rate(pull, error);
    if (change < 0.0) change = -change;
    pieces = change > 0.04 ? $rtoi(change / 0.04) + 1 : 1;
    if (pieces > 64) pieces = 64;
    part = h / pieces;
    for (n = 0; n < pieces; n++) begin
      slope = TWO_PI * pull * $cos(TWO_PI * error);
      change = part * error_rate(pull, error);
      error = error + (slope > 0.0 ? change / (1.0 + 0.5 * part * slope) : change);
    end
  endtask

  function automatic real fraction(input real boundary, input real from, input real to);
    if (to <= from || boundary <= from) return 0.0;
    return (boundary - from) / (to - from);
  endfunction

  // Schedule one stage's crossings, both nodes at once
  task automatic drive_a(input integer index, input real at_s);
    a_p <= #(at_s * 1.0e12) index % 2 == 0;
    a_n <= #(at_s * 1.0e12) index % 2 != 0;
  endtask

  task automatic drive_b(input integer index, input real at_s);
    b_p <= #(at_s * 1.0e12) index % 2 == 0;
    b_n <= #(at_s * 1.0e12) index % 2 != 0;
  endtask

  // Hold the nodes differential, A and B each just past a falling crossing
  task automatic hold_differential();
    a_p = 1'b0;
    a_n = 1'b1;
    b_p = 1'b0;
    b_n = 1'b1;
    mean = -0.125;
    error = 0.0;
    next_a = 0;
    next_b = 0;
  endtask

  initial begin
    hold_differential();
    period_s = 0.25e-9;
  end

  // Common-mode state, left only through kick or a fresh enable. Edges
  // already scheduled land within a period, so the state is set again after one.
  logic stopped = 1'b0;

  always @(posedge stop) stopped = 1'b1;
  always @(posedge kick or posedge enable) stopped = 1'b0;

  task automatic common_mode();
    a_p <= 1'b1;
    a_n <= 1'b1;
    b_p <= 1'b1;
    b_n <= 1'b1;
  endtask

  always @(posedge stop) begin
    common_mode();
    #(2.0 * period_s * 1.0e12);
    if (stopped) common_mode();
  end

  real centre, pull, a_from, a_to, b_from, b_to;
  logic injected;

  always begin
    if (enable !== 1'b1 || kick === 1'b1) begin
      if (kick === 1'b1) begin
        #(2.0 * period_s * 1.0e12);
        if (kick === 1'b1) hold_differential();
      end
      wait (enable === 1'b1 && kick !== 1'b1);
      #(BIAS_START_S * 1.0e12);
      if (!stopped) hold_differential();
    end else if (stopped) begin
      @(negedge stopped);
    end else if (^{range_t, band_t, injen} === 1'bx) begin
      @(range_t or band_t or injen);
    end else begin
      // Advance the mean a quarter cycle, midpoint rule
      now_s = $realtime * 1.0e-12;
      centre = centre_hz();
      injected = injen && clock_running(now_s);
      rate1 = mean_rate(now_s, mean, centre, injected);
      rate2 = mean_rate(now_s + 0.125 / rate1, mean + 0.125, centre, injected);
      if (!(rate1 > 0.0 && rate2 > 0.0 && rate2 < 1.0e12)) begin
        $display("model: error: ring rate %g Hz at range %b band %b", rate2, range_t, band_t);
        $finish;
      end
      step_s = 0.25 / rate2;
      period_s = 4.0 * step_s;

      // Advance the spacing error with the injection's pull at the midpoint
      a_from = mean + error / 2.0;
      b_from = mean - 0.25 - error / 2.0;
      pull = 4.0 * centre / PI;
      if (injected)
        pull = pull + 2.0 * state_half * centre
                      * $cos(TWO_PI * (2.0 * mean + 0.25 - clock_phase(now_s + step_s / 2.0)));
      step_error(step_s, pull);
      mean = mean + 0.25;
      a_to = mean + error / 2.0;
      b_to = mean - 0.25 - error / 2.0;

      // Drive every crossing in the step at its own time
      while (a_to >= 0.5 * next_a) begin
        drive_a(next_a, step_s * fraction(0.5 * next_a, a_from, a_to));
        next_a = next_a + 1;
      end
      while (b_to >= 0.5 * next_b) begin
        drive_b(next_b, step_s * fraction(0.5 * next_b, b_from, b_to));
        next_b = next_b + 1;
      end
      #(step_s * 1.0e12);
    end
  end

endmodule
