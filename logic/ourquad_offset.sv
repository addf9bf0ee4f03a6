// Comparator offset conversion
module ourquad_offset
  import ourquad_pkg::*;
#(
  parameter int FIRST_WAIT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       accept,
  input  logic       result_valid,
  input  logic       result,
  input  logic [3:0] result_tag,
  output logic       request,
  output logic [2:0] request_sel,
  output logic       request_chop,
  output logic [7:0] request_dac,
  output logic [3:0] request_tag,
  output logic [7:0] code_low,
  output logic [7:0] code_high,
  output logic       valid
);

  logic running;
  logic [2:0] timer;
  logic side;
  logic [7:0] value [2];
  logic [7:0] mask [2];
  logic [1:0] pending;
  logic [7:0] value_next [2];
  logic [7:0] mask_next [2];
  logic [1:0] pending_next;

  // Apply each decision in the cycle it arrives, as the monitor does
  for (genvar s = 0; s < 2; s++) begin : g_side
    logic arrived;
    assign arrived = running && result_valid && result_tag == {3'b110, 1'(s)};
    assign value_next[s] = (arrived && result != 1'(s)) ? value[s] | mask[s] : value[s];
    assign mask_next[s] = arrived ? mask[s] >> 1 : mask[s];
    assign pending_next[s] = arrived ? 1'b0 : pending[s];
  end

  // Convert the mid-rail reference against rdac in both chop states
  assign request = running && timer == 0 && !pending_next[side] && mask_next[side] != 0;
  assign request_sel = 3'd5;
  assign request_chop = side;
  assign request_dac = value_next[side] | mask_next[side];
  assign request_tag = {3'b110, side};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      timer <= '0;
      side <= 1'b0;
      value[0] <= '0;
      value[1] <= '0;
      mask[0] <= '0;
      mask[1] <= '0;
      pending <= '0;
      code_low <= DAC_MID;
      code_high <= DAC_MID;
      valid <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      timer <= 3'(FIRST_WAIT);
      side <= 1'b0;
      value[0] <= '0;
      value[1] <= '0;
      mask[0] <= 8'h80;
      mask[1] <= 8'h80;
      pending <= '0;
      valid <= 1'b0;
    end else if (running) begin
      if (timer != 0) timer <= timer - 1'b1;
      value[0] <= value_next[0];
      value[1] <= value_next[1];
      mask[0] <= mask_next[0];
      mask[1] <= mask_next[1];
      pending <= pending_next;
      if (accept) begin
        pending[side] <= 1'b1;
        side <= !side;
      end

      // Keep the codes that null the comparator against the reference, one for each chop state
      if (pending_next == 2'b00 && mask_next[0] == 0 && mask_next[1] == 0) begin
        running <= 1'b0;
        code_low <= value_next[0];
        code_high <= value_next[1];
        valid <= 1'b1;
      end
    end

endmodule
