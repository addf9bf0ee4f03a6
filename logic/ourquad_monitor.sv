// Monitor conversions and limit comparison
module ourquad_monitor
  import ourquad_pkg::*;
#(
  parameter int FIRST_WAIT = 24,
  parameter int PAIR_WAIT = 20
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [7:0]  limit_duty,
  input  logic [7:0]  limit_quad,
  input  logic        accept,
  input  logic        result_valid,
  input  logic        result,
  input  logic [2:0]  result_tag,
  output logic        request,
  output logic [2:0]  request_sel,
  output logic        request_chop,
  output logic [7:0]  request_dac,
  output logic [2:0]  request_tag,
  output logic [1:0]  mon_sel,
  output logic [31:0] duty_readings,
  output logic [31:0] quad_readings,
  output logic        pass_done,
  output logic        in_limit
);

  typedef enum logic [1:0] {IDLE, WAIT, DECIDE, STORE} state_t;

  state_t state;
  logic [2:0] reading;
  logic [5:0] timer;
  logic [7:0] value [2];
  logic [7:0] mask [2];
  logic [1:0] pending;
  logic [7:0] value_next [2];
  logic [7:0] mask_next [2];
  logic [1:0] pending_next;
  logic side;
  logic finished;
  logic signed [8:0] mean, mean_held;
  logic signed [9:0] quad_value;
  logic signed [7:0] duty_x, duty_y;
  logic [7:0] quad_stored;
  logic [1:0] following;
  logic [8:0] magnitude [8];

  // Apply a decision in the cycle it arrives, so the next trial is not late
  for (genvar s = 0; s < 2; s++) begin : g_side
    logic arrived;
    assign arrived = state == DECIDE && result_valid && result_tag == {2'b10, 1'(s)};
    assign value_next[s] = (arrived && result != 1'(s)) ? value[s] | mask[s] : value[s];
    assign mask_next[s] = arrived ? mask[s] >> 1 : mask[s];
    assign pending_next[s] = arrived ? 1'b0 : pending[s];
  end

  // Alternate the chop-low and chop-high conversions
  assign request = state == DECIDE && !pending_next[side] && mask_next[side] != 0;
  assign request_sel = reading[2] ? 3'd4 : reading;
  assign request_chop = side;
  assign request_dac = value_next[side] | mask_next[side];
  assign request_tag = {2'b10, side};
  assign finished = state == DECIDE && pending == 2'b00 && mask[0] == 0 && mask[1] == 0;

  // Reading: the mean of both codes less mid-scale
  assign mean = mean_to_zero({2'b00, value[0]} + {2'b00, value[1]} - 10'd256);
  assign following = reading[1:0] + 2'd1;
  assign duty_x = duty_readings[8*reading[1:0] +: 8];
  assign duty_y = duty_readings[8*following +: 8];
  assign quad_value = {mean_held[8], mean_held} - ({{2{duty_y[7]}}, duty_y} - {{2{duty_x[7]}}, duty_x});
  assign quad_stored = (quad_value > 10'sd127) ? 8'd127 : (quad_value < -10'sd128) ? 8'h80 : quad_value[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      reading <= '0;
      timer <= '0;
      value[0] <= '0;
      value[1] <= '0;
      mask[0] <= '0;
      mask[1] <= '0;
      pending <= '0;
      side <= 1'b0;
      mon_sel <= '0;
      mean_held <= '0;
      duty_readings <= '0;
      quad_readings <= '0;
      pass_done <= 1'b0;
    end else begin
      pass_done <= 1'b0;
      value[0] <= value_next[0];
      value[1] <= value_next[1];
      mask[0] <= mask_next[0];
      mask[1] <= mask_next[1];
      pending <= pending_next;
      if (accept) begin
        pending[side] <= 1'b1;
        side <= !side;
      end

      if (!run) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            state <= WAIT;
            reading <= '0;
            timer <= 6'(FIRST_WAIT);
            mon_sel <= '0;
          end

          WAIT:
            if (timer == 0) begin
              state <= DECIDE;
              value[0] <= '0;
              value[1] <= '0;
              mask[0] <= 8'h80;
              mask[1] <= 8'h80;
              pending <= '0;
              side <= 1'b0;
            end else begin
              timer <= timer - 1'b1;
            end

          // Hold the mean a cycle to keep the subtraction off the adder's path
          DECIDE:
            if (finished) begin
              mean_held <= mean;
              state <= STORE;
            end

          // Store the reading and move to the next
          STORE: begin
            if (!reading[2]) duty_readings[8*reading[1:0] +: 8] <= mean_held[7:0];
            else quad_readings[8*reading[1:0] +: 8] <= quad_stored;
            reading <= reading + 1'b1;
            state <= WAIT;
            timer <= '0;
            if (reading == 3'd7) begin
              pass_done <= 1'b1;
              mon_sel <= '0;
            end else if (reading >= 3'd4) begin
              mon_sel <= reading[1:0] + 2'd1;
              timer <= 6'(PAIR_WAIT);
            end
          end

          default: ;
        endcase
      end
    end

  // Compare every stored reading with its limit
  logic [7:0] inside_limit;

  for (genvar k = 0; k < 4; k++) begin : g_limit
    logic [7:0] duty_value, quad_value_stored;
    assign duty_value = duty_readings[8*k +: 8];
    assign quad_value_stored = quad_readings[8*k +: 8];
    assign magnitude[k] = duty_value[7] ? 9'd0 - {1'b1, duty_value} : {1'b0, duty_value};
    assign magnitude[k+4] = quad_value_stored[7] ? 9'd0 - {1'b1, quad_value_stored} : {1'b0, quad_value_stored};
    assign inside_limit[k] = magnitude[k] <= {1'b0, limit_duty};
    assign inside_limit[k+4] = magnitude[k+4] <= {1'b0, limit_quad};
  end

  assign in_limit = &inside_limit;

endmodule
