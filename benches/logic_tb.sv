// Calibration logic testbench around the model
`timescale 1ps / 1fs
`ifdef BARE
`define LOGIC bare
`else
`define LOGIC dut.control
`endif

module logic_tb;

  // Register map
  localparam logic [6:0] CTRL = 7'h00, STATUS = 7'h01, BAND = 7'h02, TRIM_FIRST = 7'h03, MON_FIRST = 7'h0B,
                         LIMIT_DUTY = 7'h13, LIMIT_QUAD = 7'h14;
  localparam int LOCK = 0, LOSS = 1, BAND_FAIL = 2, DUTY_FAIL = 3, OUT_OF_LIMIT = 4, NO_CLOCK = 5, BUSY = 6,
               RING_STOPPED = 7;
  localparam logic [7:0] STATUS_RESET = 8'h40;
  localparam real SCLK_HALF_PS = 5000.0;
  localparam real COLD_LIMIT_PS = 3.0e6;
  localparam real OFFSET_V = 0.054;
  localparam real CLIPPED_OFFSET_V = 0.2;
  localparam real NEAREST_LIMIT = 0.027;
  localparam real QUAD_STEP_S = 3.0e-12;
  localparam real VQ_DISPLACED_V = 0.04;
  localparam real VQ_SETTLED_V = 0.002;
  localparam real VQ_KEPT_V = 1.0e-4;

  real forwarded_hz, drift_per_us, comparator_offset_v, ring_detune, vq;
  logic clock_stop, ring_stop, rst_n, sclk, cs_n, mosi, miso, lock, i, q, ib, qb, clk_ring, clk_ref;
  integer assertion_failures;

`ifdef BARE
  // Register port alone, with bench clocks
  logic enable, kick, injen, qhold, qrst, chop, cmp_clk;
  logic [6:0] range_t;
  logic [14:0] band_t;
  logic [19:0] trim_rise, trim_fall;
  logic [2:0] sel;
  logic [1:0] mon_sel;
  logic [7:0] dac;
  logic clocks_on = 1'b0;

  // Equal logic clocks, stopped while the reset values are read
  initial begin
    clk_ring = 1'b0;
    clk_ref = 1'b0;
    assertion_failures = 0;
    forever begin
      #1000.0;
      if (clocks_on) clk_ring = !clk_ring;
      clk_ref = clk_ring;
    end
  end

  ourquad_logic bare (
    .clk_ring, .clk_ref, .rst_n, .sclk, .cs_n, .mosi, .miso, .cmp(1'b0), .enable, .kick, .range_t, .band_t, .injen, .qhold,
    .qrst, .trim_rise, .trim_fall, .sel, .chop, .mon_sel, .dac, .cmp_clk, .lock
  );
`else
  ourquad_model dut (
    .forwarded_hz, .drift_per_us, .clock_stop, .comparator_offset_v, .ring_detune, .ring_stop, .rst_n, .sclk, .cs_n, .mosi,
    .miso, .lock, .i, .q, .ib, .qb, .clk_ring, .clk_ref, .vq, .assertion_failures
  );
`endif

  string run_name, name, reasons;
  real start_ps, lock_ps;
  int failures, assertions_before;
  int limit_violations = 0, limit_violations_before, limit_sweeps = 0, limit_sweeps_before;

  // Count lock pulses of zero width
  real lock_rose_ps = -1.0;
  int glitches = 0, glitches_before;

  real lock_fell_ps = -1.0;
  int lock_falls = 0, lock_rises = 0;

  always @(posedge lock) lock_rises++;

  always @(lock) begin
    if (lock === 1'b1) lock_rose_ps = $realtime;
    else if (lock_rose_ps == $realtime) begin
      glitches++;
      $display("logic_tb:   lock pulse of zero width at %0.4f us, rst_n %b", $realtime / 1.0e6, rst_n);
    end
    if (lock === 1'b0) begin
      lock_fell_ps = $realtime;
      lock_falls++;
    end
  end

  // Open and close one case of the run
  task automatic begin_case(input string case_name);
    name = case_name;
    failures = 0;
    reasons = "";
    assertions_before = assertion_failures;
    glitches_before = glitches;
    limit_violations_before = limit_violations;
    limit_sweeps_before = limit_sweeps;
    $display("logic_tb: case %s", name);
  endtask

  task automatic end_case();
    if (assertion_failures != assertions_before)
      fail($sformatf("%0d model assertions failed", assertion_failures - assertions_before));
    if (glitches != glitches_before) fail($sformatf("lock made %0d pulses of zero width", glitches - glitches_before));
`ifndef BARE
    note($sformatf("%0d monitor register reads through the port with lock high", limit_sweeps - limit_sweeps_before));
