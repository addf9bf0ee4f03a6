// Comparator input mux with chop swap
`timescale 1ps / 1fs

module sense_mux (
  input  real        avg_i,
  input  real        avg_q,
  input  real        avg_ib,
  input  real        avg_qb,
  input  real        mon,
  input  real        reference,
  input  real        dac,
  input  logic [2:0] sel,
  input  logic       chop,
  output real        inp,
  output real        inn
);

  real positive, negative;

  always @* begin
    case (sel)
      3'd0: begin positive = avg_i;     negative = dac;       end
      3'd1: begin positive = avg_q;     negative = dac;       end
      3'd2: begin positive = avg_ib;    negative = dac;       end
      3'd3: begin positive = avg_qb;    negative = dac;       end
      3'd4: begin positive = mon;       negative = dac;       end
      3'd5: begin positive = reference; negative = dac;       end
      default: begin positive = reference; negative = reference; end
    endcase
    inp = chop ? negative : positive;
    inn = chop ? positive : negative;
  end

endmodule
