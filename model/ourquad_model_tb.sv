// ourquad model testbench
`timescale 1ps / 1fs

module ourquad_model_tb;

  // Register map
  localparam logic [6:0] CTRL = 7'h00;
  localparam logic [6:0] STATUS = 7'h01;
  localparam logic [6:0] MON_DUTY_I = 7'h0B;
  localparam logic [6:0] LIMIT_DUTY = 7'h13;
  localparam logic [6:0] LIMIT_QUAD = 7'h14;
  localparam integer CTRL_ENABLE = 0;
  localparam integer CTRL_QUADRATURE = 4;
  localparam integer CTRL_DUTY = 5;
  localparam integer CTRL_MONITOR = 6;
  localparam integer STATUS_LOSS = 1;
  localparam integer STATUS_BAND_FAIL = 2;
  localparam integer STATUS_DUTY_FAIL = 3;
  localparam integer STATUS_NO_CLOCK = 5;
  localparam real SCLK_HALF_PS = 5000.0;

  real forwarded_hz, drift_per_us, comparator_offset_v, ring_detune;
  logic clock_stop, ring_stop, rst_n, sclk, cs_n, mosi, miso;
  logic lock, i, q, ib, qb, clk_ring, clk_ref;
  real vq;
  integer assertion_failures;

  ourquad_model dut (
    .forwarded_hz, .drift_per_us, .clock_stop, .comparator_offset_v, .ring_detune, .ring_stop,
    .rst_n, .sclk, .cs_n, .mosi, .miso,
    .lock, .i, .q, .ib, .qb, .clk_ring, .clk_ref, .vq, .assertion_failures
  );

  logic [8 * 16 - 1:0] case_name;
  logic [8 * 256 - 1:0] edges_file;
  real ghz, limit_us, start_ps, lock_ps, drift_sign;
  integer lock_rises, edges_handle;
  logic [7:0] status;

  // Report one figure
  task automatic result(input string name, input real value);
    $display("result %s %0.6g", name, value);
  endtask

  // Send one SPI frame, mode 0, MSB first. The case and the monitor check
  // share the port, so a frame waits for the one in progress.
  logic port_busy = 1'b0;

  task automatic frame(input logic read, input logic [6:0] address, input logic [7:0] data,
                       output logic [7:0] returned);
    logic [15:0] bits;
    integer k;
    while (port_busy) @(negedge port_busy);
    port_busy = 1'b1;
    bits = {read, address, data};
    returned = 8'h00;
    cs_n = 1'b0;
    #(SCLK_HALF_PS);
    for (k = 15; k >= 0; k--) begin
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
    port_busy = 1'b0;
  endtask

  task automatic write_register(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b0, address, data, ignored);
  endtask

  task automatic read_register(input logic [6:0] address, output logic [7:0] data);
    frame(1'b1, address, 8'h00, data);
  endtask

  // Count lock rises over the whole run. A rise that falls again in the same
  // time step is a delta glitch of the RTL and is counted apart.
  integer lock_glitches;

  initial begin
    lock_rises = 0;
    lock_glitches = 0;
  end

  always @(posedge lock) begin
    #1.0;
    if (lock) lock_rises = lock_rises + 1;
    else lock_glitches = lock_glitches + 1;
  end

  task automatic wait_lock_rise();
    forever begin
      @(posedge lock);
      #1.0;
      if (lock) break;
    end
  endtask

  // Measure the last output cycles: spacings and duty, averaged
  real rise_i, rise_q, rise_ib, rise_qb, fall_i, fall_q, fall_ib, fall_qb, last_i;
  real sum_period, sum_iq, sum_qib, sum_ibqb, sum_duty_i, area_start, time_start;
  integer cycles;
  logic measuring;

  initial begin
    measuring = 1'b0;
    last_i = -1.0;
  end

  always @(posedge q) rise_q = $realtime;
  always @(posedge ib) rise_ib = $realtime;
  always @(posedge qb) rise_qb = $realtime;
  always @(negedge i) fall_i = $realtime;
  always @(negedge q) fall_q = $realtime;
  always @(negedge ib) fall_ib = $realtime;
  always @(negedge qb) fall_qb = $realtime;

  // Each I rise closes the previous cycle, whose other edges are all in by then
  always @(posedge i) begin
    if (measuring && last_i >= 0.0) begin
      cycles = cycles + 1;
      sum_period += $realtime - last_i;
      sum_iq += rise_q - last_i;
      sum_qib += rise_ib - rise_q;
      sum_ibqb += rise_qb - rise_ib;
      sum_duty_i += fall_i - last_i;
    end
    last_i = $realtime;
    if (edges_handle != 0) $fdisplay(edges_handle, "I %0.4f", $realtime);
  end

  always @(posedge q) if (edges_handle != 0) $fdisplay(edges_handle, "Q %0.4f", $realtime);
  always @(posedge ib) if (edges_handle != 0) $fdisplay(edges_handle, "Ib %0.4f", $realtime);
  always @(posedge qb) if (edges_handle != 0) $fdisplay(edges_handle, "Qb %0.4f", $realtime);

  task automatic measure_cycles(input integer count);
    cycles = 0;
    sum_period = 0.0;
    sum_iq = 0.0;
    sum_qib = 0.0;
    sum_ibqb = 0.0;
    sum_duty_i = 0.0;
    last_i = -1.0;
    area_start = dut.pump.area_vs;
    time_start = dut.pump.last_s;
    measuring = 1'b1;
    wait (cycles >= count);
    measuring = 1'b0;
    result("period_ps", sum_period / cycles);
    result("spacing_iq_ps", sum_iq / cycles - sum_period / cycles / 4.0);
    result("spacing_qib_ps", sum_qib / cycles - sum_period / cycles / 4.0);
    result("spacing_ibqb_ps", sum_ibqb / cycles - sum_period / cycles / 4.0);
    result("duty_i_pct", 100.0 * sum_duty_i / sum_period);
    result("vq", (dut.pump.area_vs - area_start) / (dut.pump.last_s - time_start));
  endtask

  // Report the analog state the logic has set
  task automatic report_state();
    integer k, range_code, band_code;
    range_code = 0;
    band_code = 0;
    for (k = 0; k < 7; k++) range_code += dut.range_t[k];
    for (k = 0; k < 15; k++) band_code += dut.band_t[k];
    result("range", range_code);
    result("band", band_code);
    for (k = 0; k < 4; k++) begin
      result($sformatf("trim_rise%0d", k), (dut.trim_rise >> (5 * k)) & 5'h1f);
      result($sformatf("trim_fall%0d", k), (dut.trim_fall >> (5 * k)) & 5'h1f);
    end
    for (k = 0; k < 4; k++) begin
      result($sformatf("mon_duty%0d", k), $signed(dut.control.duty_readings[8 * k +: 8]));
      result($sformatf("mon_quad%0d", k), $signed(dut.control.quad_readings[8 * k +: 8]));
    end
    read_register(STATUS, status);
    result("lock", lock);
    result("status", status);
    result("band_fail", status[STATUS_BAND_FAIL]);
    result("duty_fail", status[STATUS_DUTY_FAIL]);
    result("no_clock", status[STATUS_NO_CLOCK]);
    result("loss_of_lock", status[STATUS_LOSS]);
  endtask

  // The cold start is timed from reset release. The bias starts with enable,
  // which is set during reset, so reset is kept shorter than the bias start.
  // The limits are written after enable, long before the first monitor pass,
  // and the copy kept here holds the same values as the reset ones meanwhile.
  logic [7:0] limit_duty, limit_quad;
  integer limit;
  logic checking = 1'b0;

  task automatic start();
    rst_n = 1'b0;
    #1000.0;
    rst_n = 1'b1;
    start_ps = $realtime;
    limit_duty = 8'd26;
    limit_quad = 8'd32;
    if ($value$plusargs("limit_duty=%d", limit)) limit_duty = limit;
    if ($value$plusargs("limit_quad=%d", limit)) limit_quad = limit;
    write_register(CTRL, 8'h00 | (1 << CTRL_ENABLE) | (1 << CTRL_QUADRATURE) | (1 << CTRL_DUTY) | (1 << CTRL_MONITOR));
    write_register(LIMIT_DUTY, limit_duty);
    write_register(LIMIT_QUAD, limit_quad);
    checking = 1'b1;
  endtask

  // Read the monitor through the port, one register after another, for the
  // whole case. A reading is held from the start of its frame, and lock falls
  // in the cycle an out-of-limit reading is stored and takes microseconds to
  // rise again, so lock high at the end of the frame that returned an
  // out-of-limit reading is a failure.
  integer limit_failures, limit_reported;
  logic [7:0] read_in_lock = '0;

  always @(posedge lock) read_in_lock = '0;

  task automatic check_register(input integer register);
    logic [6:0] address;
    logic [7:0] reading, magnitude;
    address = MON_DUTY_I + register;
    read_register(address, reading);
    magnitude = reading[7] ? -reading : reading;
    if (lock === 1'b1) read_in_lock[register] = 1'b1;
    if (lock === 1'b1 && magnitude > (register < 4 ? limit_duty : limit_quad)) begin
      limit_failures = limit_failures + 1;
      if (limit_reported < 20)
        $display("model: assertion failed at %0.3f ns: lock is high while register 0x%h reads %0d against %0d",
                 $realtime / 1000.0, address, $signed(reading),
                 register < 4 ? limit_duty : limit_quad);
      limit_reported = limit_reported + 1;
    end
  endtask

  initial begin
    limit_failures = 0;
    limit_reported = 0;
    wait (checking);
    forever begin
      for (integer register = 0; register < 8; register++) begin
        check_register(register);
        #(4.0 * SCLK_HALF_PS);
      end
    end
  end

  // Before the report, read each register that the running check has not yet
  // read with lock high, since a case can end soon after lock
  task automatic check_every_register();
    for (integer register = 0; register < 8; register++)
      if (lock === 1'b1 && !read_in_lock[register]) check_register(register);
  endtask

  // Wait for lock up to a limit; return its time after start, or -1
  task automatic wait_lock(input real limit_ps, output real elapsed_ps);
    elapsed_ps = -1.0;
    fork
      begin
        if (!lock) wait_lock_rise();
        elapsed_ps = $realtime - start_ps;
      end
      #(limit_ps);
    join_any
    disable fork;
  endtask

  // Force one band retry. When the injection check first starts, detune the
  // ring so that the kept band sits 1% beyond the slow end of its lock range,
  // where the next faster band must lock.
  integer kept_range, kept_band, retries, k;
  real faster_hz, kept_hz, kept_offset, faster_offset;

  initial begin
    retries = -1;
    if ($test$plusargs("retry")) begin
      @(negedge dut.qhold);
      kept_range = 0;
      kept_band = 0;
      for (k = 0; k < 7; k++) kept_range += dut.range_t[k];
      for (k = 0; k < 15; k++) kept_band += dut.band_t[k];
      if (kept_band == 0) begin
        $display("model: error: the search kept band 0, which has no faster band to retry");
        $finish;
      end
      faster_hz = dut.core.free_running_hz(kept_range, kept_band - 1)
                  * (1.0 + dut.core.injection_shift(kept_range, kept_band - 1));
      kept_hz = dut.core.free_running_hz(kept_range, kept_band) * (1.0 + dut.core.injection_shift(kept_range, kept_band));
      kept_offset = -dut.core.lock_half_range(kept_range, kept_band) - 0.01;
      ring_detune = (1.0 + kept_offset) * forwarded_hz / 2.0 / kept_hz - 1.0;
      faster_offset = faster_hz * (1.0 + ring_detune) / (forwarded_hz / 2.0) - 1.0;
      $display("model: ring detuned by %0.4f at %0.3f us, where the injection check starts in range %0d band %0d;",
               ring_detune, $realtime / 1.0e6, kept_range, kept_band);
      $display("model: band %0d now %0.4f and band %0d %0.4f from half the clock", kept_band, kept_offset,
               kept_band - 1, faster_offset);
      if (faster_offset < -dut.core.lock_half_range(kept_range, kept_band - 1)
          || faster_offset > dut.core.lock_half_range(kept_range, kept_band - 1)) begin
        $display("model: error: the faster band is %0.4f from the clock, outside its lock range", faster_offset);
        $finish;
      end
      retries = 0;
      forever @(dut.band_t) retries = retries + 1;
    end
  end

  // Print the loops' state every trace_ns when asked, for design runs
  real trace_ns;

  initial begin
    if ($value$plusargs("trace_ns=%f", trace_ns)) begin
      forever begin
        #(trace_ns * 1000.0);
        $display("trace %0.3f us vq %0.4f duty %0.2f %0.2f %0.2f %0.2f %% rise %h fall %h injen %b qhold %b lock %b",
                 $realtime / 1.0e6, dut.vq, 100.0 * dut.avg_i / dut.VDD, 100.0 * dut.avg_q / dut.VDD,
                 100.0 * dut.avg_ib / dut.VDD, 100.0 * dut.avg_qb / dut.VDD, dut.trim_rise, dut.trim_fall,
                 dut.injen, dut.qhold, lock);
      end
    end
  end

  // Stop at the time limit whatever the case
  real stop_us;

  initial begin
    if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 20.0;
    #(stop_us * 1.0e6);
    $display("model: error: the case ran past %0.1f us", stop_us);
    $finish;
  end

  // Run one case
  initial begin
    forwarded_hz = 8.0e9;
    drift_per_us = 0.0;
    comparator_offset_v = 0.0;
    ring_detune = 0.0;
    clock_stop = 1'b0;
    ring_stop = 1'b0;
    sclk = 1'b0;
    cs_n = 1'b1;
    mosi = 1'b0;
    edges_handle = 0;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("model: error: no +case given");
      $finish;
    end
    if ($value$plusargs("ghz=%f", ghz)) forwarded_hz = ghz * 1.0e9;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 6.0;
    void'($value$plusargs("offset_v=%f", comparator_offset_v));
    $display("model: case %s at %0.4f GHz", case_name, forwarded_hz / 1.0e9);

    start();
    wait_lock(limit_us * 1.0e6, lock_ps);
    result("lock_us", lock_ps < 0.0 ? -1.0 : lock_ps / 1.0e6);

    // Cold start, then hold lock a while
    if (case_name == "cold") begin
      if (lock_ps >= 0.0) begin
        #200000.0;
        measure_cycles(64);
      end
    end

    // Clock outside the span: run to the limit, then read the state
    else if (case_name == "range") begin
      if (lock_ps >= 0.0) #(limit_us * 1.0e6 - ($realtime - start_ps));
    end

    // Clock stops after lock
    else if (case_name == "stop") begin
      if (lock_ps >= 0.0) begin
        #300000.0;
        clock_stop = 1'b1;
        lock_ps = $realtime;
        fork
          @(negedge lock);
          #2000000.0;
        join_any
        disable fork;
        result("drop_ns", lock ? -1.0 : ($realtime - lock_ps) / 1000.0);
        #100000.0;
      end
    end

    // Clock drifts 8% after lock, away from the kept band's centre
    else if (case_name == "drift") begin
      if (lock_ps >= 0.0) begin
        #300000.0;
        void'($value$plusargs("drift_per_us=%f", drift_per_us));
        drift_sign = dut.core.centre_hz() > forwarded_hz / 2.0 ? -1.0 : 1.0;
        result("drift_sign", drift_sign);
        forwarded_hz = forwarded_hz * (1.0 + 0.08 * drift_sign);
        lock_ps = $realtime;
        fork
          @(negedge lock);
          #3000000.0;
        join_any
        disable fork;
        result("drop_us", lock ? -1.0 : ($realtime - lock_ps) / 1.0e6);
        if (!lock) begin
          fork
            wait_lock_rise();
            #(limit_us * 1.0e6);
          join_any
          disable fork;
          result("relock_us", lock ? ($realtime - lock_ps) / 1.0e6 : -1.0);
          if (lock) begin
            #200000.0;
            measure_cycles(64);
          end
        end
      end
    end

    // Quadrature step from the calibrated state
    else if (case_name == "settle") begin
      if (lock_ps >= 0.0) begin
        #500000.0;
        measure_cycles(64);
        settle();
      end
    end

    else begin
      $display("model: error: unknown case %s", case_name);
      $finish;
    end

    check_every_register();
    report_state();
    result("lock_rises", lock_rises);
    result("lock_glitches", lock_glitches);
    if (retries >= 0) result("retries", retries);
    result("assertion_failures", assertion_failures + limit_failures);
    result("end_us", $realtime / 1.0e6);
    $finish;
  end

  // Hold the calibrated codes, preset vq to a 10 ps step, hold 10 ns, release
  logic [6:0] held_range;
  logic [14:0] held_band;
  logic [19:0] held_rise, held_fall;
  real step_ps, vq_start;
  integer forced_code;

  // Find the vq whose spacing is the locked one plus the step, by bisection
  // over the qdelay table's levels
  function automatic real preset_for(input real step_s);
    real target, low, high, middle, period;
    integer n;
    period = dut.cells.period_s;
    target = dut.cells.spacing_at(dut.pump.vq, period) + step_s;
    low = dut.cells.qdelay_level_v(0);
    high = dut.cells.qdelay_level_v(dut.cells.QDELAY_POINTS - 1);
    for (n = 0; n < 50; n++) begin
      middle = (low + high) / 2.0;
      if ((dut.cells.spacing_at(middle, period) < target) == (dut.pump.SKEW_GAIN_S_PER_V > 0.0)) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  task automatic settle();
    if (!$value$plusargs("step_ps=%f", step_ps)) step_ps = 10.0;
    if (!$value$plusargs("edges=%s", edges_file)) begin
      $display("model: error: the settle case needs +edges=FILE");
      $finish;
    end
    held_range = dut.range_t;
    held_band = dut.band_t;
    if ($value$plusargs("range=%d", forced_code)) held_range = (7'h1 << forced_code) - 7'h1;
    if ($value$plusargs("band=%d", forced_code)) held_band = (15'h1 << forced_code) - 15'h1;
    held_rise = dut.trim_rise;
    held_fall = dut.trim_fall;
    force dut.range_t = held_range;
    force dut.band_t = held_band;
    force dut.trim_rise = held_rise;
    force dut.trim_fall = held_fall;
    force dut.injen = 1'b1;
    force dut.qrst = 1'b0;
    force dut.qhold = 1'b1;

    // Let the ring settle in a state the case names before the step
    if (held_range !== dut.control.range_t || held_band !== dut.control.band_t) begin
      force dut.qhold = 1'b0;
      #200000.0;
      force dut.qhold = 1'b1;
    end
    vq_start = preset_for(step_ps * 1.0e-12);
    dut.pump.vq = vq_start;
    result("vq_preset", vq_start);
    edges_handle = $fopen(edges_file, "w");
    #10000.0;
    $fdisplay(edges_handle, "release %0.4f", $realtime);
    release dut.qhold;
    force dut.qhold = 1'b0;
    #80000.0;
    $fclose(edges_handle);
    edges_handle = 0;
    release dut.range_t;
    release dut.band_t;
    release dut.trim_rise;
    release dut.trim_fall;
    release dut.injen;
    release dut.qrst;
    release dut.qhold;
  endtask

endmodule
