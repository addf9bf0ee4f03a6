// Clock receiver
`timescale 1ps / 1fs

// The receiver's delay is common to the injection and to the reference
// divider, so it is left out. Both legs keep their last level when the pads stop.
module receiver (
  input  logic pad,
  output logic out
);

  assign out = pad;

endmodule
