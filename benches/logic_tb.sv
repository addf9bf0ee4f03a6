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
  localparam int LOCK = 0, LOSS = 1, BAND_FAIL = 2, DUTY_FAIL = 3, OUT_OF_LIMIT = 4, NO_CLOCK = 5;
  localparam real SCLK_HALF_PS = 5000.0;
  localparam real COLD_LIMIT_PS = 3.0e6;
  localparam real OFFSET_V = 0.015;
  localparam real QUAD_STEP_S = 3.0e-12;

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

  // Count lock pulses of zero width
  real lock_rose_ps = -1.0;
  int glitches = 0, glitches_before;

  always @(lock) begin
    if (lock === 1'b1) lock_rose_ps = $realtime;
    else if (lock_rose_ps == $realtime) glitches++;
  end

  // Open and close one case of the run
  task automatic begin_case(input string case_name);
    name = case_name;
    failures = 0;
    reasons = "";
    assertions_before = assertion_failures;
    glitches_before = glitches;
    $display("logic_tb: case %s", name);
  endtask

  task automatic end_case();
    if (assertion_failures != assertions_before)
      fail($sformatf("%0d model assertions failed", assertion_failures - assertions_before));
    if (glitches != glitches_before) fail($sformatf("lock made %0d pulses of zero width", glitches - glitches_before));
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

  // Send one SPI frame, mode 0, MSB first
  task automatic frame(input logic read, input logic [6:0] address, input logic [7:0] data,
                       output logic [7:0] returned);
    logic [15:0] bits;
    bits = {read, address, data};
    returned = 8'h00;
    cs_n = 1'b0;
    #(SCLK_HALF_PS);
    for (int k = 15; k >= 0; k--) begin
      mosi = bits[k];
      #(SCLK_HALF_PS);
      sclk = 1'b1;
      if (k < 8) returned[k] = miso;
      #(SCLK_HALF_PS);
      sclk = 1'b0;
    end
    #(SCLK_HALF_PS);
    cs_n = 1'b1;
    #(SCLK_HALF_PS);
  endtask

  task automatic write_register(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b0, address, data, ignored);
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
    hold_lock(0.2e6, "0.2 us after lock");
    check_locked_status();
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
    if (status[LOCK] || lock !== 1'b0) fail("lock is high");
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

  task automatic limits(input logic monitor);
    string suffix;
    suffix = monitor ? "on" : "off";
    begin_case({"limit_duty_monitor_", suffix});
    cold_start(8.0);
    if (lock_ps >= 0.0 && !monitor) begin
      write_register(CTRL, 8'h31);
      #200000.0;
      if (lock !== 1'b1) fail("lock fell when the monitor was disabled");
    end
    if (lock === 1'b1) lower_limit(1'b0, monitor, 1'b0);
    end_case();
    begin_case({"limit_quad_monitor_", suffix});
    if (lock !== 1'b1) begin
      fail("no lock to start from");
    end else begin

      // Hold the quadrature loop 3 ps off and let the monitor read it twice
      write_register(CTRL, 8'h61);
      dut.pump.vq = dut.pump.vq + QUAD_STEP_S / (dut.pump.SKEW_GAIN_S_PER_V < 0.0 ? -dut.pump.SKEW_GAIN_S_PER_V
                                                                           : dut.pump.SKEW_GAIN_S_PER_V);
      repeat (2) @(posedge `LOGIC.mon_pass_done);
      if (!monitor) write_register(CTRL, 8'h21);
      note($sformatf("vq held 3 ps off, quadrature readings %0d %0d %0d %0d",
                     $signed(`LOGIC.quad_readings[7:0]), $signed(`LOGIC.quad_readings[15:8]),
                     $signed(`LOGIC.quad_readings[23:16]), $signed(`LOGIC.quad_readings[31:24])));
      if (lock !== 1'b1) fail("lock fell with vq held 3 ps off");
      else lower_limit(1'b1, monitor, 1'b1);
    end
    end_case();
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
        1: expected = value & 8'h6E;
        2: expected = 8'h0F;
        3, 4, 5, 6, 7, 8, 9, 10: expected = 8'd16;
        19: expected = 8'd26;
        20: expected = 8'd32;
        default: expected = 8'h00;
      endcase
      if (address == 1) begin
        if (value[LOSS] || value[BAND_FAIL] || value[DUTY_FAIL])
          fail($sformatf("STATUS reads 0x%02h after reset", value));
      end else if (value !== expected) begin
        fail($sformatf("register 0x%02h reads 0x%02h after reset, expected 0x%02h", 8'(address), value, expected));
      end
    end
`ifdef BARE
    clocks_on = 1'b1;
    #20000.0;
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
      int ring_edges, ref_edges;
      real glide_ps;
      logic [7:0] status;
      begin_case("cold_8g8");
      cold_start(8.8);
      end_case();
      begin_case("slow_beat");
      if (lock !== 1'b1) begin
        fail("no lock to start from");
      end else begin
        ring_edges = 0;
        ref_edges = 0;
        // Glide 8% up, or to 3% of the centre beyond the kept band's fitted lock edge if that is further
        drift_per_us = 0.02;
        forwarded_hz = beyond_lock(forwarded_hz * 1.08);
        glide_ps = $realtime;
        fork
          forever @(posedge clk_ring) ring_edges++;
          forever @(posedge clk_ref) ref_edges++;
          begin
            fork
              @(negedge lock);
              #6.0e6;
            join_any
            disable fork;
          end
        join_any
        disable fork;
        if (lock !== 1'b0) begin
          fail("lock stayed high through the glide");
        end else begin
          note($sformatf("lock fell %0.3f us into the glide, accumulator %0d, %0d clk_ref edges against %0d clk_ring",
                         ($realtime - glide_ps) / 1.0e6, `LOGIC.u_check.accumulator, ref_edges, ring_edges));
          if (`LOGIC.u_check.accumulator != 2 && `LOGIC.u_check.accumulator != -2)
            fail($sformatf("lock fell with the accumulator at %0d, not at 2 or -2", `LOGIC.u_check.accumulator));
          if (ref_edges - ring_edges < 1 && ring_edges - ref_edges < 1)
            fail("lock fell before the counts had slipped");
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
        if (sign > 0) begin_case("offset_pos");
        else begin_case("offset_neg");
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

    else if (run_name == "limits_on") limits(1'b1);
    else if (run_name == "limits_off") limits(1'b0);

    else if (run_name == "phases") begin
      for (int step = 0; step < 8; step++) phase_step(step);
    end
`endif
    else begin
      $display("logic_tb: error: unknown run %s", run_name);
    end
    $finish;
  end

  // Stop a run that goes on too long
  initial begin
    #40.0e6;
    $display("logic_tb: FAIL %s: the run passed 40 us", name);
    $finish;
  end

endmodule
