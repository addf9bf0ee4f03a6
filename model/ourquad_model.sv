// ourquad real-number model around the logic
`timescale 1ps / 1fs

module ourquad_model (
  // forwarded clock
  input  real    forwarded_hz,
  input  real    drift_per_us,
  input  logic   clock_stop,

  // test knobs
  input  real    comparator_offset_v,
  input  real    ring_detune,
  input  logic   ring_stop,

  // reset and register port
  input  logic   rst_n,
  input  logic   sclk,
  input  logic   cs_n,
  input  logic   mosi,
  output logic   miso,

  // observed
  output logic   lock,
  output logic   i,
  output logic   q,
  output logic   ib,
  output logic   qb,
  output logic   clk_ring,
  output logic   clk_ref,
  output real    vq,
  output integer assertion_failures
);

  `include "model_params.svh"

  wire ckp, ckn, ck, ckb;
  wire enable, kick, injen, qhold, qrst, chop, cmp_clk, cmp;
  wire [6:0] range_t;
  wire [14:0] band_t;
  wire [19:0] trim_rise, trim_fall;
  wire [2:0] sel;
  wire [1:0] mon_sel;
  wire [7:0] dac;
  wire a_p, a_n, b_p, b_n, i_node, q_node, ib_node, qb_node, up, dn;
  real vq_area_vs;
  real avg_i, avg_q, avg_ib, avg_qb, mon, dac_v, reference_v, inp, inn;

  // Clock and receivers
  forwarded_clock source (.forwarded_hz, .drift_per_us, .stop(clock_stop), .ckp, .ckn);
  receiver rx_p (.pad(ckp), .out(ck));
  receiver rx_n (.pad(ckn), .out(ckb));

  // Ring, quadrature delay cells and loop
  ring core (.enable, .kick, .stop(ring_stop), .range_t, .band_t, .injen, .ck, .detune(ring_detune),
             .a_p, .a_n, .b_p, .b_n);
  qdelay cells (.vq, .vq_area_vs, .a_p, .a_n, .b_p, .b_n, .i_node, .ib_node, .q_node, .qb_node);
  quadrature_detector qdet (.i, .q, .ib, .qb, .up, .dn);
  quadrature_pump pump (.up, .dn, .hold(qhold), .rst(qrst), .vq, .area_vs(vq_area_vs));

  // Output buffers
  output_buffer #(.PHASE(0)) buffer_i  (.in(i_node),  .trim_rise(trim_rise[4:0]),   .trim_fall(trim_fall[4:0]),   .out(i));
  output_buffer #(.PHASE(1)) buffer_q  (.in(q_node),  .trim_rise(trim_rise[9:5]),   .trim_fall(trim_fall[9:5]),   .out(q));
  output_buffer #(.PHASE(2)) buffer_ib (.in(ib_node), .trim_rise(trim_rise[14:10]), .trim_fall(trim_fall[14:10]), .out(ib));
  output_buffer #(.PHASE(3)) buffer_qb (.in(qb_node), .trim_rise(trim_rise[19:15]), .trim_fall(trim_fall[19:15]), .out(qb));

  // Duty path and monitor
  duty_average average_i  (.in(i),  .avg(avg_i));
  duty_average average_q  (.in(q),  .avg(avg_q));
  duty_average average_ib (.in(ib), .avg(avg_ib));
  duty_average average_qb (.in(qb), .avg(avg_qb));
  monitor_xor monitor (.i, .q, .ib, .qb, .select(mon_sel), .mon);
  reference_dac rdac (.code(dac), .out(dac_v));
  assign reference_v = VREF_V;
  sense_mux sense (.avg_i, .avg_q, .avg_ib, .avg_qb, .mon, .reference(reference_v), .dac(dac_v), .sel, .chop,
                   .inp, .inn);
  comparator strongarm (.inp, .inn, .clk(cmp_clk), .extra_offset_v(comparator_offset_v), .decision(cmp));

  // Logic clocks
  divider #(.RATIO(8)) ring_divider (.clk(i), .out(clk_ring));
  divider #(.RATIO(16)) reference_divider (.clk(ck), .out(clk_ref));

  // Logic
  ourquad_logic control (
    .clk_ring, .clk_ref, .rst_n, .sclk, .cs_n, .mosi, .miso,
    .cmp, .enable, .kick, .range_t, .band_t, .injen, .qhold, .qrst, .trim_rise, .trim_fall,
    .sel, .chop, .mon_sel, .dac, .cmp_clk, .lock
  );

  // Assertions
  model_checks checks (.enable, .kick, .stop(ring_stop), .i, .q, .ib, .qb, .failures(assertion_failures));

endmodule
