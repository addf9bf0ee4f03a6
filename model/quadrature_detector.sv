// Quadrature detector
`timescale 1ps / 1fs

module quadrature_detector (
  input  logic i,
  input  logic q,
  input  logic ib,
  input  logic qb,
  output logic up,
  output logic dn
);

  // XOR of I and Q against XNOR of Ib and Qb
  assign up = (i & qb) | (ib & q);
  assign dn = (ib & qb) | (i & q);

endmodule
