// Coupled ring model testbench
`timescale 1ps / 1fs

module ring_tb;

  `include "model_params.svh"

  real forwarded_hz, vq, area_vs, detune_forced;
  logic clock_stop, enable, kick, stop, injen;
  logic [6:0] range_t;
  logic [14:0] band_t;
  wire ckp, ckn, a_p, a_n, b_p, b_n;
  real stage_detune, duty_i, duty_q, duty_ib, duty_qb, frequency_factor, detune_in;
  integer failures;

  forwarded_clock source (.forwarded_hz, .drift_per_us(0.0), .stop(clock_stop), .ckp, .ckn);
  skew stages (.vq, .vq_area_vs(area_vs), .stage_detune, .duty_i, .duty_q, .duty_ib, .duty_qb, .frequency_factor);
  ring core (.enable, .kick, .stop, .range_t, .band_t, .injen, .ck(ckp), .stage_detune(detune_in), .duty_i, .duty_q,
             .duty_ib, .duty_qb, .frequency_factor, .detune(0.0), .a_p, .a_n, .b_p, .b_n);
  model_checks checks (.enable, .kick, .stop, .i(a_p), .q(b_p), .ib(a_n), .qb(b_n), .failures);

  // Take the skew's detune unless a case forces one
  assign detune_in = detune_forced > -1.0e9 ? detune_forced : stage_detune;

  // Time each node's last edges
  real rise_i, rise_q, fall_i, fall_q, fall_ib, fall_qb, rise_ib, rise_qb;
  integer toggles;

  initial toggles = 0;

  always @(posedge a_p) rise_i = $realtime;
  always @(posedge b_p) rise_q = $realtime;
  always @(posedge a_n) rise_ib = $realtime;
  always @(posedge b_n) rise_qb = $realtime;
  always @(negedge a_p) fall_i = $realtime;
  always @(negedge b_p) fall_q = $realtime;
  always @(negedge a_n) fall_ib = $realtime;
  always @(negedge b_n) fall_qb = $realtime;
  always @(a_p or a_n or b_p or b_n) toggles = toggles + 1;

  // Average the I-to-Q spacing and the node duties over 64 cycles
  real sum_spacing, sum_period, sum_high [0:3], last_i;
  integer cycles, k;

  task automatic measure(input string label);
    sum_spacing = 0.0;
    sum_period = 0.0;
    for (k = 0; k < 4; k++) sum_high[k] = 0.0;
    @(posedge a_p);
    last_i = $realtime;
    for (cycles = 0; cycles < 64; cycles++) begin
      @(negedge a_p);
      sum_high[0] += $realtime - last_i;
      @(posedge a_p);
      sum_period += $realtime - last_i;
      sum_spacing += rise_q - last_i;
      sum_high[1] += fall_q - rise_q;
      sum_high[2] += fall_ib - rise_ib;
      sum_high[3] += fall_qb - rise_qb;
      last_i = $realtime;
    end
    $display("result %s spacing_ps %0.6f duty %0.6f %0.6f %0.6f %0.6f period_ps %0.4f", label,
             sum_spacing / 64.0 - sum_period / 256.0, sum_high[0] / sum_period, sum_high[1] / sum_period,
             sum_high[2] / sum_period, sum_high[3] / sum_period, sum_period / 64.0);
  endtask

  function automatic logic [14:0] thermometer(input integer count);
    return (15'h1 << count) - 15'h1;
  endfunction

  // Feed the skew vq's integral every nanosecond, as the pump does at its events
  always begin
    #1000.0;
    area_vs = area_vs + vq * 1.0e-9;
  end

  task automatic hold_vq(input real level);
    vq = level;
    #20000.0;
  endtask

  string mode;
  real hz, offset, timer;
  integer n;

  initial begin
    forwarded_hz = 0.0;
    clock_stop = 1'b0;
    enable = 1'b0;
    kick = 1'b0;
    stop = 1'b0;
    injen = 1'b0;
    vq = VDD / 2.0;
    area_vs = 0.0;
    detune_forced = -2.0e9;
    range_t = (7'h1 << SKEW_RANGE) - 7'h1;
    band_t = thermometer(SKEW_BAND);
    if (!$value$plusargs("mode=%s", mode)) mode = "table";
    hz = free_running_hz(SKEW_RANGE, SKEW_BAND) * (1.0 + injection_shift(SKEW_RANGE, SKEW_BAND));
    forwarded_hz = 2.0 * hz;
    #1000.0;
    enable = 1'b1;
    injen = 1'b1;
    #(BIAS_START_S * 1.0e12 + 20000.0);

    // Locked spacing and duty at each vq of the skew's table
    if (mode == "table") begin
      for (n = 0; n < SKEW_POINTS; n++) begin
        offset = skew_offset_v(n);
        hold_vq(VDD / 2.0 + offset);
        #20000.0;
        measure($sformatf("point%0d", n));
        $display("table point%0d offset_v %0.4f spacing_ps %0.6f duty %0.6f %0.6f %0.6f %0.6f", n, offset,
                 skew_spacing_s(n) * 1.0e12, ring_duty(0) + skew_duty(0, n), ring_duty(1) + skew_duty(1, n),
                 ring_duty(2) + skew_duty(2, n), ring_duty(3) + skew_duty(3, n));
      end
    end

    // Push the stages apart by a forced detune
    else if (mode == "apart") begin
      #20000.0;
      if (!$value$plusargs("detune=%f", detune_forced)) detune_forced = 1.5;
      #20000.0;
      $display("result error_cycles %0.6f", core.error);
    end

    // Stop, wait, kick, and see the restart after the bias start
    else if (mode == "stop") begin
      #10000.0;
      stop = 1'b1;
      #2000.0;
      $display("result stop_nodes %b%b%b%b", a_p, a_n, b_p, b_n);
      toggles = 0;
      #20000.0;
      $display("result stopped_toggles %0d nodes %b%b%b%b", toggles, a_p, a_n, b_p, b_n);
      stop = 1'b0;
      kick = 1'b1;
      #8000.0;
      $display("result kick_nodes %b%b%b%b", a_p, a_n, b_p, b_n);
      toggles = 0;
      kick = 1'b0;
      timer = $realtime;
      @(a_p or a_n or b_p or b_n);
      $display("result restart_ps %0.1f", $realtime - timer);
      #20000.0;
      measure("restarted");
    end

    $display("result failures %0d", failures);
    $finish;
  end

endmodule
