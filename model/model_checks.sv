// Phase-order and lock assertions
`timescale 1ps / 1fs

module model_checks (
  input  logic        enable,
  input  logic        i,
  input  logic        q,
  input  logic        ib,
  input  logic        qb,
  input  logic        clk_ring,
  input  logic        lock,
  input  logic [31:0] duty_readings,    // stored monitor readings, signed, four of each
  input  logic [31:0] quad_readings,
  input  logic [7:0]  limit_duty,       // active limits in the clk_ring domain
  input  logic [7:0]  limit_quad,
  output integer      failures
);

  integer expected;     // next phase to rise, I, Q, Ib, Qb = 0 to 3, or -1 before I
  integer reported;

  initial begin
    failures = 0;
    expected = -1;
    reported = 0;
  end

  task automatic fail(input string text);
    failures = failures + 1;
    if (reported < 20) $display("model: assertion failed at %0.3f ns: %s", $realtime / 1000.0, text);
    reported = reported + 1;
  endtask

  // Phase order, restarted at each enable
  always @(posedge enable) expected = -1;

  task automatic rose(input integer phase);
    if (expected == -1) begin
      if (phase == 0) expected = 1;
    end else if (phase != expected) begin
      fail($sformatf("phase %0d rose where phase %0d was due", phase, expected));
      expected = phase == 0 ? 1 : -1;
    end else begin
      expected = (phase + 1) % 4;
    end
  endtask

  always @(posedge i) rose(0);
  always @(posedge q) rose(1);
  always @(posedge ib) rose(2);
  always @(posedge qb) rose(3);

  // Lock never high with a stored reading out of its limit. The registers all
  // move on the rising edge of clk_ring, so they are compared on its falling edge.
  function automatic logic outside(input logic [7:0] reading, input logic [7:0] limit);
    logic [8:0] magnitude;
    magnitude = reading[7] ? 9'd256 - reading : {1'b0, reading};
    return magnitude > {1'b0, limit};
  endfunction

  integer k;
  logic out_of_limit;

  always @(negedge clk_ring) begin
    out_of_limit = 1'b0;
    for (k = 0; k < 4; k++)
      out_of_limit |= outside(duty_readings[8 * k +: 8], limit_duty) | outside(quad_readings[8 * k +: 8], limit_quad);
    if (lock === 1'b1 && out_of_limit)
      fail("lock is high while a stored monitor reading is out of its limit");
  end

endmodule
