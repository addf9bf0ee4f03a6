// Comparator port
module ourquad_compare
  import ourquad_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       request,
  input  logic [2:0] request_sel,
  input  logic       request_chop,
  input  logic [7:0] request_dac,
  input  logic [3:0] request_tag,
  output logic       accept,
  output logic       result_valid,
  output logic       result,
  output logic [3:0] result_tag,
  output logic [2:0] sel,
  output logic       chop,
  output logic [7:0] dac,
  output logic       cmp_clk
);

  logic slot, loaded, pulsed;
  logic [3:0] loaded_tag, pulsed_tag;

  // Take a request on every other edge
  assign accept = request && !slot;

  // Set up the mux, pulse the comparator, read it a cycle after the pulse
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot <= 1'b0;
      loaded <= 1'b0;
      pulsed <= 1'b0;
      loaded_tag <= '0;
      pulsed_tag <= '0;
      result_valid <= 1'b0;
      result <= 1'b0;
      result_tag <= '0;
      sel <= '0;
      chop <= 1'b0;
      dac <= DAC_MID;
      cmp_clk <= 1'b0;
    end else begin
      slot <= !slot;
      if (!slot) begin
        cmp_clk <= 1'b0;
        result_valid <= 1'b0;
        loaded <= accept;
        if (accept) begin
          sel <= request_sel;
          chop <= request_chop;
          dac <= request_dac;
          loaded_tag <= request_tag;
        end
      end else begin
        cmp_clk <= loaded;
        pulsed <= loaded;
        pulsed_tag <= loaded_tag;
        result_valid <= pulsed;
        result <= cmp;
        result_tag <= pulsed_tag;
      end
    end

endmodule
