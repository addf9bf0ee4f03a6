// Injection check and count accumulator
module ourquad_check
  import ourquad_pkg::*;
#(
  parameter int SETTLE = 32,
  parameter int WINDOW = 256,
  parameter int IDLE_LIMIT = 8
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [COUNT_WIDTH-1:0] count,
  input  logic                   start,
  input  logic                   stop,
  output logic                   settling,
  output logic                   passed,
  output logic                   fail,
  output logic                   slow,
  output logic                   slip,
  output logic                   no_clock
);

  typedef enum logic [2:0] {IDLE, SETTLE_WAIT, COUNTING, JUDGE, PASSED} state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] previous, delta;
  logic [8:0] timer;
  logic [3:0] idle_cycles;
  logic signed [3:0] accumulator, sum;
  logic [1:0] step;

  // Count increase this cycle, limited to 3
  assign delta = count - previous;
  assign step = (delta > 3) ? 2'd3 : delta[1:0];
  assign sum = accumulator + $signed({2'b00, step}) - 4'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      idle_cycles <= '0;
    end else begin
      previous <= count;
      if (delta != 0) idle_cycles <= '0;
      else if (idle_cycles != 4'(IDLE_LIMIT)) idle_cycles <= idle_cycles + 1'b1;
    end

  assign no_clock = idle_cycles == 4'(IDLE_LIMIT);

  // Settle, then accumulate the count difference
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      accumulator <= '0;
      fail <= 1'b0;
    end else begin
      fail <= 1'b0;
      // Keep the accumulator through a stop, so slip cannot fall in the same edge as the state that gates lock
      if (stop) begin
        state <= IDLE;
      end else if (start) begin
        state <= SETTLE_WAIT;
        timer <= 9'(SETTLE - 1);
        accumulator <= '0;
      end else begin
        case (state)
          SETTLE_WAIT:
            if (timer == 0) begin
              state <= COUNTING;
              timer <= 9'(WINDOW - 1);
            end else begin
              timer <= timer - 1'b1;
            end
          COUNTING: begin
            accumulator <= sum;
            if (sum <= -2 && delta == 0) begin
              state <= JUDGE;
            end else if (sum >= 2 || sum <= -2) begin
              state <= IDLE;
              fail <= 1'b1;
            end else if (timer == 0) begin
              state <= PASSED;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // A missing count is a fast ring only if clk_ref returns before no clock
          JUDGE:
            if (delta != 0) begin
              state <= IDLE;
              fail <= 1'b1;
            end

          PASSED:
            if (sum > 3) accumulator <= 4'sd3;
            else if (sum < -3) accumulator <= -4'sd3;
            else accumulator <= sum;
          default: ;
        endcase
      end
    end

  assign settling = state == SETTLE_WAIT;
  assign passed = state == PASSED;
  assign slow = !accumulator[3];
  assign slip = accumulator >= 2 || accumulator <= -2;

endmodule
