// Phase-order assertion
`timescale 1ps / 1fs

module model_checks (
  input  logic   enable,
  input  logic   kick,
  input  logic   stop,
  input  logic   i,
  input  logic   q,
  input  logic   ib,
  input  logic   qb,
  output integer failures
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

  // Restart the order where the ring restarts from I or drops to common mode.
  // Edges already on their way when the ring drops land in any order, so rises
  // are not checked until a kick or a fresh enable restarts it.
  logic stopped = 1'b0;

  always @(posedge enable or posedge kick or posedge stop) expected = -1;
  always @(posedge stop) stopped = 1'b1;
  always @(posedge enable or posedge kick) stopped = 1'b0;

  task automatic rose(input integer phase);
    if (stopped) begin
      expected = -1;
    end else if (expected == -1) begin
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

endmodule
