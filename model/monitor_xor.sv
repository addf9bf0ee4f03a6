// Monitor XOR of one adjacent pair, averaged
`timescale 1ps / 1fs

module monitor_xor (
  input  logic       i,
  input  logic       q,
  input  logic       ib,
  input  logic       qb,
  input  logic [1:0] select,
  output real        mon
);

  `include "model_params.svh"
  import rc_sections::*;

  real first [0:3];
  real level [0:3];
  real last_s, now_s;
  integer chosen, k;

  initial begin
    for (k = 0; k < 4; k++) begin
      first[k] = 0.0;
      level[k] = 0.0;
    end
    mon = 0.0;
    chosen = 0;
    last_s = 0.0;
  end

  // Advance every first section, the chosen one loaded by the second section
  always @(i or q or ib or qb or select) begin
    now_s = $realtime * 1.0e-12;
    for (k = 0; k < 4; k++) begin
      if (k == chosen)
        advance(first[k], mon, level[k], 1.0 / MON_R1C1_S, 1.0 / MON_R2C1_S, 1.0 / MON_R2C2_S, now_s - last_s);
      else
        advance_single(first[k], level[k], 1.0 / MON_R1C1_S, now_s - last_s);
    end
    last_s = now_s;

    // Take the new pair levels and selection
    level[0] = (i ^ q) ? VDD : 0.0;
    level[1] = (q ^ ib) ? VDD : 0.0;
    level[2] = (ib ^ qb) ? VDD : 0.0;
    level[3] = (qb ^ i) ? VDD : 0.0;
    chosen = select;
  end

endmodule
