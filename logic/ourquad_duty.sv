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
  input  logic [2:0]  result_tag,
  output logic        request,
  output logic [2:0]  request_sel,
  output logic        request_chop,
  output logic [2:0]  request_tag,
  output logic [27:0] codes,
  output logic        done,
  output logic        fail
);

  typedef enum logic [1:0] {IDLE, WAIT, DECIDE} state_t;

  state_t state;
  logic search;
  logic [5:0] mask;
  logic [5:0] timer, step_wait;
  logic [2:0] issued, received;
  logic [5:0] kept [4];
  logic [5:0] kept_next [4];
  logic [5:0] low [4];
  logic signed [6:0] final_code [4];
  logic signed [6:0] mean_code [4];
  logic [9:0] mean_trims [4];
  logic [3:0] range_end, trim_end;
  logic decision, step_end;

  // Settling wait before each step, shorter as the code change shrinks
  function automatic logic [5:0] wait_for(input logic [5:0] step_mask);
    case (step_mask)
      6'b100000: return 6'd40;
      6'b010000: return 6'd36;
      6'b001000: return 6'd28;
      6'b000100: return 6'd20;
      6'b000010: return 6'd14;
      default:   return 6'd10;
    endcase
  endfunction

  assign step_wait = wait_for(mask);

  // Ask for one decision a phase, chop fixed for the whole search
  assign request = state == DECIDE && issued != 3'd4 && !hold;
  assign request_sel = issued;
  assign request_chop = search;
  assign request_tag = issued;

  // Keep a bit while the average is below the reference
  assign decision = state == DECIDE && result_valid && !hold;
  assign step_end = decision && received == 3'd3;

  for (genvar p = 0; p < 4; p++) begin : g_phase
    logic [4:0] rise, fall;
    assign kept_next[p] = (decision && result_tag == 3'(p) && result == search) ? kept[p] | mask : kept[p];
    assign range_end[p] = kept_next[p] == 6'd0 || kept_next[p] == 6'd63;
    assign mean_code[p] = 7'(mean_to_zero({4'b0, low[p]} + {4'b0, kept_next[p]} - 10'd64));
    assign mean_trims[p] = duty_trims(mean_code[p]);
    assign {rise, fall} = mean_trims[p];
    assign trim_end[p] = rise == 5'd31 || rise == 5'd0 || fall == 5'd31 || fall == 5'd0;

    // Codes in use: the trials while searching, else the result
    assign codes[7*p +: 7] = (state != IDLE) ? {1'b0, kept[p] | mask} - 7'd32 : final_code[p];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      search <= 1'b0;
      mask <= '0;
      timer <= '0;
      issued <= '0;
      received <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      for (int p = 0; p < 4; p++) begin
        kept[p] <= '0;
        low[p] <= '0;
        final_code[p] <= '0;
      end
    end else if (stop) begin
      state <= IDLE;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (start) begin
      state <= WAIT;
      search <= 1'b0;
      mask <= 6'b100000;
      timer <= wait_for(6'b100000);
      issued <= '0;
      received <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      for (int p = 0; p < 4; p++) kept[p] <= '0;
    end else if (hold) begin
      if (state != IDLE) begin
        state <= WAIT;
        timer <= step_wait;
        issued <= '0;
        received <= '0;
      end
    end else begin
      for (int p = 0; p < 4; p++) kept[p] <= kept_next[p];
      if (accept) issued <= issued + 1'b1;
      if (decision) received <= received + 1'b1;

      case (state)
        WAIT:
          if (timer == 0) begin
            state <= DECIDE;
            issued <= '0;
            received <= '0;
          end else begin
            timer <= timer - 1'b1;
          end

        DECIDE:
          if (step_end) begin
            if (mask != 6'b000001) begin
              mask <= mask >> 1;
              state <= WAIT;
              timer <= wait_for(mask >> 1);
            end else if (!search) begin

              // End of the chop-low search
              for (int p = 0; p < 4; p++) begin
                low[p] <= kept_next[p];
                kept[p] <= '0;
              end
              if (|range_end) fail <= 1'b1;
              search <= 1'b1;
              mask <= 6'b100000;
              state <= WAIT;
              timer <= wait_for(6'b100000);
            end else begin

              // End of the chop-high search: the mean of both
              for (int p = 0; p < 4; p++) final_code[p] <= mean_code[p];
              if (|range_end || |trim_end) fail <= 1'b1;
              done <= 1'b1;
              state <= IDLE;
            end
          end

        default: ;
      endcase
    end

endmodule
