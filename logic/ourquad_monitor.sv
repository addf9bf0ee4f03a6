// Monitor conversions and limit comparison
module ourquad_monitor
  import ourquad_pkg::*;
#(
  parameter int FIRST_WAIT = 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [7:0]  limit_duty,
  input  logic [7:0]  limit_quad,
  input  logic        accept,
  input  logic        result_valid,
  input  logic        result,
  input  logic [3:0]  result_tag,
  output logic        request,
  output logic [2:0]  request_sel,
  output logic        request_chop,
  output logic [7:0]  request_dac,
  output logic [3:0]  request_tag,
  output logic [1:0]  mon_sel,
  output logic [31:0] duty_readings,
  output logic [31:0] quad_readings,
  output logic        pass_done,
  output logic        in_limit
);

  typedef enum logic [2:0] {IDLE, WAIT, DECIDE, FINISH} state_t;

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
  logic signed [8:0] mean;
  logic signed [8:0] centre [4];
  logic [31:0] quad_next;
  logic [8:0] magnitude [8];

  // Apply a decision in the cycle it arrives, so the next trial is not late
  for (genvar s = 0; s < 2; s++) begin : g_side
    logic arrived;
    assign arrived = state == DECIDE && result_valid && result_tag == {3'b100, 1'(s)};
    assign value_next[s] = (arrived && result != 1'(s)) ? value[s] | mask[s] : value[s];
    assign mask_next[s] = arrived ? mask[s] >> 1 : mask[s];
    assign pending_next[s] = arrived ? 1'b0 : pending[s];
  end

  // Alternate the chop-low and chop-high conversions
  assign request = state == DECIDE && !pending_next[side] && mask_next[side] != 0;
  assign request_sel = reading[0] ? {1'b0, reading[2:1]} : 3'd4;
  assign request_chop = side;
  assign request_dac = value_next[side] | mask_next[side];
  assign request_tag = {3'b100, side};
  assign finished = state == DECIDE && pending_next == 2'b00 && mask_next[0] == 0 && mask_next[1] == 0;

  // Reading: the mean of both codes less mid-scale
  assign mean = mean_to_zero({2'b00, value_next[0]} + {2'b00, value_next[1]} - 10'd256);

  // Rising-edge spacing: the centre spacing less half the pair's duty difference, in the same steps
  for (genvar k = 0; k < 4; k++) begin : g_quad
    logic signed [7:0] duty_x, duty_y;
    logic signed [9:0] quad_value;
    assign duty_x = duty_readings[8*k +: 8];
    assign duty_y = duty_readings[8*((k + 1) % 4) +: 8];
    assign quad_value = {centre[k][8], centre[k]} - ({{2{duty_y[7]}}, duty_y} - {{2{duty_x[7]}}, duty_x});
    assign quad_next[8*k +: 8] = (quad_value > 10'sd127) ? 8'd127 : (quad_value < -10'sd128) ? 8'h80 : quad_value[7:0];
  end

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
      for (int k = 0; k < 4; k++) centre[k] <= '0;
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

          // Store the reading and start the next at once; a pair is selected a whole duty reading before its own
          DECIDE:
            if (finished) begin
              value[0] <= '0;
              value[1] <= '0;
              mask[0] <= 8'h80;
              mask[1] <= 8'h80;
              pending <= '0;
              side <= 1'b0;
              reading <= reading + 1'b1;
              if (reading[0]) begin
                duty_readings[8*reading[2:1] +: 8] <= mean[7:0];
              end else begin
                centre[reading[2:1]] <= mean;
                mon_sel <= reading[2:1] + 2'd1;
              end
              if (reading == 3'd7) state <= FINISH;
            end

          // Take the duty difference out of each pair once all four phases are read
          FINISH: begin
            quad_readings <= quad_next;
            pass_done <= 1'b1;
            state <= WAIT;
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
