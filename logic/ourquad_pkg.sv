// Shared logic constants
package ourquad_pkg;

  localparam int COUNT_WIDTH = 10;
  localparam logic [4:0] TRIM_BASE = 5'd16;
  localparam logic [7:0] DAC_MID = 8'd128;

  // Map a signed duty code to its {rise, fall} trims
  function automatic logic [9:0] duty_trims(input logic signed [6:0] code);
    logic [6:0] magnitude, half_down, half_up, rise, fall;
    magnitude = (code < 0) ? 7'(-code) : 7'(code);
    half_down = magnitude >> 1;
    half_up = (magnitude + 7'd1) >> 1;
    if (code >= 0) begin
      rise = 7'(TRIM_BASE) - half_down;
      fall = 7'(TRIM_BASE) + half_up;
    end else begin
      rise = 7'(TRIM_BASE) + half_up;
      fall = 7'(TRIM_BASE) - half_down;
    end

    // Clamp at the top of the trim range; the bottom is never passed
    if (rise > 7'd31) rise = 7'd31;
    if (fall > 7'd31) fall = 7'd31;
    return {5'(rise), 5'(fall)};
  endfunction

  // Mean of two codes, a half rounded towards zero
  function automatic logic signed [8:0] mean_to_zero(input logic signed [9:0] sum);
    logic signed [9:0] adjusted;
    adjusted = (sum < 0) ? sum + 10'sd1 : sum;
    return 9'(adjusted >>> 1);
  endfunction

endpackage
