// ourquad calibration logic
module ourquad_logic
  import ourquad_pkg::*;
(
  input  logic        clk_ring,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        mosi,
  output logic        miso,
  input  logic        cmp,
  output logic        enable,
  output logic        kick,
  output logic [6:0]  range_t,
  output logic [14:0] band_t,
  output logic        injen,
  output logic        qhold,
  output logic        qrst,
  output logic [19:0] trim_rise,
  output logic [19:0] trim_fall,
  output logic [2:0]  sel,
  output logic        chop,
  output logic [1:0]  mon_sel,
  output logic [7:0]  dac,
  output logic        cmp_clk,
  output logic        lock
);

  // Register port signals
  logic ctrl_enable;
  logic [6:2] ctrl_flags, ctrl_ring;
  logic [6:0] band_forced, band_forced_ring, band_held;
  logic [39:0] trims_forced, trims_forced_ring, trims_held;
  logic [7:0] limit_duty, limit_quad, limit_duty_ring, limit_quad_ring;
  logic write_toggle, restart_toggle, restart;
  logic [6:0] status, status_held;
  logic [7:0] status_read;
  logic [31:0] duty_held, quad_held;

  // Calibration signals
  logic core_arst_n, ring_rst_n, ref_rst_n, watch_rst_n;
  logic [COUNT_WIDTH-1:0] ref_count;
  logic force_band, force_trim, quad_en, duty_en, mon_en;
  logic search_start, search_stop, search_done, search_fail, step_down, step_up;
  logic [2:0] searched_range;
  logic [3:0] searched_band;
  logic check_start, check_stop, check_settling, check_passed, check_fail, check_slow, check_slip, no_clock;
  logic duty_start, duty_stop, duty_hold, duty_done, duty_fail;
  logic [27:0] duty_codes;
  logic mon_run, mon_pass_done, in_limit;
  logic [31:0] duty_readings, quad_readings;
  logic loss_of_lock, band_fail, mon_fail, busy, lock_ring, qrst_ring;
  logic offset_start, offset_valid;
  logic [7:0] offset_low, offset_high;

  // Watchdog signals
  logic [2:0] beat, beat_count, beat_next;
  logic kick_toggle, kick_sync, kick_seen, kick_event, locked_kick, lock_gate, ring_stopped, ring_fail, halt;
  logic cs_ref, gate_held, stopped_held, fail_held;

  // Comparator port signals
  logic duty_request, duty_live, mon_request, offset_request, request, accept, duty_accept, mon_accept, offset_accept;
  logic result_valid, result, duty_chop, mon_chop, offset_chop, request_chop;
  logic [2:0] duty_sel, mon_sel_request, offset_sel, request_sel;
  logic [3:0] duty_tag, mon_tag, offset_tag, request_tag, result_tag;
  logic [7:0] mon_dac, offset_dac, request_dac;

  // Codes in use
  logic [2:0] range_in_use;
  logic [3:0] band_in_use;
  logic [6:0] band_register;
  logic [39:0] trims_next, trims_in_use;
  logic [9:0] mapped [4];

  // Register port on SCLK
  ourquad_spi u_spi (
    .sclk, .cs_n, .mosi, .rst_n, .miso,
    .ctrl_enable, .ctrl_flags, .band_forced, .trims_forced, .limit_duty, .limit_quad, .write_toggle, .restart_toggle,
    .status(status_read), .band_in_use(band_held), .trims_in_use(trims_held),
    .duty_readings(duty_held), .quad_readings(quad_held)
  );

  // Bias enable straight from CTRL, which also holds the calibration in reset
  assign enable = ctrl_enable;
  assign core_arst_n = rst_n && ctrl_enable;

  ourquad_reset_sync u_ring_reset (.clk(clk_ring), .arst_n(core_arst_n), .rst_n(ring_rst_n));
  ourquad_reset_sync u_ref_reset (.clk(clk_ref), .arst_n(rst_n), .rst_n(ref_rst_n));
  ourquad_reset_sync u_watch_reset (.clk(clk_ref), .arst_n(core_arst_n), .rst_n(watch_rst_n));

  // Heartbeat for the watchdog, a Gray count so that clk_ref can sample it at any ratio below eight
  assign beat_next = beat_count + 1'b1;

  always_ff @(posedge clk_ring or negedge ring_rst_n)
    if (!ring_rst_n) begin
      beat_count <= '0;
      beat <= '0;
    end else begin
      beat_count <= beat_next;
      beat <= beat_next ^ (beat_next >> 1);
    end

  ourquad_watchdog u_watchdog (
    .clk(clk_ref), .rst_n(watch_rst_n), .beat, .restart_toggle, .kick_ack(kick_seen), .locked_kick, .kick,
    .kick_toggle, .ring_stopped, .ring_fail, .lock_gate
  );

  // Take each kick into the clk_ring domain, and echo it back with the lock that followed it
  ourquad_sync u_kick_sync (.clk(clk_ring), .rst_n(ring_rst_n), .d(kick_toggle), .q(kick_sync));
  ourquad_sync u_fail_sync (.clk(clk_ring), .rst_n(ring_rst_n), .d(ring_fail), .q(halt));

  assign kick_event = kick_sync != kick_seen;

  always_ff @(posedge clk_ring or negedge ring_rst_n)
    if (!ring_rst_n) begin
      kick_seen <= 1'b0;
      locked_kick <= 1'b0;
    end else begin
      kick_seen <= kick_sync;
      if (lock_ring) locked_kick <= kick_seen;
    end

  // A stopped ring never leaves lock high, and the pump is reset through a kick
  assign lock = lock_ring && !lock_gate;
  assign qrst = qrst_ring || kick;

  ourquad_regsync u_regsync (
    .clk(clk_ring), .rst_n(ring_rst_n), .cs_n,
    .write_toggle, .restart_toggle, .ctrl(ctrl_flags), .band_forced, .trims_forced, .limit_duty, .limit_quad,
    .status, .band_in_use(band_register), .trims_in_use, .duty_readings, .quad_readings,
    .ctrl_ring, .band_forced_ring, .trims_forced_ring, .limit_duty_ring, .limit_quad_ring, .restart,
    .status_held, .band_held, .trims_held, .duty_held, .quad_held
  );

  assign force_band = ctrl_ring[2];
  assign force_trim = ctrl_ring[3];
  assign quad_en = ctrl_ring[4];
  assign duty_en = ctrl_ring[5];
  assign mon_en = ctrl_ring[6];

  // Count clk_ref and check it against clk_ring
  ourquad_refcount u_refcount (
    .clk_ref, .ref_rst_n, .clk_ring, .rst_n(ring_rst_n), .count(ref_count)
  );

  ourquad_search u_search (
    .clk(clk_ring), .rst_n(ring_rst_n), .count(ref_count), .start(search_start), .stop(search_stop),
    .step_down, .step_up, .range_code(searched_range), .band(searched_band), .done(search_done),
    .fail(search_fail)
  );

  ourquad_check u_check (
    .clk(clk_ring), .rst_n(ring_rst_n), .count(ref_count), .start(check_start), .stop(check_stop),
    .settling(check_settling), .passed(check_passed), .fail(check_fail), .slow(check_slow),
    .slip(check_slip), .no_clock
  );

  ourquad_sequencer u_sequencer (
    .clk(clk_ring), .rst_n(ring_rst_n), .restart, .force_band, .force_trim, .quad_en, .duty_en, .mon_en,
    .no_clock, .kick_event, .halt, .search_done, .search_fail, .band(searched_band), .check_settling, .check_passed,
    .check_fail, .check_slow, .check_slip, .duty_done, .duty_fail, .mon_pass_done, .in_limit, .offset_start,
    .injen, .qrst(qrst_ring), .qhold, .search_start, .search_stop, .step_down, .step_up, .check_start, .check_stop,
    .duty_start, .duty_stop, .duty_hold, .mon_run, .lock(lock_ring), .loss_of_lock, .band_fail, .mon_fail, .busy
  );

  // Comparator offset, converted against rdac while the band search leaves the comparator idle
  ourquad_offset u_offset (
    .clk(clk_ring), .rst_n(ring_rst_n), .start(offset_start), .accept(offset_accept), .result_valid, .result,
    .result_tag, .request(offset_request), .request_sel(offset_sel), .request_chop(offset_chop),
    .request_dac(offset_dac), .request_tag(offset_tag), .code_low(offset_low), .code_high(offset_high),
    .valid(offset_valid)
  );

  // Duty loop and monitor share the comparator
  ourquad_duty u_duty (
    .clk(clk_ring), .rst_n(ring_rst_n), .start(duty_start), .stop(duty_stop), .hold(duty_hold),
    .accept(duty_accept), .result_valid, .result, .result_tag,
    .request(duty_request), .request_sel(duty_sel), .request_chop(duty_chop), .request_tag(duty_tag),
    .codes(duty_codes), .done(duty_done), .fail(duty_fail)
  );

  ourquad_monitor u_monitor (
    .clk(clk_ring), .rst_n(ring_rst_n), .run(mon_run), .limit_duty(limit_duty_ring),
    .limit_quad(limit_quad_ring), .accept(mon_accept), .result_valid, .result, .result_tag,
    .request(mon_request), .request_sel(mon_sel_request), .request_chop(mon_chop), .request_dac(mon_dac),
    .request_tag(mon_tag), .mon_sel, .duty_readings, .quad_readings, .pass_done(mon_pass_done), .in_limit
  );

  // The duty loop compares each average with the codes that null the offset, so it waits for them
  assign duty_live = duty_request && offset_valid;

  assign request = offset_request || duty_live || mon_request;
  assign request_sel = offset_request ? offset_sel : duty_live ? duty_sel : mon_sel_request;
  assign request_chop = offset_request ? offset_chop : duty_live ? duty_chop : mon_chop;
  assign request_dac = offset_request ? offset_dac : duty_live ? (duty_chop ? offset_high : offset_low) : mon_dac;
  assign request_tag = offset_request ? offset_tag : duty_live ? duty_tag : mon_tag;

  // Grant the comparator to one block, so each result returns only to the block that asked
  assign offset_accept = accept && offset_request;
  assign duty_accept = accept && !offset_request && duty_live;
  assign mon_accept = accept && !offset_request && !duty_live;

  ourquad_compare u_compare (
    .clk(clk_ring), .rst_n(ring_rst_n), .cmp, .request, .request_sel, .request_chop, .request_dac,
    .request_tag, .accept, .result_valid, .result, .result_tag, .sel, .chop, .dac, .cmp_clk
  );

  // Range, band and trims in use, forced or found
  assign range_in_use = force_band ? band_forced_ring[6:4] : searched_range;
  assign band_in_use = force_band ? band_forced_ring[3:0] : searched_band;

  // Trims are kept in register order, rise then fall for each phase
  for (genvar p = 0; p < 4; p++) begin : g_trims
    logic [4:0] rise, fall;
    assign mapped[p] = duty_trims(duty_codes[7*p +: 7]);
    assign {rise, fall} = mapped[p];
    assign trims_next[10*p +: 10] = force_trim ? trims_forced_ring[10*p +: 10]
                                  : !duty_en ? {TRIM_BASE, TRIM_BASE} : {fall, rise};
    assign trim_rise[5*p +: 5] = trims_in_use[10*p +: 5];
    assign trim_fall[5*p +: 5] = trims_in_use[10*p + 5 +: 5];
  end

  always_ff @(posedge clk_ring or negedge ring_rst_n)
    if (!ring_rst_n) begin
      band_register <= 7'h0F;
      range_t <= '0;
      band_t <= '1;
      trims_in_use <= {8{TRIM_BASE}};
    end else begin
      band_register <= {range_in_use, band_in_use};
      for (int k = 0; k < 7; k++) range_t[k] <= 3'(k) < range_in_use;
      for (int k = 0; k < 15; k++) band_t[k] <= 4'(k) < band_in_use;
      trims_in_use <= trims_next;
    end

  assign status = {busy, no_clock, !in_limit || mon_fail, duty_fail, band_fail, loss_of_lock, lock_ring};

  // Hold the watchdog's bits on clk_ref for a read, since the clk_ring copy stops with the ring
  ourquad_sync #(.RESET(1'b1)) u_cs_ref_sync (.clk(clk_ref), .rst_n(watch_rst_n), .d(cs_n), .q(cs_ref));

  always_ff @(posedge clk_ref or negedge watch_rst_n)
    if (!watch_rst_n) begin
      gate_held <= 1'b0;
      stopped_held <= 1'b0;
      fail_held <= 1'b0;
    end else if (cs_ref) begin
      gate_held <= lock_gate;
      stopped_held <= ring_stopped;
      fail_held <= ring_fail;
    end

  // Ring fail reads as ring stopped with busy, lock and the fail and limit bits clear
  assign status_read = {stopped_held, !fail_held && (status_held[6] || gate_held), status_held[5],
                        status_held[4:2] & {3{!fail_held}}, status_held[1], status_held[0] && !gate_held};

endmodule
