// Reset test of the calibration logic
`timescale 1ns / 1ps
module reset_tb;

  logic clk_ring, clk_ref, rst_n, sclk, cs_n, mosi, cmp;

  logic miso, enable, kick, injen, qhold, qrst, chop, cmp_clk, lock;
  logic [6:0] range_t;
  logic [14:0] band_t;
  logic [19:0] trim_rise, trim_fall;
  logic [2:0] sel;
  logic [1:0] mon_sel;
  logic [7:0] dac;

  int unknown, checked, total_unknown;

  ourquad_logic dut (
    .clk_ring, .clk_ref, .rst_n, .sclk, .cs_n, .mosi, .miso, .cmp, .enable, .kick, .range_t, .band_t,
    .injen, .qhold, .qrst, .trim_rise, .trim_fall, .sel, .chop, .mon_sel, .dac, .cmp_clk, .lock
  );

  // Count unknown bits of one output
  task automatic check(input string name, input logic [31:0] value, input int width);
    int bad;
    bad = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) bad++;
    if (bad != 0) $display("reset_tb:   %s has %0d unknown bits (%b)", name, bad, value);
    unknown += bad;
    checked += width;
  endtask

  task automatic check_all(input string label);
    unknown = 0;
    checked = 0;
    check("miso", 32'(miso), 1);
    check("enable", 32'(enable), 1);
    check("kick", 32'(kick), 1);
    check("range_t", 32'(range_t), 7);
    check("band_t", 32'(band_t), 15);
    check("injen", 32'(injen), 1);
    check("qhold", 32'(qhold), 1);
    check("qrst", 32'(qrst), 1);
    check("trim_rise", 32'(trim_rise), 20);
    check("trim_fall", 32'(trim_fall), 20);
    check("sel", 32'(sel), 3);
    check("chop", 32'(chop), 1);
    check("mon_sel", 32'(mon_sel), 2);
    check("dac", 32'(dac), 8);
    check("cmp_clk", 32'(cmp_clk), 1);
    check("lock", 32'(lock), 1);
    $display("reset_tb: check %s: %0d unknown of %0d output bits", label, unknown, checked);
    total_unknown += unknown;
  endtask

  initial begin
    total_unknown = 0;

    // Drive every input, then assert reset
    clk_ring = 1'b0;
    clk_ref = 1'b0;
    sclk = 1'b0;
    cs_n = 1'b1;
    mosi = 1'b0;
    cmp = 1'b0;
    rst_n = 1'b1;
    #5 rst_n = 1'b0;

    // Check in reset before any clock edge
    #20;
    check_all("reset, clocks stopped");

    // Check again after clock edges in reset
    repeat (8) begin
      #1.1 clk_ring = 1'b1;
      clk_ref = 1'b1;
      #1.1 clk_ring = 1'b0;
      clk_ref = 1'b0;
    end
    #1;
    check_all("reset, clocks running");

    // Release reset and check again with the clocks running
    rst_n = 1'b1;
    repeat (64) begin
      #1.1 clk_ring = 1'b1;
      clk_ref = 1'b1;
      #1.1 clk_ring = 1'b0;
      clk_ref = 1'b0;
    end
    #1;
    check_all("after release, clocks running");

    // Leave the register port's frame flops unknown, as at power-up, with cs_n high and the clocks stopped
    cs_n = 1'b1;
    #1;
    force dut.u_spi.fresh = 'x;
    force dut.u_spi.bit_count = 'x;
    force dut.u_spi.shift_in = 'x;
    force dut.u_spi.shift_out = 'x;
    #0.1;
    release dut.u_spi.fresh;
    release dut.u_spi.bit_count;
    release dut.u_spi.shift_in;
    release dut.u_spi.shift_out;
    #1;
    if (!$isunknown(dut.u_spi.fresh) || !$isunknown(dut.u_spi.bit_count) || !$isunknown(dut.u_spi.shift_in)
        || !$isunknown(dut.u_spi.shift_out))
      $display("reset_tb: error: a frame flop is known after it was set unknown, so the case tests nothing");

    // Pulse reset and check in reset
    rst_n = 1'b0;
    #20;
    check_all("reset with cs_n high and the frame flops unknown, clocks stopped");
    rst_n = 1'b1;

    $display("unknown_bits = %0d", total_unknown);
    $display("checked_bits = %0d", checked);
    $finish;
  end

endmodule
