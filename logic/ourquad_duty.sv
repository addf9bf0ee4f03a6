// Duty-correction loop
module ourquad_duty
  import ourquad_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        hold,
  input  logic        accept,
  input  logic        result_valid,
  input  logic        result,
  input  logic [3:0]  result_tag,
  output logic        request,
  output logic [2:0]  request_sel,
  output logic        request_chop,
  output logic [3:0]  request_tag,
  output logic [27:0] codes,
  output logic        done,
  output logic        fail
);

  // The first trial also waits out the injection check's settle and the quadrature loop
  localparam logic [5:0] START_WAIT = 6'd40;

  logic running;
  logic [7:0] open_requests;
  logic [2:0] asked;
  logic [3:0] finished, phase_fail;

  // Settling wait for a code move: half a code on the averages' slow pole, in clk_ring cycles at 8.8 GHz
  function automatic logic [5:0] wait_for(input logic [5:0] move);
    if (move >= 6'd32)      return 6'd32;
    else if (move >= 6'd16) return 6'd26;
    else if (move >= 6'd8)  return 6'd22;
    else if (move >= 6'd4)  return 6'd16;
    else if (move >= 6'd2)  return 6'd11;
    else                    return 6'd6;
  endfunction

  function automatic logic [5:0] distance(input logic signed [6:0] from, input logic signed [6:0] to);
    logic signed [7:0] difference;
    difference = {to[6], to} - {from[6], from};
    return 6'(difference < 0 ? -difference : difference);
  endfunction

  // Each phase searches on its own, in both chop states, and shares only the comparator
  for (genvar p = 0; p < 4; p++) begin : g_phase
    logic is_waiting, is_asking, is_finished, is_fail;
    logic high_side, same, diverged, arrived, step_end;
    logic [5:0] mask, timer, next_mask;
    logic [5:0] kept [2];
    logic [5:0] kept_next [2];
    logic [1:0] awaiting, found, awaiting_next, found_next, open;
    logic signed [6:0] applied, low_trial, high_trial, next_trial, final_code, mean_code;
    logic [4:0] rise, fall;
    logic range_end, trim_end;

    // Both searches share a trial while their kept bits agree, so one settle serves both chop states
    assign same = kept[0] == kept[1];
    assign low_trial = 7'({1'b0, kept[0] | mask}) - 7'sd32;
    assign high_trial = 7'({1'b0, kept[1] | mask}) - 7'sd32;
    assign next_mask = mask >> 1;

    // Keep a bit while the average is below the reference
    assign arrived = is_asking && result_valid && !result_tag[3] && result_tag[1:0] == 2'(p) && !hold;
    for (genvar c = 0; c < 2; c++) begin : g_chop
      logic this_chop;
      assign this_chop = arrived && result_tag[2] == 1'(c);
      assign awaiting_next[c] = awaiting[c] && !this_chop;
      assign found_next[c] = this_chop ? result == 1'(c) : found[c];
    end

    assign kept_next[0] = found_next[0] ? kept[0] | mask : kept[0];
    assign kept_next[1] = found_next[1] ? kept[1] | mask : kept[1];
    assign step_end = arrived && awaiting_next == 2'b00;
    assign diverged = !high_side && !same;
    assign next_trial = diverged ? high_trial : 7'({1'b0, kept_next[0] | next_mask}) - 7'sd32;

    // Result: the mean of the two codes
    assign range_end = kept_next[0] == 6'd0 || kept_next[0] == 6'd63 || kept_next[1] == 6'd0 || kept_next[1] == 6'd63;
    assign mean_code = 7'(mean_to_zero({4'b0, kept_next[0]} + {4'b0, kept_next[1]} - 10'd64));
    assign {rise, fall} = duty_trims(mean_code);
    assign trim_end = rise == 5'd31 || rise == 5'd0 || fall == 5'd31 || fall == 5'd0;

    // Codes in use: the trials while searching, else the result
    assign codes[7*p +: 7] = (running && !is_finished) ? applied : final_code;

    assign finished[p] = is_finished;
    assign phase_fail[p] = is_fail;

    // Requests not yet taken by the comparator
    assign open_requests[p] = open[0];
    assign open_requests[4 + p] = open[1];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        is_waiting <= 1'b0;
        is_asking <= 1'b0;
        is_finished <= 1'b0;
        is_fail <= 1'b0;
        high_side <= 1'b0;
        mask <= '0;
        timer <= '0;
        kept[0] <= '0;
        kept[1] <= '0;
        awaiting <= '0;
        found <= '0;
        open <= '0;
        applied <= '0;
        final_code <= '0;
      end else if (stop) begin
        is_waiting <= 1'b0;
        is_asking <= 1'b0;
        open <= '0;
      end else if (start) begin
        open <= '0;
        is_waiting <= 1'b1;
        is_asking <= 1'b0;
        is_finished <= 1'b0;
        is_fail <= 1'b0;
        high_side <= 1'b0;
        mask <= 6'b100000;
        timer <= START_WAIT;
        kept[0] <= '0;
        kept[1] <= '0;
        applied <= '0;
      end else if (hold) begin

        // Take the whole step again once the ring has settled
        if (is_waiting || is_asking) begin
          is_waiting <= 1'b1;
          is_asking <= 1'b0;
          open <= '0;
          high_side <= 1'b0;
          timer <= wait_for(mask);
          applied <= low_trial;
        end
      end else if (is_waiting) begin
        if (timer == 0) begin
          is_waiting <= 1'b0;
          is_asking <= 1'b1;
          // Ask for the low chop, and the high chop too where the trial is shared
          awaiting <= high_side ? 2'b10 : {same, 1'b1};
          open <= high_side ? 2'b10 : {same, 1'b1};
          if (!high_side) found <= '0;
        end else begin
          timer <= timer - 1'b1;
        end
      end else if (is_asking) begin
        awaiting <= awaiting_next;
        found <= found_next;
        if (accept && asked == 3'(p)) open[0] <= 1'b0;
        if (accept && asked == 3'(4 + p)) open[1] <= 1'b0;
        if (step_end) begin
          is_asking <= 1'b0;
          if (diverged) begin

            // Try the high side's own code where the searches have parted
            high_side <= 1'b1;
            is_waiting <= 1'b1;
            timer <= wait_for(distance(applied, next_trial));
            applied <= next_trial;
          end else begin
            kept[0] <= kept_next[0];
            kept[1] <= kept_next[1];
            high_side <= 1'b0;
            if (mask != 6'b000001) begin
              mask <= next_mask;
              is_waiting <= 1'b1;
              timer <= wait_for(distance(applied, next_trial));
              applied <= next_trial;
            end else begin
              is_finished <= 1'b1;
              final_code <= mean_code;
              is_fail <= range_end || trim_end;
            end
          end
        end
      end
  end

  // Serve the lowest open request
  always_comb begin
    asked = '0;
    for (int k = 7; k >= 0; k--) if (open_requests[k]) asked = 3'(k);
  end

  assign request = open_requests != 0 && !hold;
  assign request_sel = {1'b0, asked[1:0]};
  assign request_chop = asked[2];
  assign request_tag = {1'b0, asked};

  // Whole search: done once every phase has its mean

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (stop) begin
      running <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (running && finished == 4'b1111) begin
      running <= 1'b0;
      done <= 1'b1;
      fail <= |phase_fail;
    end

endmodule
