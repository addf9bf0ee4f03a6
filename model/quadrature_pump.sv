// Quadrature charge pump into Cq
`timescale 1ps / 1fs

module quadrature_pump (
  input  logic up,
  input  logic dn,
  input  logic hold,
  input  logic rst,
  output real  vq,
  output real  area_vs  // time integral of vq, for its mean
);

  `include "model_params.svh"

  real last_s, now_s, previous_v;
  real current_a;

  initial begin
    vq = PUMP_RESET_V;
    last_s = 0.0;
    current_a = 0.0;
    area_vs = 0.0;
  end

  // Integrate the charge since the last switch change, then take the new state.
  // PUMP_CURRENT_A carries the sign of the top netlist's wiring of up and dn,
  // so a negative value sinks current while up is high.
  always @(up or dn or hold or rst) begin
    now_s = $realtime * 1.0e-12;
    previous_v = vq;
    vq = vq + current_a / PUMP_CQ_F * (now_s - last_s);
    if (vq > VDD) vq = VDD;
    if (vq < 0.0) vq = 0.0;
    area_vs = area_vs + (previous_v + vq) / 2.0 * (now_s - last_s);
    last_s = now_s;

    if (rst) begin
      vq = PUMP_RESET_V;
      current_a = 0.0;
    end else if (hold) begin
      current_a = 0.0;
    end else begin
      current_a = PUMP_CURRENT_A * (real'(up) - real'(dn)) + PUMP_OFFSET_A;
    end
  end

endmodule
