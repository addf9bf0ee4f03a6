// clk_ref counter and its Gray crossing
module ourquad_refcount
  import ourquad_pkg::*;
(
  input  logic                   clk_ref,
  input  logic                   ref_rst_n,
  input  logic                   clk_ring,
  input  logic                   rst_n,
  output logic [COUNT_WIDTH-1:0] count
);

  logic [COUNT_WIDTH-1:0] binary, binary_next, gray, gray_sync, decoded;

  // Count in the clk_ref domain, Gray from a register
  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end

  // Bring the Gray count across
  ourquad_sync #(.WIDTH(COUNT_WIDTH)) u_gray_sync (
    .clk(clk_ring), .rst_n, .d(gray), .q(gray_sync)
  );

  // Decode to binary
  for (genvar i = 0; i < COUNT_WIDTH; i++) begin : g_decode
    assign decoded[i] = ^gray_sync[COUNT_WIDTH-1:i];
  end

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) count <= '0;
    else count <= decoded;

endmodule
