// Clock divider
`timescale 1ps / 1fs

module divider #(
  parameter integer RATIO = 8
) (
  input  logic clk,
  output logic out
);

  integer count;

  initial begin
    count = 0;
    out = 1'b0;
  end

  always @(posedge clk) begin
    count = count + 1;
    if (count == RATIO / 2) begin
      count = 0;
      out <= ~out;
    end
  end

endmodule
