// Coupled ring and qdelay model testbench
`timescale 1ps / 1fs

module ring_tb;

  `include "model_params.svh"

  real forwarded_hz, vq, area_vs;
  logic clock_stop, enable, kick, stop, injen;
  logic [6:0] range_t;
  logic [14:0] band_t;
  wire ckp, ckn, a_p, a_n, b_p, b_n, i_node, ib_node, q_node, qb_node;
  integer failures, ring_failures;

  forwarded_clock source (.forwarded_hz, .drift_per_us(0.0), .stop(clock_stop), .ckp, .ckn);
  ring core (.enable, .kick, .stop, .range_t, .band_t, .injen, .ck(ckp), .detune(0.0), .a_p, .a_n, .b_p, .b_n);
  qdelay cells (.vq, .vq_area_vs(area_vs), .a_p, .a_n, .b_p, .b_n, .i_node, .ib_node, .q_node, .qb_node);
  model_checks checks (.enable, .kick, .stop, .i(i_node), .q(q_node), .ib(ib_node), .qb(qb_node), .failures);
  model_checks ring_checks (.enable, .kick, .stop, .i(a_p), .q(b_p), .ib(a_n), .qb(b_n), .failures(ring_failures));

  // Time each node's last edges
  real rise_i, rise_q, fall_i, fall_q, fall_ib, fall_qb, rise_ib, rise_qb;
  integer toggles;

  initial toggles = 0;

  always @(posedge i_node) rise_i = $realtime;
  always @(posedge q_node) rise_q = $realtime;
  always @(posedge ib_node) rise_ib = $realtime;
  always @(posedge qb_node) rise_qb = $realtime;
  always @(negedge i_node) fall_i = $realtime;
  always @(negedge q_node) fall_q = $realtime;
  always @(negedge ib_node) fall_ib = $realtime;
  always @(negedge qb_node) fall_qb = $realtime;
  always @(a_p or a_n or b_p or b_n) toggles = toggles + 1;

  // Average the I-to-Q spacing and the node duties over 64 cycles
  real sum_spacing, sum_period, sum_high [0:3], last_i;
  integer cycles, k;

  task automatic measure(input string label);
    sum_spacing = 0.0;
    sum_period = 0.0;
    for (k = 0; k < 4; k++) sum_high[k] = 0.0;
    @(posedge i_node);
    last_i = $realtime;
    for (cycles = 0; cycles < 64; cycles++) begin
      @(negedge i_node);
      sum_high[0] += $realtime - last_i;
      @(posedge i_node);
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

  // Feed the cells vq's integral every nanosecond, as the pump does at its events
  always begin
    #1000.0;
    area_vs = area_vs + vq * 1.0e-9;
  end

  task automatic hold_vq(input real level);
    vq = level;
    #20000.0;
  endtask

  string mode;
  real hz, period, timer;
  integer n;

  initial begin
    forwarded_hz = 0.0;
    clock_stop = 1'b0;
    enable = 1'b0;
    kick = 1'b0;
    stop = 1'b0;
    injen = 1'b0;
    vq = PUMP_RESET_V;
    area_vs = 0.0;
    range_t = (7'h1 << STATE_RANGE) - 7'h1;
    band_t = thermometer(STATE_BAND);
    if (!$value$plusargs("mode=%s", mode)) mode = "table";
    hz = free_running_hz(STATE_RANGE, STATE_BAND) * (1.0 + injection_shift(STATE_RANGE, STATE_BAND));
    forwarded_hz = 2.0 * hz;
    #1000.0;
    enable = 1'b1;
    injen = 1'b1;
    #(BIAS_START_S * 1.0e12 + 20000.0);

    // Locked spacing and duty at each vq of the qdelay table, against the table
    if (mode == "table") begin
      for (n = 0; n < QDELAY_POINTS; n++) begin
        hold_vq(qdelay_level_v(n));
        measure($sformatf("point%0d", n));
        period = 1.0 / hz;
        $display("table point%0d level_v %0.4f spacing_ps %0.6f duty %0.6f %0.6f %0.6f %0.6f", n, qdelay_level_v(n),
                 (qdelay_delay_s(1, n) - qdelay_delay_s(0, n) - (qdelay_duty(1, n) - qdelay_duty(0, n)) * period / 2.0)
                 * 1.0e12, qdelay_duty(0, n), qdelay_duty(1, n), qdelay_duty(2, n), qdelay_duty(3, n));
      end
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
    $display("result ring_failures %0d", ring_failures);
    $finish;
  end

endmodule