`endif
    if (limit_violations != limit_violations_before)
      fail($sformatf("lock was high %0d times with a monitor register beyond the limit written",
                     limit_violations - limit_violations_before));
    if (failures == 0) $display("logic_tb: PASS %s", name);
    else $display("logic_tb: FAIL %s: %s", name, reasons);
  endtask

  // Record a failed check of the case
  task automatic fail(input string text);
    failures++;
    if (reasons == "") reasons = text;
    else reasons = {reasons, "; ", text};
    $display("logic_tb:   check failed: %s", text);
  endtask

  task automatic note(input string text);
    $display("logic_tb:   %s", text);
  endtask

  // The limit checker and the cases take the port in turn, a frame at a time
  logic port_busy = 1'b0;
  real last_edge_ps = -1.0;
  logic [7:0] limit_duty_copy = 8'd26, limit_quad_copy = 8'd32;

  always @(negedge rst_n) begin
    limit_duty_copy = 8'd26;
    limit_quad_copy = 8'd32;
  end

  task automatic take_port();
    while (port_busy) @(negedge port_busy);
    port_busy = 1'b1;
  endtask

  // Shift bits of a frame, MSB first, mode 0
  task automatic shift_bits(input logic [15:0] bits, input int first, input int last, inout logic [7:0] returned);
    for (int k = first; k >= last; k--) begin
      mosi = bits[k];
      #(SCLK_HALF_PS);
      sclk = 1'b1;
      if (k < 8) returned[k] = miso;
      if (k == 0) last_edge_ps = $realtime;
      #(SCLK_HALF_PS);
      sclk = 1'b0;
    end
  endtask

  task automatic close_frame();
    #(SCLK_HALF_PS);
    cs_n = 1'b1;
    #(SCLK_HALF_PS);

    // Release the port a step early so that a waiting case gets the next frame ahead of the checker
    port_busy = 1'b0;
    #1.0;
  endtask

  // Send one SPI frame
  task automatic frame(input logic read, input logic [6:0] address, input logic [7:0] data,
                       output logic [7:0] returned);
    logic [15:0] bits;
    take_port();
    bits = {read, address, data};
    returned = 8'h00;
    cs_n = 1'b0;
    #(SCLK_HALF_PS);
    shift_bits(bits, 15, 0, returned);
    close_frame();
  endtask

  // Keep the bench's own copy of the limits it writes
  task automatic write_register(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b0, address, data, ignored);
    if (address == LIMIT_DUTY) limit_duty_copy = data;
    if (address == LIMIT_QUAD) limit_quad_copy = data;
  endtask

  task automatic read_register(input logic [6:0] address, output logic [7:0] data);
    frame(1'b1, address, 8'h00, data);
  endtask

  function automatic int ones(input logic [14:0] bits);
    int count = 0;
    for (int k = 0; k < 15; k++) count += bits[k];
    return count;
  endfunction

`ifndef BARE
  function automatic int range_code();
    return ones({8'b0, dut.range_t});
  endfunction

  function automatic int band_code();
    return ones(dut.band_t);
  endfunction

  // Lock must never be high with a monitor register beyond the limits the bench wrote
  function automatic int magnitude(input logic [7:0] reading);
    return reading[7] ? 256 - int'(reading) : int'(reading);
  endfunction

  task automatic limit_violation(input string text);
    limit_violations++;
    $display("logic_tb:   check failed: %s", text);
  endtask

  task automatic limit_sweep();
    logic [7:0] status_before, status_after, reading, duty_limit, quad_limit;
    logic lock_before;
    int falls_sweep, falls_frame, beyond;
    string readings;
    duty_limit = limit_duty_copy;
    quad_limit = limit_quad_copy;
    falls_sweep = lock_falls;
    beyond = 0;
    readings = "";
    read_register(STATUS, status_before);
    for (int k = 0; k < 8; k++) begin
      falls_frame = lock_falls;
      lock_before = lock;
      read_register(MON_FIRST + 7'(k), reading);
      readings = {readings, $sformatf(" %0d", $signed(reading))};
      if (lock_before === 1'b1 && lock === 1'b1 && lock_falls == falls_frame) limit_sweeps++;
      if (magnitude(reading) > int'(k < 4 ? limit_duty_copy : limit_quad_copy)) begin
        beyond++;
        if (lock_before === 1'b1 && lock === 1'b1 && lock_falls == falls_frame)
          limit_violation($sformatf("lock pin high through the read of register 0x%02h = %0d, limit %0d at %0.3f us",
                                    8'(MON_FIRST) + 8'(k), $signed(reading),
                                    k < 4 ? limit_duty_copy : limit_quad_copy, $realtime / 1.0e6));
      end
    end
    read_register(STATUS, status_after);
    if (beyond != 0 && status_before[LOCK] && status_after[LOCK] && lock_falls == falls_sweep
        && duty_limit == limit_duty_copy && quad_limit == limit_quad_copy)
      limit_violation($sformatf("STATUS 0x%02h and 0x%02h read lock around readings%s, limits %0d and %0d, at %0.3f us",
                                status_before, status_after, readings, duty_limit, quad_limit, $realtime / 1.0e6));
  endtask

  initial begin
    #1.0;
    forever begin
      wait (lock === 1'b1);
      limit_sweep();
    end
  end

  // Bench count of clk_ref against clk_ring, sampled at each clk_ring edge
  int ref_edges = 0, ring_index = 0, count_start = -1, count_start_ref = 0;
  int ref_history [4];
  logic counting_seen = 1'b0;

  always @(posedge clk_ref) ref_edges++;

  // Mark the check's count start, three clk_ring cycles behind its crossing of the count
  always @(posedge clk_ring) begin
    ring_index++;
    ref_history[ring_index % 4] = ref_edges;
    #1.0;
    if (`LOGIC.u_check.state == 2 && !counting_seen) begin
      count_start = ring_index;
      count_start_ref = ref_history[(ring_index + 1) % 4];
    end
    counting_seen = `LOGIC.u_check.state == 2;
  end

  // Count difference since the check's count start, as it stands at this clk_ring edge
  function automatic int bench_difference();
    return ref_history[(ring_index + 1) % 4] - count_start_ref - (ring_index - count_start);
  endfunction

  // Kicks, their width and the clk_ref cycles since the last clk_ring toggle
  int kicks = 0, ref_since_toggle = 0, ref_before_kick = -1, kick_width = 0, qrst_low_in_kick = 0;
  real kick_rose_ps = -1.0, kick_fell_ps = -1.0;

  always @(clk_ring) ref_since_toggle = 0;
  always @(posedge clk_ref) begin
    ref_since_toggle++;
    if (dut.kick === 1'b1) kick_width++;
  end
  always @(posedge dut.kick) begin
    kicks++;
    kick_rose_ps = $realtime;
    ref_before_kick = ref_since_toggle;
    kick_width = 0;
  end
  always @(negedge dut.kick) kick_fell_ps = $realtime;

  // qrst sampled in the middle of each kick, once the pump has had time to follow
  always @(posedge dut.kick) begin
    #(16 * 2000.0);
    if (dut.kick === 1'b1 && dut.qrst !== 1'b1) qrst_low_in_kick++;
  end

  // Band fail and restarts seen on the pins and flags
  int band_fail_rises = 0, injen_falls = 0, pass_ends = 0;
  always @(posedge `LOGIC.band_fail) band_fail_rises++;
  always @(negedge dut.injen) injen_falls++;
  always @(posedge `LOGIC.mon_pass_done) pass_ends++;

  // Wait for lock from now, giving the time it took or -1
  task automatic lock_within(input real limit_ps, output real elapsed_ps);
    real began;
    began = $realtime;
    elapsed_ps = -1.0;
    fork
      begin
        if (lock !== 1'b1) @(posedge lock);
        elapsed_ps = $realtime - began;
      end
      #(limit_ps);
    join_any
    disable fork;
  endtask

  // Largest stored reading magnitude, duty or quadrature
  function automatic int largest(input logic quadrature);
    logic [31:0] readings;
    int value, biggest;
    readings = quadrature ? `LOGIC.quad_readings : `LOGIC.duty_readings;
    biggest = 0;
    for (int k = 0; k < 4; k++) begin
      value = $signed(readings[8*k +: 8]);
      if (value < 0) value = -value;
      if (value > biggest) biggest = value;
    end
    return biggest;
  endfunction

  // Apply reset and time the cold start from its release
  task automatic start();
    rst_n = 1'b0;
    #10000.0;
    rst_n = 1'b1;
    start_ps = $realtime;
  endtask

  task automatic wait_lock(input real limit_ps, output real elapsed_ps);
    elapsed_ps = -1.0;
    fork
      begin
        if (lock !== 1'b1) @(posedge lock);
        elapsed_ps = $realtime - start_ps;
      end
      #(limit_ps - ($realtime - start_ps));
    join_any
    disable fork;
  endtask

  // Lock must not fall over a span
  task automatic hold_lock(input real span_ps, input string label);
    real began;
    began = $realtime;
    fork
      begin
        @(negedge lock);
        fail($sformatf("lock fell %0.3f us into the %s", ($realtime - began) / 1.0e6, label));
      end
      #(span_ps);
    join_any
    disable fork;
  endtask

  // Status after a calibration that should lock
  task automatic check_locked_status();
    logic [7:0] status;
    read_register(STATUS, status);
    note($sformatf("STATUS 0x%02h, range %0d, band %0d, duty readings %0d %0d %0d %0d, quadrature readings %0d %0d %0d %0d",
                   status, range_code(), band_code(),
                   $signed(`LOGIC.duty_readings[7:0]), $signed(`LOGIC.duty_readings[15:8]),
                   $signed(`LOGIC.duty_readings[23:16]), $signed(`LOGIC.duty_readings[31:24]),
                   $signed(`LOGIC.quad_readings[7:0]), $signed(`LOGIC.quad_readings[15:8]),
                   $signed(`LOGIC.quad_readings[23:16]), $signed(`LOGIC.quad_readings[31:24])));
    if (!status[LOCK]) fail("STATUS does not read lock");
    if (status[LOSS] || status[BAND_FAIL] || status[DUTY_FAIL] || status[OUT_OF_LIMIT] || status[NO_CLOCK])
      fail($sformatf("STATUS 0x%02h has a fail, loss or no-clock bit set", status));
  endtask

  // Duty of each phase over 64 output cycles, in percent
  real duty_pct [4], high_time [4], last_rise [4];
  int pulses [4];
  logic measuring = 1'b0;

  for (genvar p = 0; p < 4; p++) begin : g_duty
    logic phase_out;
    assign phase_out = p == 0 ? i : p == 1 ? q : p == 2 ? ib : qb;
    always @(posedge phase_out) last_rise[p] = $realtime;
    always @(negedge phase_out)
      if (measuring && last_rise[p] >= 0.0) begin
        high_time[p] += $realtime - last_rise[p];
        pulses[p]++;
      end
  end

  task automatic measure_duty();
    real first_rise, period;
    int cycles;
    for (int p = 0; p < 4; p++) begin
      high_time[p] = 0.0;
      pulses[p] = 0;
      last_rise[p] = -1.0;
    end
    @(posedge i);
    first_rise = $realtime;
    measuring = 1'b1;
    for (cycles = 0; cycles < 64; cycles++) @(posedge i);
    measuring = 1'b0;
    period = ($realtime - first_rise) / 64.0;
    for (int p = 0; p < 4; p++)
      duty_pct[p] = pulses[p] > 0 ? 100.0 * high_time[p] / pulses[p] / period : 0.0;
    note($sformatf("duty %0.2f %0.2f %0.2f %0.2f %%", duty_pct[0], duty_pct[1], duty_pct[2], duty_pct[3]));
  endtask

  // Cold start that must lock within 3 us and hold
  task automatic cold_start(input real ghz);
    forwarded_hz = ghz * 1.0e9;
    start();
    wait_lock(COLD_LIMIT_PS, lock_ps);
    if (lock_ps < 0.0) begin
      fail($sformatf("no lock within 3 us at %0.2f GHz (range %0d, band %0d)", ghz, range_code(), band_code()));
      return;
    end
    note($sformatf("lock %0.3f us after reset release at %0.2f GHz, retried %0d", lock_ps / 1.0e6, ghz,
                   `LOGIC.u_sequencer.retried));
    band_distance(!`LOGIC.u_sequencer.retried);
    hold_lock(0.2e6, "0.2 us after lock");
    check_locked_status();
  endtask

  // Distance of the band in use from the clock, which a search without retry keeps within 2.7%
  task automatic band_distance(input logic judged);
    real distance;
    distance = $ln(forwarded_hz / centre_hz(range_code(), band_code()));
    note($sformatf("range %0d band %0d centre %0.4f GHz, %+0.2f%% from the clock", range_code(), band_code(),
                   centre_hz(range_code(), band_code()) * 1.0e-9, -100.0 * distance));
    if (distance < 0.0) distance = -distance;
    if (judged && distance > NEAREST_LIMIT)
      fail($sformatf("the band in use is %0.2f%% from the clock, more than %0.1f%%", 100.0 * distance,
                     100.0 * NEAREST_LIMIT));
  endtask

  // Forwarded clock that no range and band reaches
  task automatic out_of_span(input real ghz);
    logic [7:0] status;
    real elapsed;
    forwarded_hz = ghz * 1.0e9;
    start();

    // Run to band fail, then a further 0.5 us in which lock must stay low
    fork
      wait (`LOGIC.band_fail === 1'b1);
      #4.0e6;
    join_any
    disable fork;
    wait_lock($realtime - start_ps + 0.5e6, elapsed);
    if (elapsed >= 0.0) fail($sformatf("lock rose %0.3f us after reset release", elapsed / 1.0e6));
    read_register(STATUS, status);
    note($sformatf("%0.3f GHz ends in range %0d band %0d, STATUS 0x%02h", ghz, range_code(), band_code(), status));
    if (!status[BAND_FAIL]) fail("band fail is not set");
    if (status[BUSY]) fail("busy is still set after band fail");
    if (status[LOCK] || lock !== 1'b0) fail("lock is high");
  endtask

  // Wait for busy to clear, polling STATUS, and return the last value read
  task automatic wait_idle(input real limit_ps, output logic [7:0] status);
    real began;
    began = $realtime;
    read_register(STATUS, status);
    while (status[BUSY] && $realtime - began < limit_ps) begin
      #0.1e6;
      read_register(STATUS, status);
    end
  endtask

  // Cold start that must end in one fail flag with busy clear and lock never high
  task automatic end_in_fail(input int flag, input string label);
    logic [7:0] status;
    int rises_before;
    rises_before = lock_rises;
    wait_idle(6.0e6, status);
    note($sformatf("STATUS 0x%02h %0.3f us after reset release", status, ($realtime - start_ps) / 1.0e6));
    if (status[BUSY]) fail($sformatf("busy is still set 6 us after reset release, with no %s", label));
    if (!status[flag]) fail($sformatf("%s is not set", label));
    if (status[LOCK] || lock_rises != rises_before) fail("lock rose");
  endtask

  // Lower the duty limit under a reading until lock falls, then raise it and wait for the new lock
  task automatic lose_lock();
    int biggest;
    real elapsed;
    biggest = largest(1'b0);
    if (biggest == 0) begin
      fail("every duty reading is 0, so no limit lies below one");
      return;
    end
    write_register(LIMIT_DUTY, 8'(biggest - 1));
    #0.1e6;
    if (lock !== 1'b0) fail("lock stayed high under the lowered limit");
    write_register(LIMIT_DUTY, 8'd26);
    lock_within(COLD_LIMIT_PS, elapsed);
    if (elapsed < 0.0) fail("no new lock within 3 us of raising the limit");
    else note($sformatf("lock fell and returned %0.3f us after the limit was raised", elapsed / 1.0e6));
  endtask

  // Read loss of lock with lock high
  task automatic expect_loss(input logic expected, input string label);
    logic [7:0] status;
    read_register(STATUS, status);
    note($sformatf("STATUS 0x%02h %s", status, label));
    if (!status[LOCK]) fail($sformatf("STATUS does not read lock %s", label));
    if (status[LOSS] !== expected)
      fail($sformatf("loss of lock reads %b %s, expected %b", status[LOSS], label, expected));
  endtask

  // Lower one limit under a stored reading after lock and time the fall of lock
  task automatic lower_limit(input logic quadrature, input logic monitor, input logic last);
    logic [7:0] status, reset_limit;
    logic [6:0] address;
    int biggest;
    real changed_ps, fell_ps, elapsed;
    address = quadrature ? LIMIT_QUAD : LIMIT_DUTY;
    reset_limit = quadrature ? 8'd32 : 8'd26;
    biggest = largest(quadrature);
    if (biggest == 0) begin
      fail("every stored reading is 0, so no limit lies below one");
      return;
    end

    // Write the limit and time the fall of lock against the limit taking effect
    changed_ps = -1.0;
    fell_ps = -2.0;
    fork
      begin
        if (quadrature) @(`LOGIC.limit_quad_ring); else @(`LOGIC.limit_duty_ring);
        changed_ps = $realtime;
      end
      begin
        @(negedge lock);
        fell_ps = $realtime;
      end
      write_register(address, 8'(biggest - 1));
    join_any
    #100000.0;
    disable fork;
    note($sformatf("limit %0d written under a reading of %0d, took effect at %0.4f us, lock fell at %0.4f us",
                   biggest - 1, biggest, changed_ps / 1.0e6, fell_ps / 1.0e6));
    if (fell_ps != changed_ps) fail("lock did not fall in the clk_ring cycle in which the limit took effect");
    read_register(STATUS, status);
    if (!status[LOSS]) fail("loss of lock is not set");
    if (!status[OUT_OF_LIMIT]) fail("monitor out of limit is not set");

    // With the monitor off lock stays low through the new calibration, and returns once the limit is raised
    if (!monitor) begin
      wait_lock($realtime - start_ps + 3.0e6, elapsed);
      if (elapsed >= 0.0) fail("lock rose with the monitor off and a reading over the limit");
      write_register(address, reset_limit);
      wait_lock($realtime - start_ps + 0.1e6, elapsed);
      if (elapsed < 0.0) fail("lock did not return within 0.1 us of raising the limit");
    end else begin
      write_register(address, reset_limit);
      if (!last) begin
        wait_lock($realtime - start_ps + 4.0e6, elapsed);
        if (elapsed < 0.0) fail("lock did not return within 4 us of raising the limit");
        else note($sformatf("lock returned %0.3f us after reset release", elapsed / 1.0e6));
        hold_lock(0.1e6, "0.1 us after the new lock");
      end
    end
  endtask

  // Write CTRL and wait for lock, whether or not the write restarts calibration
  task automatic control_then_lock(input logic [7:0] value);
    real elapsed;
    write_register(CTRL, value);
    #0.2e6;
    lock_within(COLD_LIMIT_PS, elapsed);
    if (elapsed < 0.0) fail($sformatf("no lock within 3.2 us of writing CTRL 0x%02h", value));
  endtask

  function automatic string quad_text();
    return $sformatf("%0d %0d %0d %0d", $signed(`LOGIC.quad_readings[7:0]), $signed(`LOGIC.quad_readings[15:8]),
                     $signed(`LOGIC.quad_readings[23:16]), $signed(`LOGIC.quad_readings[31:24]));
  endfunction

  // With the monitor off, a restart clears the loss of lock that the enable change set
  task automatic limit_duty(input logic monitor);
    begin_case({"limit_duty_monitor_", monitor ? "on" : "off"});
    cold_start(8.0);
    if (lock_ps >= 0.0 && !monitor) begin
      control_then_lock(8'h31);
      control_then_lock(8'h33);
    end
    if (lock === 1'b1) lower_limit(1'b0, monitor, 1'b0);
    end_case();
  endtask

  // I-to-Q centre error in the stored quadrature readings, in their units
  function automatic real centre_units();
    return (real'($signed(`LOGIC.quad_readings[7:0])) - real'($signed(`LOGIC.quad_readings[15:8]))
            + real'($signed(`LOGIC.quad_readings[23:16])) - real'($signed(`LOGIC.quad_readings[31:24]))) / 4.0;
  endfunction

  // Hold the outputs 3 ps from quadrature and let the monitor read them twice
  task automatic limit_quad(input logic monitor);
    real unit_s, settled;
    begin_case({"limit_quad_monitor_", monitor ? "on" : "off"});
    if (!monitor) cold_start(8.0);
    if (lock !== 1'b1) begin
      fail("no lock to start from");
    end else begin
      write_register(CTRL, 8'h61);
      wait (dut.qhold === 1'b1);
      repeat (2) @(posedge `LOGIC.mon_pass_done);

      // Step vq from the held residual to 3 ps of centre error. The residual is the pump's offset current
      // plus the point of vq's ripple at which qhold froze it, and a plain 3 ps step would add it to the offset.
      unit_s = 2.0 / forwarded_hz / 2048.0;
      settled = centre_units();
      dut.pump.vq = dut.pump.vq + (QUAD_STEP_S - settled * unit_s) / dut.pump.SKEW_GAIN_S_PER_V;
      note($sformatf("centre error %0.2f ps with vq held, readings %s, vq stepped %0.1f mV to hold 3 ps",
                     settled * unit_s * 1.0e12, quad_text(), (QUAD_STEP_S - settled * unit_s) / dut.pump.SKEW_GAIN_S_PER_V * 1.0e3));
      repeat (2) @(posedge `LOGIC.mon_pass_done);
      note({"quadrature held 3 ps off, quadrature readings ", quad_text()});
      if (lock !== 1'b1) fail("lock fell with the quadrature held 3 ps off");
      if (!monitor && lock === 1'b1) begin
        control_then_lock(8'h21);
        control_then_lock(8'h23);
        note({"monitor off, quadrature readings kept at ", quad_text()});
      end
      if (lock === 1'b1) lower_limit(1'b1, monitor, 1'b1);
    end
    end_case();
  endtask

  // Pulse the model ring's stop input, which drops it into its common-mode state
  task automatic stop_ring(output real stopped_ps);
    stopped_ps = $realtime;
    ring_stop = 1'b1;
    #1000.0;
    ring_stop = 1'b0;
  endtask

  // Wait for the next kick and its end, up to a limit from now
  task automatic next_kick(input int kicks_before, input real limit_ps, output logic seen);
    fork
      wait (kicks > kicks_before && dut.kick === 1'b0);
      #(limit_ps);
    join_any
    disable fork;
    seen = kicks > kicks_before && dut.kick === 1'b0;
  endtask

  task automatic note_kick(input real stopped_ps);
    note($sformatf("kick %0.1f ns after the stop, %0d clk_ref cycles after the last clk_ring toggle, held %0d clk_ref cycles",
                   (kick_rose_ps - stopped_ps) / 1.0e3, ref_before_kick, kick_width));
    if (ref_before_kick < 64) fail($sformatf("kick rose after only %0d clk_ref cycles without a clk_ring toggle",
                                             ref_before_kick));
    if (kick_width != 32) fail($sformatf("kick held %0d clk_ref cycles, not 32", kick_width));
  endtask

  // Stop the ring after lock, and relock after the kick
  task automatic stop_and_relock();
    logic [7:0] status;
    logic seen;
    real stopped_ps, elapsed;
    int kicks_before, falls_before, qrst_before;
    kicks_before = kicks;
    falls_before = lock_falls;
    qrst_before = qrst_low_in_kick;
    stop_ring(stopped_ps);
    next_kick(kicks_before, 1.0e6, seen);
    if (!seen) begin
      fail($sformatf("no kick within 1 us of the ring stopping, lock %b", lock));
      return;
    end
    note_kick(stopped_ps);
    if (lock_falls == falls_before) fail("lock did not fall while the ring was stopped");
    else begin
      note($sformatf("lock fell %0.1f ns after the stop", (lock_fell_ps - stopped_ps) / 1.0e3));
      if (lock_fell_ps > kick_rose_ps) fail("lock fell only after the kick");
    end
    if (qrst_low_in_kick != qrst_before) fail("qrst was low during the kick");

    // A restart is a cold start from the kick's end
    lock_within(COLD_LIMIT_PS, elapsed);
    if (elapsed < 0.0) begin
      fail("no new lock within 3 us of the kick's end");
      return;
    end
    note($sformatf("new lock %0.3f us after the stop, %0.3f us after the kick's end", ($realtime - stopped_ps) / 1.0e6,
                   elapsed / 1.0e6));
    hold_lock(0.1e6, "0.1 us after the new lock");
    read_register(STATUS, status);
    note($sformatf("STATUS 0x%02h after the new lock", status));
    if (!status[LOCK]) fail("STATUS does not read lock");
    if (!status[RING_STOPPED]) fail("the ring-stopped bit is not set");
    if (status[BAND_FAIL] || status[DUTY_FAIL]) fail("a fail bit is set");
  endtask

  // Stop the ring after lock, then again after the kick's restart and before the new lock
  task automatic stop_twice();
    logic [7:0] status;
    logic [6:0] range_before;
    logic [14:0] band_before;
    logic seen;
    real stopped_ps;
    int kicks_before;
    kicks_before = kicks;
    stop_ring(stopped_ps);
    next_kick(kicks_before, 1.0e6, seen);
    if (!seen) begin
      fail("no kick within 1 us of the first stop");
      return;
    end
    note_kick(stopped_ps);
    #0.3e6;
    if (lock === 1'b1) begin
      fail("lock returned within 0.3 us of the kick, before the second stop");
      return;
    end
    stop_ring(stopped_ps);
    note($sformatf("second stop %0.3f us after the first kick's end", (stopped_ps - kick_fell_ps) / 1.0e6));

    // Ring fail may come with or without a second kick, and calibration must then stay stopped with lock low
    #1.0e6;
    note($sformatf("%0d kicks in the microsecond after the second stop", kicks - kicks_before - 1));
    if (kicks > kicks_before + 2) fail($sformatf("%0d kicks after the first stop", kicks - kicks_before));
    kicks_before = kicks;
    range_before = dut.range_t;
    band_before = dut.band_t;
    fork
      @(posedge lock);
      #2.0e6;
    join_any
    disable fork;
    read_register(STATUS, status);
    note($sformatf("STATUS 0x%02h 3 us after the second stop", status));
    if (lock !== 1'b0 || status[LOCK]) fail("lock rose after the second stop");
    if (kicks != kicks_before) fail($sformatf("%0d more kicks from 1 to 3 us after the second stop", kicks - kicks_before));
    if (dut.range_t !== range_before || dut.band_t !== band_before)
      fail("the range or band moved from 1 to 3 us after the second stop, so calibration did not stop");
    if (!status[RING_STOPPED]) fail("the ring-stopped bit is not set");
    if (status[BUSY]) fail("STATUS reads busy, so calibration did not stop");
  endtask

  // A 200 ns gap in the forwarded clock during the band search or the injection check
  task automatic gap_during(input logic check);
    real gap_ps, elapsed;
    int fails_before;
    forwarded_hz = 8.0e9;
    fails_before = band_fail_rises;
    start();
    fork
      if (check) wait (`LOGIC.u_check.state == 2);
      else wait (`LOGIC.u_search.state == 2);
      #(COLD_LIMIT_PS);
    join_any
    disable fork;
    if (check ? `LOGIC.u_check.state != 2 : `LOGIC.u_search.state != 2) begin
      fail($sformatf("the %s never began", check ? "injection check's count" : "band search"));
      return;
    end
    #(check ? 100000.0 : 50000.0);
    gap_ps = $realtime;
    clock_stop = 1'b1;
    #200000.0;
    clock_stop = 1'b0;
    note($sformatf("clock stopped %0.3f us after reset release for 0.2 us", (gap_ps - start_ps) / 1.0e6));
    lock_within(COLD_LIMIT_PS, elapsed);
    if (band_fail_rises != fails_before) fail("band fail rose");
    if (elapsed < 0.0) begin
      fail($sformatf("no lock within 3 us of the clock's return (range %0d, band %0d)", range_code(), band_code()));
      return;
    end
    note($sformatf("lock %0.3f us after the clock returned, retried %0d", elapsed / 1.0e6,
                   `LOGIC.u_sequencer.retried));
    hold_lock(0.2e6, "0.2 us after lock");
    check_locked_status();
  endtask

  // Change one CTRL enable after lock, which must restart calibration with loss of lock, then relock
  task automatic change_after_lock(input logic [7:0] changed, input string label);
    logic [7:0] status;
    real written_ps, elapsed;
    int falls_before, restarts_before;
    if (lock !== 1'b1) begin
      fail("no lock to start from");
      return;
    end
    falls_before = lock_falls;
    restarts_before = injen_falls;
    write_register(CTRL, changed);
    written_ps = last_edge_ps;
    #0.2e6;
    if (lock_falls == falls_before) fail($sformatf("lock did not fall within 0.2 us of %s", label));
    else note($sformatf("lock fell %0.1f ns after %s", (lock_fell_ps - written_ps) / 1.0e3, label));
    if (injen_falls == restarts_before) fail("calibration did not restart");
    lock_within(COLD_LIMIT_PS, elapsed);
    if (elapsed < 0.0) begin
      fail($sformatf("no new lock within 3.2 us of %s", label));
      return;
    end
    note($sformatf("new lock %0.3f us after %s", ($realtime - written_ps) / 1.0e6, label));
    hold_lock(0.1e6, "0.1 us after the new lock");
    read_register(STATUS, status);
    note($sformatf("STATUS 0x%02h after the new lock", status));
    if (!status[LOCK]) fail("STATUS does not read lock");
    if (!status[LOSS]) fail("loss of lock is not set");
    if (status[BAND_FAIL] || status[DUTY_FAIL] || status[OUT_OF_LIMIT]) fail("a fail bit is set");
  endtask

  // Return CTRL to its reset value with a restart, which clears loss of lock
  task automatic restore_control();
    real elapsed;
    write_register(CTRL, 8'h73);
    #0.1e6;
    lock_within(COLD_LIMIT_PS, elapsed);
    if (elapsed < 0.0) fail("no lock within 3 us of restoring CTRL");
  endtask

  // Store the trims in use as the forced ones
  task automatic keep_trims();
    logic [7:0] value;
    for (int k = 0; k < 8; k++) begin
      read_register(TRIM_FIRST + 7'(k), value);
      write_register(TRIM_FIRST + 7'(k), value);
    end
  endtask

  // Write force trim so that it takes effect while the duty search waits on a decision
  logic duty_deciding;
  logic [3:0] duty_asking;
  assign duty_asking = {`LOGIC.u_duty.g_phase[3].is_asking, `LOGIC.u_duty.g_phase[2].is_asking,
                        `LOGIC.u_duty.g_phase[1].is_asking, `LOGIC.u_duty.g_phase[0].is_asking};
  assign duty_deciding = duty_asking != 0;

  task automatic force_trim_in_decision(input int decision);
    logic [7:0] ignored;
    logic [15:0] bits;
    bits = {1'b0, CTRL, 8'h79};
    take_port();
    cs_n = 1'b0;
    #(SCLK_HALF_PS);
    shift_bits(bits, 15, 1, ignored);
    repeat (decision) @(posedge duty_deciding);
    shift_bits(bits, 0, 0, ignored);
    close_frame();
  endtask

  // Clock midway, by frequency ratio, between a band's centre and its neighbour's
  function automatic real centre_hz(input int r, input int b);
    return 2.0 * dut.core.free_running_hz(r, b) * (1.0 + dut.core.injection_shift(r, b));
  endfunction

  // The band pair of one range around the clock
  int between_band, between_other;

  task automatic between_centres(input real near_ghz, input int r, output real ghz, output string pair);
    real error, best, candidate;
    int b, other;
    best = 1.0e9;
    for (int bb = 0; bb < 16; bb++) begin
      error = $ln(centre_hz(r, bb) / (near_ghz * 1.0e9));
      if (error < 0.0) error = -error;
      if (error < best) begin
        best = error;
        b = bb;
      end
    end

    // Take the neighbour whose midpoint is nearest the aim and inside 7.2 to 8.8 GHz
    best = 1.0e9;
    other = b;
    ghz = 0.0;
    for (int neighbour = b - 1; neighbour <= b + 1; neighbour += 2)
      if (neighbour >= 0 && neighbour <= 15) begin
        candidate = $sqrt(centre_hz(r, b) * centre_hz(r, neighbour)) * 1.0e-9;
        error = candidate > near_ghz ? candidate - near_ghz : near_ghz - candidate;
        if (candidate >= 7.2 && candidate <= 8.8 && error < best) begin
          best = error;
          other = neighbour;
          ghz = candidate;
        end
      end
    pair = $sformatf("range %0d bands %0d and %0d at %0.4f and %0.4f GHz", r, b, other, centre_hz(r, b) * 1.0e-9,
                     centre_hz(r, other) * 1.0e-9);
    between_band = b;
    between_other = other;
  endtask

  // Band and range nearest the clock, for the forced-band phase sweep
  task automatic nearest_state(input real ghz, output logic [6:0] state);
    real error, best;
    best = 1.0e9;
    state = '0;
    for (int r = 0; r < 8; r++)
      for (int b = 0; b < 16; b++) begin
        error = dut.core.free_running_hz(r, b) * (1.0 + dut.core.injection_shift(r, b)) / (ghz * 0.5e9) - 1.0;
        if (error < 0.0) error = -error;
        if (error < best) begin
          best = error;
          state = {3'(r), 4'(b)};
        end
      end
  endtask

  // Start the clock at a new phase, force the nearest band and run the count check alone
  task automatic phase_step(input int step);
    logic [6:0] state;
    logic [7:0] status;
    real elapsed;
    begin_case($sformatf("phase_%0d", step));
    nearest_state(8.0, state);
    clock_stop = 1'b1;
    rst_n = 1'b0;
    #(20000.0 + step * (2.0 + 1.0 / 8.0) * 125.0);
    clock_stop = 1'b0;
    #5000.0;
    rst_n = 1'b1;
    start_ps = $realtime;
    write_register(BAND, {1'b0, state});
    write_register(CTRL, 8'h1F);
    wait_lock(1.5e6, elapsed);
    read_register(STATUS, status);
    if (elapsed < 0.0) fail($sformatf("no lock within 1.5 us in forced range %0d band %0d, STATUS 0x%02h",
                                      state[6:4], state[3:0], status));
    else note($sformatf("forced range %0d band %0d, lock %0.3f us after reset release", state[6:4], state[3:0],
                        elapsed / 1.0e6));
    if (status[BAND_FAIL]) fail("the count check failed");
    end_case();
  endtask

  // A forwarded clock at least the given one, and 3% of the centre above the kept band's lock range
  function automatic real beyond_lock(input real at_least_hz);
    int range_now, band_now;
    real centre, edge_hz;
    range_now = range_code();
    band_now = band_code();
    centre = dut.core.free_running_hz(range_now, band_now) * (1.0 + dut.core.injection_shift(range_now, band_now));
    edge_hz = 2.0 * centre * (1.0 + dut.core.lock_half_range(range_now, band_now) + 0.03);
    return edge_hz > at_least_hz ? edge_hz : at_least_hz;
  endfunction

  // Detune that puts the ring just fast of its lock range, half a band step out
  function automatic real retry_detune();
    int range_now, band_now;
    real centre, target, half_range, step;
    range_now = range_code();
    band_now = band_code();
    centre = dut.core.free_running_hz(range_now, band_now) * (1.0 + dut.core.injection_shift(range_now, band_now));
    target = forwarded_hz / 2.0;
    half_range = dut.core.lock_half_range(range_now, band_now);
    step = band_now < 15 ? dut.core.free_running_hz(range_now, band_now)
                           / dut.core.free_running_hz(range_now, band_now + 1) - 1.0
                         : 0.054;
    return target * (1.0 + half_range + step / 2.0) / centre - 1.0;
  endfunction

  // Band trials of the search, as band:error over each window, and the time the search ended
  string trials;
  real search_done_ps = -1.0;

  always @(posedge `LOGIC.u_search.done) search_done_ps = $realtime;

  always @(negedge clk_ring)
    if (`LOGIC.u_search.window_end && (`LOGIC.u_search.state == 2 || `LOGIC.u_search.state == 3))
      if (`LOGIC.u_search.straddle)
        trials = {trials, $sformatf(" %0d:%0d/128", `LOGIC.u_search.band, `LOGIC.u_search.error_long)};
      else trials = {trials, $sformatf(" %0d:%0d", `LOGIC.u_search.band, `LOGIC.u_search.error)};

  // Cold starts every 0.1 GHz over the range, each to lock, at the corner whose parameters the image holds
  task automatic sweep(input string corner);
    real ghz, offset, distance, worst, worst_ghz, latest_ps, latest_ghz;
    int misses;
    string locked;
    worst = -1.0;
    worst_ghz = 0.0;
    latest_ps = -1.0;
    latest_ghz = 0.0;
    misses = 0;
    for (int k = 72; k <= 88; k++) begin
      ghz = k / 10.0;
      begin_case($sformatf("sweep_%s_%0dg%0d", corner, k / 10, k % 10));
      forwarded_hz = ghz * 1.0e9;
      trials = "";
      start();
      search_done_ps = -1.0;
      wait_lock(COLD_LIMIT_PS, lock_ps);
      offset = -100.0 * $ln(forwarded_hz / centre_hz(range_code(), band_code()));
      distance = offset < 0.0 ? -offset : offset;
      locked = "no lock";
      if (lock_ps >= 0.0) locked = $sformatf("search %0.3f us, lock %0.3f us", (search_done_ps - start_ps) / 1.0e6,
                                             lock_ps / 1.0e6);
      note($sformatf("%0.1f GHz: range %0d band %0d, %+0.2f%% from the clock, %s, retried %0d, trials%s", ghz,
                     range_code(), band_code(), offset, locked, `LOGIC.u_sequencer.retried, trials));
      if (lock_ps < 0.0) fail($sformatf("no lock within 3 us at %0.1f GHz", ghz));
      else #20000.0;
      if (lock_ps > latest_ps) begin
        latest_ps = lock_ps;
        latest_ghz = ghz;
      end
      if (distance > 100.0 * NEAREST_LIMIT) begin
        misses++;
        fail($sformatf("the band in use is %0.2f%% from the clock, more than %0.1f%%", distance,
                       100.0 * NEAREST_LIMIT));
      end
      if (distance > worst) begin
        worst = distance;
        worst_ghz = ghz;
      end
      end_case();
    end
    note($sformatf("sweep %s: worst band %0.2f%% from the clock at %0.1f GHz, %0d clocks beyond %0.1f%%, latest lock %0.3f us at %0.1f GHz",
                   corner, worst, worst_ghz, misses, 100.0 * NEAREST_LIMIT, latest_ps / 1.0e6, latest_ghz));
  endtask

  // A pair of bands that straddles the clock with neither locked, the nearer one fast or slow. The model's lock
  // range is narrowed to a tenth of the pair's step, so the clock, 0.35 of a step from the nearer band, lies in
  // the gap between the two bands' lock ranges.
  real straddle_half;

  task automatic straddle(input logic nearer_fast);
    int r, b, picked, nearer;
    real fast_hz, slow_hz;
    begin_case(nearer_fast ? "straddle_nearer_fast" : "straddle_nearer_slow");
    forwarded_hz = 8.0e9;
    trials = "";
    start();
    fork
      wait (`LOGIC.u_search.state == 2);
      #(COLD_LIMIT_PS);
    join_any
    disable fork;
    if (`LOGIC.u_search.state != 2) begin
      fail("the band search never began");
      end_case();
      return;
    end

    // Put the clock 35% of the way from the nearer band of the pair around 8 GHz in the range found
    r = `LOGIC.u_search.range_code;
    b = 0;
    for (int k = 0; k < 15; k++) if (centre_hz(r, k) >= 8.0e9) b = k;
    fast_hz = centre_hz(r, b);
    slow_hz = centre_hz(r, b + 1);
    forwarded_hz = nearer_fast ? $exp(0.65 * $ln(fast_hz) + 0.35 * $ln(slow_hz))
                               : $exp(0.35 * $ln(fast_hz) + 0.65 * $ln(slow_hz));
    nearer = nearer_fast ? b : b + 1;
    straddle_half = 0.1 * $ln(fast_hz / slow_hz);
    force dut.core.state_half = straddle_half;
    note($sformatf("range %0d bands %0d and %0d at %0.4f and %0.4f GHz, clock %0.4f GHz, lock half range %0.2f%%", r, b,
                   b + 1, fast_hz * 1.0e-9, slow_hz * 1.0e-9, forwarded_hz * 1.0e-9, 100.0 * straddle_half));
    fork
      @(posedge `LOGIC.u_search.done);
      #(COLD_LIMIT_PS);
    join_any
    disable fork;
    picked = `LOGIC.u_search.band;
    release dut.core.state_half;
    dut.core.state_half = dut.core.lock_half_range(range_code(), band_code());
    note($sformatf("search done %b in band %0d, trials%s", `LOGIC.u_search.done, picked, trials));
    if (`LOGIC.u_search.done !== 1'b1) fail("the band search did not end within 3 us");
    else if (!`LOGIC.u_search.have_long_top || !`LOGIC.u_search.have_long_above)
      fail("the pair was not compared over the longer window");
    else if (picked != nearer) fail($sformatf("the search picked band %0d, not the nearer band %0d", picked, nearer));
    end_case();
  endtask

  // Mean, lowest and highest vq of each clk_ring cycle while sampling
  real vq_means [$], vq_lows [$], vq_highs [$];
  real vq_sum = 0.0, vq_low = 1.0e9, vq_high = -1.0e9;
  int vq_samples = 0, qhold_falls = 0;
  logic vq_sampling = 1'b0;

  always @(negedge dut.qhold) qhold_falls++;

  // Sample on an odd grid against the 125 ps ripple, so the mean does not alias
  initial forever begin
    wait (vq_sampling === 1'b1);
    while (vq_sampling === 1'b1) begin
      vq_sum += vq;
      vq_samples++;
      if (vq < vq_low) vq_low = vq;
      if (vq > vq_high) vq_high = vq;
      #9.7;
    end
  end

  always @(posedge clk_ring)
    if (vq_sampling === 1'b1 && vq_samples > 0) begin
      vq_means.push_back(vq_sum / vq_samples);
      vq_lows.push_back(vq_low);
      vq_highs.push_back(vq_high);
      vq_sum = 0.0;
      vq_samples = 0;
      vq_low = 1.0e9;
      vq_high = -1.0e9;
    end

  task automatic sample_vq();
    vq_means.delete();
    vq_lows.delete();
    vq_highs.delete();
    vq_sum = 0.0;
    vq_samples = 0;
    vq_low = 1.0e9;
    vq_high = -1.0e9;
    vq_sampling = 1'b1;
  endtask

  // Mean and spread of vq over the cycles from first to last, counted back from the latest
  task automatic vq_window(input int first, input int last, output real mean, output real low, output real high);
    int size;
    size = vq_means.size();
    mean = 0.0;
    low = 1.0e9;
    high = -1.0e9;
    for (int k = size - first; k <= size - last; k++) begin
      mean += vq_means[k] / (first - last + 1);
      if (vq_lows[k] < low) low = vq_lows[k];
      if (vq_highs[k] > high) high = vq_highs[k];
    end
  endtask

  // Quadrature loop disabled: the pump settles through the injection check, then qhold keeps vq there
  task automatic quad_loop_off();
    real released, earlier, settled, low, high, held, kept, running, ignored;
    int falls_before;
    logic [7:0] status;
    begin_case("quad_loop_off");
    forwarded_hz = 8.0e9;
    start();
    write_register(CTRL, 8'h61);
    fork
      wait (`LOGIC.u_check.state != 0 && dut.qhold === 1'b0);
      #(COLD_LIMIT_PS);
    join_any
    disable fork;
    if (dut.qhold !== 1'b0) begin
      fail("the check never released the pump");
      end_case();
      return;
    end

    // Start the pump away from vref, as the qdelay cells' mismatch leaves vref away from the null
    dut.pump.vq = vq + VQ_DISPLACED_V;
    released = vq;
    note($sformatf("pump released %0.3f us after reset release, vq moved to %0.4f V", ($realtime - start_ps) / 1.0e6,
                   released));
    sample_vq();
    fork
      @(posedge dut.qhold);
      #(COLD_LIMIT_PS);
    join_any
    disable fork;
    if (dut.qhold !== 1'b1) begin
      vq_sampling = 1'b0;
      fail("qhold did not rise within 3 us of the pump's release");
      end_case();
      return;
    end
    held = vq;
    note($sformatf("qhold rose %0.3f us after reset release, sequencer state %0d, check state %0d",
                   ($realtime - start_ps) / 1.0e6, `LOGIC.u_sequencer.state, `LOGIC.u_check.state));
    if (`LOGIC.u_sequencer.state != 4 || `LOGIC.u_check.state != 4)
      fail("qhold rose before the check passed");
    if (vq_means.size() < 64) fail($sformatf("the pump ran only %0d clk_ring cycles", vq_means.size()));
    else begin
      vq_window(64, 33, earlier, ignored, ignored);
      vq_window(32, 1, settled, low, high);
      note($sformatf("vq settled at %0.4f V (%0.4f V 32 cycles earlier, %0.4f to %0.4f V over the last 32), held at %0.4f V",
                     settled, earlier, low, high, held));
      if (earlier - settled > VQ_SETTLED_V || settled - earlier > VQ_SETTLED_V)
        fail($sformatf("vq was still moving %0.1f mV in 32 cycles when qhold rose", 1.0e3 * (settled - earlier)));

      // Allow 0.1 mV beyond the swing, since qhold freezes a ripple corner of the cycle in progress, which the
      // completed cycles do not hold, and vq still creeps by microvolts a cycle
      if (held < low - VQ_KEPT_V || held > high + VQ_KEPT_V)
        fail($sformatf("vq held %0.3f mV outside its last 32 cycles' swing",
                       1.0e3 * (held < low ? low - held : held - high)));
    end

    // Lock, then vq must not move for 1 us with qhold high
    falls_before = qhold_falls;
    wait_lock(COLD_LIMIT_PS, lock_ps);
    if (lock_ps < 0.0) fail("no lock within 3 us with the quadrature loop disabled");
    else note($sformatf("lock %0.3f us after reset release", lock_ps / 1.0e6));
    hold_lock(1.0e6, "1 us with vq held");
    kept = vq;
    note($sformatf("vq %0.4f V 1 us after lock, quadrature readings %s", kept, quad_text()));
    if (qhold_falls != falls_before) fail("qhold fell with the loop disabled");
    if (kept - held > VQ_KEPT_V || held - kept > VQ_KEPT_V)
      fail($sformatf("vq moved %0.2f mV while held", 1.0e3 * (kept - held)));
    read_register(STATUS, status);
    if (status !== 8'h01) fail($sformatf("STATUS 0x%02h is not lock alone", status));

    // Enable the loop again: it runs from where it was held and stays there
    write_register(CTRL, 8'h71);
    hold_lock(0.3e6, "0.3 us with the loop enabled again");
    vq_window(64, 1, running, low, high);
    vq_sampling = 1'b0;
    note($sformatf("vq %0.4f V with the loop enabled again (%0.4f to %0.4f V), %+0.2f mV from where it settled",
                   running, low, high, 1.0e3 * (running - settled)));
    if (dut.qhold !== 1'b0) fail("qhold stayed high with the loop enabled");
    if (running - settled > VQ_SETTLED_V || settled - running > VQ_SETTLED_V)
      fail("the running loop's vq is not where the disabled loop settled");
    end_case();
  endtask
`endif

  // Register port: reset values, then every writable register written and read back
  task automatic registers();
    logic [7:0] value, expected;
    rst_n = 1'b0;
    #10000.0;
    rst_n = 1'b1;
    #20000.0;

    // Reset values, with the calibration held still where the bench owns the clocks
    for (int address = 0; address < 24; address++) begin
      read_register(7'(address), value);
      case (address)
        0: expected = 8'h71;
        1: expected = STATUS_RESET;
        2: expected = 8'h0F;
        3, 4, 5, 6, 7, 8, 9, 10: expected = 8'd16;
        19: expected = 8'd26;
        20: expected = 8'd32;
        default: expected = 8'h00;
      endcase
      if (address == 1) note($sformatf("STATUS reads 0x%02h after reset with the clocks stopped", value));
      if (value !== expected) begin
        fail($sformatf("register 0x%02h reads 0x%02h after reset, expected 0x%02h", 8'(address), value, expected));
      end
    end
`ifdef BARE
    // Calibration starts once the clocks run, so STATUS reads busy alone
    clocks_on = 1'b1;
    #6000.0;
    read_register(STATUS, value);
    note($sformatf("STATUS reads 0x%02h with the clocks running", value));
    if (value !== STATUS_RESET)
      fail($sformatf("STATUS reads 0x%02h with the clocks running, expected 0x%02h", value, STATUS_RESET));
    #14000.0;
`endif

    // Limits, both patterns
    for (int k = 0; k < 2; k++) begin
      write_register(LIMIT_DUTY, k ? 8'hAA : 8'h55);
      write_register(LIMIT_QUAD, k ? 8'h55 : 8'hAA);
      read_register(LIMIT_DUTY, value);
      if (value !== (k ? 8'hAA : 8'h55)) fail($sformatf("LIMIT_DUTY reads 0x%02h", value));
      read_register(LIMIT_QUAD, value);
      if (value !== (k ? 8'h55 : 8'hAA)) fail($sformatf("LIMIT_QUAD reads 0x%02h", value));
      if (`LOGIC.limit_duty_ring !== (k ? 8'hAA : 8'h55)) fail("LIMIT_DUTY did not reach the clk_ring domain");
    end

    // CTRL with force band and force trim, restart reads 0
    write_register(CTRL, 8'h7F);
    read_register(CTRL, value);
    if (value !== 8'h7D) fail($sformatf("CTRL reads 0x%02h after writing 0x7F, expected 0x7D", value));

    // BAND and trims as forced
    write_register(BAND, 8'h5A);
    for (int k = 0; k < 8; k++) write_register(TRIM_FIRST + 7'(k), 8'(3 * k + 5));
    #20000.0;
    read_register(BAND, value);
    if (value !== 8'h5A) fail($sformatf("BAND reads 0x%02h after writing 0x5A with force band", value));
    for (int k = 0; k < 8; k++) begin
      read_register(TRIM_FIRST + 7'(k), value);
      if (value !== 8'(3 * k + 5)) fail($sformatf("trim register 0x%02h reads 0x%02h", 8'(TRIM_FIRST) + 8'(k), value));
    end
`ifdef BARE
    if (range_t !== 7'b0011111 || band_t !== 15'b000001111111111)
      fail($sformatf("range_t %b band_t %b do not show the forced range 5 and band 10", range_t, band_t));
    for (int p = 0; p < 4; p++)
      if (trim_rise[5*p +: 5] !== 5'(6 * p + 5) || trim_fall[5*p +: 5] !== 5'(6 * p + 8))
        fail($sformatf("phase %0d trims %0d and %0d are not the forced ones", p, trim_rise[5*p +: 5],
                       trim_fall[5*p +: 5]));
`endif

    // Read-only and unused addresses ignore writes
    write_register(STATUS, 8'hFF);
    write_register(MON_FIRST, 8'h7F);
    write_register(7'h40, 8'hFF);
    read_register(MON_FIRST, value);
    if (value !== 8'h00) fail($sformatf("MON_DUTY_I reads 0x%02h after a write", value));
    read_register(7'h40, value);
    if (value !== 8'h00) fail($sformatf("address 0x40 reads 0x%02h", value));

    // Enable off and on again
    write_register(CTRL, 8'h70);
    read_register(CTRL, value);
    if (value !== 8'h70) fail($sformatf("CTRL reads 0x%02h after clearing enable", value));
`ifdef BARE
    if (enable !== 1'b0) fail("enable did not fall");
`endif
    write_register(CTRL, 8'h71);
    read_register(CTRL, value);
    if (value !== 8'h71) fail($sformatf("CTRL reads 0x%02h after setting enable", value));
  endtask

  // Run the cases named on the command line
  initial begin
    forwarded_hz = 8.0e9;
    drift_per_us = 0.0;
    comparator_offset_v = 0.0;
    ring_detune = 0.0;
    clock_stop = 1'b0;
    ring_stop = 1'b0;
    rst_n = 1'b1;
    sclk = 1'b0;
    cs_n = 1'b1;
    mosi = 1'b0;
    lock_ps = -1.0;
    if (!$value$plusargs("run=%s", run_name)) begin
      $display("logic_tb: error: no +run given");
      $finish;
    end
    $display("logic_tb: run %s", run_name);

    if (run_name == "registers") begin
      begin_case("registers");
      registers();
      end_case();
    end
`ifndef BARE
    else if (run_name == "cold_7g2") begin
      begin_case("cold_7g2");
      cold_start(7.2);
      end_case();
    end

    // Cold start, then the clock stops
    else if (run_name == "cold_8g0") begin
      int cycles;
      logic [7:0] status;
      begin_case("cold_8g0");
      cold_start(8.0);
      end_case();
      begin_case("clock_stop");
      if (lock !== 1'b1) begin
        fail("no lock to start from");
      end else begin
        clock_stop = 1'b1;
        cycles = 0;
        fork
          forever @(posedge clk_ring) cycles++;
          @(negedge lock);
          #200000.0;
        join_any
        disable fork;
        if (lock !== 1'b0) begin
          fail("lock stayed high 200 ns after the clock stopped");
        end else begin
          note($sformatf("lock fell %0d clk_ring cycles after the clock stopped", cycles));
          if (cycles > 8) fail("lock took more than 8 clk_ring cycles to fall");
          #100000.0;
          read_register(STATUS, status);
          if (!status[NO_CLOCK]) fail("no clock is not set");
          if (!status[LOSS]) fail("loss of lock is not set");
        end
      end
      end_case();
    end

    // Cold start, then a glide out of the lock range that must drop lock at a count of two
    else if (run_name == "cold_8g8") begin
      int fall_difference, fall_index, fall_accumulator;
      real glide_ps;
      logic [7:0] status;
      begin_case("cold_8g8");
      cold_start(8.8);
      end_case();
      begin_case("slow_beat");
      if (lock !== 1'b1) begin
        fail("no lock to start from");
      end else begin
        // Glide 8% up, or to 3% of the centre beyond the kept band's fitted lock edge if that is further
        drift_per_us = 0.02;
        forwarded_hz = beyond_lock(forwarded_hz * 1.08);
        glide_ps = $realtime;
        fork
          begin
            @(negedge lock);
            fall_difference = bench_difference();
            fall_index = ring_index;
            fall_accumulator = `LOGIC.u_check.accumulator;
          end
          #6.0e6;
        join_any
        disable fork;
        if (lock !== 1'b0) begin
          fail("lock stayed high through the glide");
        end else begin
          note($sformatf("lock fell %0.3f us into the glide, count difference %0d over %0d clk_ring cycles (accumulator %0d)",
                         ($realtime - glide_ps) / 1.0e6, fall_difference, fall_index - count_start,
                         fall_accumulator));
          if (fall_difference != 2 && fall_difference != -2)
            fail($sformatf("lock fell with the bench's count difference at %0d, not at 2 or -2", fall_difference));
          read_register(STATUS, status);
          if (!status[LOSS]) fail("loss of lock is not set");
        end
      end
      end_case();
    end

    // Cold start at 7.2 GHz that needs one retry
    else if (run_name == "retry_7g2") begin
      int band_before;
      begin_case("retry_7g2");
      band_before = -1;
      fork
        begin
          @(negedge dut.qhold);
          band_before = band_code();
          ring_detune = retry_detune();
          note($sformatf("ring detuned by %+0.4f in band %0d where the injection check starts", ring_detune,
                         band_before));
        end
      join_none
      cold_start(7.2);
      if (`LOGIC.u_sequencer.retried !== 1'b1) fail("no retry was made");
      else if (band_code() != band_before + 1) fail($sformatf("the retry moved band %0d to %0d, not one band slower",
                                                              band_before, band_code()));
      end_case();
    end

    // Clocks 10% beyond each end of the tuning span
    else if (run_name == "span") begin
      begin_case("span_high");
      out_of_span(2.0 * dut.core.free_running_hz(7, 0) * (1.0 + dut.core.injection_shift(7, 0)) * 1.1e-9);
      end_case();
      begin_case("span_low");
      out_of_span(2.0 * dut.core.free_running_hz(0, 15) * (1.0 + dut.core.injection_shift(0, 15)) / 1.1e9);
      end_case();
    end

    // Comparator offsets of each sign
    else if (run_name == "offsets") begin
      for (int sign = 1; sign >= -1; sign -= 2) begin
        if (sign > 0) begin_case("offset_3sigma_pos");
        else begin_case("offset_3sigma_neg");
        comparator_offset_v = sign * OFFSET_V;
        cold_start(8.0);
        if (lock_ps >= 0.0) begin
          measure_duty();
          for (int p = 0; p < 4; p++)
            if (duty_pct[p] < 49.5 || duty_pct[p] > 50.5)
              fail($sformatf("phase %0d duty %0.2f%% is more than 0.5%% from 50%% with a %0.0f mV offset", p,
                             duty_pct[p], comparator_offset_v * 1.0e3));
        end
        end_case();
      end
    end

    // Cold starts on a band centre and 1 to 4% off it, then a 2% drift away from the band in use
    else if (run_name == "centres") begin
      logic [6:0] state;
      real centre, aim, away;
      nearest_state(8.0, state);
      centre = centre_hz(state[6:4], state[3:0]);
      for (int k = 0; k <= 4; k++) begin
        begin_case($sformatf("centre_off_%0d", k));
        aim = centre * (1.0 + (k % 2 == 0 ? -0.01 : 0.01) * k) * 1.0e-9;
        note($sformatf("range %0d band %0d centre %0.4f GHz, clock %0.4f GHz", state[6:4], state[3:0],
                       centre * 1.0e-9, aim));
        cold_start(aim);
        end_case();
      end
      begin_case("drift_2pct");
      if (lock !== 1'b1) begin
        fail("no lock to start from");
      end else begin
        away = forwarded_hz > centre_hz(range_code(), band_code()) ? 1.02 : 0.98;
        drift_per_us = 0.01;
        forwarded_hz = forwarded_hz * away;
        note($sformatf("clock drifts to %0.4f GHz at 1%%/us", forwarded_hz * 1.0e-9));
        if (forwarded_hz < 7.2e9 || forwarded_hz > 8.8e9) fail("the drift leaves 7.2 to 8.8 GHz");
        hold_lock(2.5e6, "2% drift");
        band_distance(1'b0);
        check_locked_status();
      end
      end_case();
    end

    // Tight quadrature limit written before enable, then a comparator offset that clips the duty search
    else if (run_name == "fails") begin
      begin_case("monitor_fail");
      forwarded_hz = 8.0e9;
      start();
      write_register(CTRL, 8'h70);

      // Write a limit of 1, under every reading the loop's residual leaves (about 0.7 ps, 5 units, at tt)
      write_register(LIMIT_QUAD, 8'd1);
      write_register(CTRL, 8'h71);
      end_in_fail(OUT_OF_LIMIT, "monitor out of limit");
      note({"quadrature readings ", quad_text()});
      if (largest(1'b1) <= 1) fail("no quadrature reading lies above the limit of 1, so the case cannot fail the monitor");
      end_case();
      begin_case("duty_fail");
      comparator_offset_v = CLIPPED_OFFSET_V;
      start();
      end_in_fail(DUTY_FAIL, "duty fail");
      comparator_offset_v = 0.0;
      end_case();
    end

    // Loss of lock survives the automatic restart, and a written restart or clearing enable clears it
    else if (run_name == "loss") begin
      begin_case("loss_kept_by_relock");
      cold_start(8.0);
      if (lock === 1'b1) begin
        lose_lock();
        hold_lock(0.1e6, "0.1 us after the new lock");
        expect_loss(1'b1, "after the automatic restart");
      end
      end_case();
      begin_case("loss_cleared_by_restart");
      if (lock !== 1'b1) fail("no lock to start from");
      else begin
        restore_control();
        hold_lock(0.1e6, "0.1 us after the new lock");
        expect_loss(1'b0, "after a written restart");
      end
      end_case();
      begin_case("loss_cleared_by_enable");
      if (lock !== 1'b1) fail("no lock to start from");
      else begin
        lose_lock();
        expect_loss(1'b1, "before enable is cleared");
        write_register(CTRL, 8'h70);
        #0.1e6;
        write_register(CTRL, 8'h71);
        #0.1e6;
        begin
          real elapsed;
          lock_within(COLD_LIMIT_PS, elapsed);
          if (elapsed < 0.0) fail("no lock within 3 us of setting enable");
        end
        if (lock === 1'b1) expect_loss(1'b0, "after enable was cleared and set");
      end
      end_case();
    end

    else if (run_name == "limits_on") begin
      limit_duty(1'b1);
      limit_quad(1'b1);
    end
    else if (run_name == "limits_off_duty") limit_duty(1'b0);
    else if (run_name == "limits_off_quad") limit_quad(1'b0);

    // Ring stopped after lock, then twice before the next lock
    else if (run_name == "ring_stop") begin
      begin_case("ring_stop_relock");
      cold_start(8.0);
      if (lock === 1'b1) stop_and_relock();
      end_case();
      begin_case("ring_stop_twice");
      if (lock !== 1'b1) fail("no lock to start from");
      else stop_twice();
      end_case();
    end

    // Forwarded-clock gaps in the search and the check
    else if (run_name == "gaps") begin
      begin_case("gap_band_search");
      gap_during(1'b0);
      end_case();
      begin_case("gap_injection_check");
      gap_during(1'b1);
      end_case();
    end

    // Enables changed after lock
    else if (run_name == "enables") begin
      begin_case("enable_duty");
      cold_start(8.0);
      change_after_lock(8'h51, "clearing duty loop enable");
      restore_control();
      end_case();
      begin_case("enable_force_trim");
      if (lock === 1'b1) keep_trims();
      change_after_lock(8'h79, "setting force trim");
      restore_control();
      end_case();
      begin_case("enable_monitor");
      change_after_lock(8'h31, "clearing monitor enable");
      end_case();
    end

    // Force trim taking effect in the duty search's third decision of a restart
    else if (run_name == "force_trim_decision") begin
      real elapsed, restarted_ps;
      int passes_before;
      logic [7:0] status;
      begin_case("force_trim_decision");
      cold_start(8.0);
      if (lock === 1'b1) begin
        keep_trims();
        write_register(CTRL, 8'h73);
        restarted_ps = last_edge_ps;
        passes_before = pass_ends;
        fork
          force_trim_in_decision(3);
          begin
            @(posedge `LOGIC.force_trim);
            note($sformatf("force trim took effect %0.3f us after the restart, phases deciding %b, comparator request %b",
                           ($realtime - restarted_ps) / 1.0e6, duty_asking, `LOGIC.duty_request));
            if (!duty_deciding) fail("force trim took effect outside the duty decision");
          end
        join
        lock_within(COLD_LIMIT_PS - ($realtime - restarted_ps), elapsed);
        if (elapsed < 0.0) fail($sformatf("no lock within 3 us of the restart, %0d monitor passes ended",
                                          pass_ends - passes_before));
        else begin
          note($sformatf("lock %0.3f us after the restart, %0d monitor passes ended", ($realtime - restarted_ps) / 1.0e6,
                         pass_ends - passes_before));
          hold_lock(0.2e6, "0.2 us after lock");
          passes_before = pass_ends;
          #1.0e6;
          note($sformatf("%0d monitor passes ended in the next microsecond", pass_ends - passes_before));
          if (pass_ends == passes_before) fail("the monitor stalled");
          read_register(STATUS, status);
          note($sformatf("STATUS 0x%02h", status));
          if (status !== 8'h01) fail("STATUS is not lock alone");
        end
      end else fail("no lock to start from");
      end_case();
    end

    // Cold starts between band centres of the range that a start at the aim ends in
    else if (run_name == "between") begin
      real ghz;
      string pair;
      int picked;
      for (int k = 0; k < 4; k++) begin
        begin_case($sformatf("between_%0d", k + 1));
        ghz = k == 0 ? 7.4 : k == 1 ? 7.9 : k == 2 ? 8.3 : 8.7;
        forwarded_hz = ghz * 1.0e9;
        start();
        wait_lock(COLD_LIMIT_PS, lock_ps);
        #0.1e6;
        picked = range_code();
        note($sformatf("a start at %0.2f GHz ends in range %0d band %0d", ghz, picked, band_code()));
        between_centres(ghz, picked, ghz, pair);
        note($sformatf("%0.4f GHz, midway between %s", ghz, pair));
        if (ghz < 7.2 || ghz > 8.8) fail("no band pair has its midpoint inside 7.2 to 8.8 GHz");
        else begin
          cold_start(ghz);
          if (lock_ps >= 0.0 && range_code() == picked && band_code() != between_band && band_code() != between_other)
            fail($sformatf("calibration ended in band %0d, outside the pair", band_code()));
          if (lock_ps >= 0.0 && range_code() != picked) note($sformatf("the range moved to %0d", range_code()));
        end
        end_case();
      end
    end

    else if (run_name == "quad_off") quad_loop_off();
    else if (run_name == "straddle") begin
      straddle(1'b1);
      straddle(1'b0);
    end
    else if (run_name.len() > 6 && run_name.substr(0, 5) == "sweep_") sweep(run_name.substr(6, run_name.len() - 1));

    else if (run_name == "phases") begin
      for (int step = 0; step < 8; step++) phase_step(step);
    end
`endif
    else begin
      $display("logic_tb: error: unknown run %s", run_name);
    end
    $finish;
  end

  // Stop a run that goes on too long; a sweep makes 17 cold starts of up to 3 us
  initial begin
    string run_given;
    real limit_us;
    limit_us = $value$plusargs("run=%s", run_given) && run_given.len() > 6 && run_given.substr(0, 5) == "sweep_"
               ? 60.0 : 40.0;
    #(limit_us * 1.0e6);
    $display("logic_tb: FAIL %s: the run passed %0.0f us", name, limit_us);
    $finish;
  end

endmodule
