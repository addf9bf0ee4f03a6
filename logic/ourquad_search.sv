// Range and band search
module ourquad_search
  import ourquad_pkg::*;
#(
  parameter int SETTLE = 4,
  parameter int RANGE_WINDOW = 32,
  parameter int BAND_WINDOW = 64,
  parameter int COMPARE_WINDOW = 128,
  parameter int FAIL_COUNTS = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [COUNT_WIDTH-1:0] count,
  input  logic                   start,
  input  logic                   stop,
  input  logic                   step_down,
  input  logic                   step_up,
  output logic [2:0]             range_code,
  output logic [3:0]             band,
  output logic                   done,
  output logic                   fail
);

  typedef enum logic [2:0] {IDLE, RANGE_SEARCH, BAND_SEARCH, COMPARE} state_t;

  state_t state;
  logic measuring, second;
  logic [7:0] timer;
  logic [COUNT_WIDTH-1:0] snapshot, window_count, first_error, compare_error;
  logic [2:0] range_kept, range_mask;
  logic [3:0] band_kept, band_mask, band_first, kept_next;
  logic keep, fast, window_end;

  assign window_count = count - snapshot;
  assign window_end = measuring && timer == 0;
  assign keep = window_count < COUNT_WIDTH'(BAND_WINDOW);
  assign kept_next = keep ? band_kept | band_mask : band_kept;

  // Error of a neighbour over the compare window, and whether it runs fast
  assign fast = window_count < COUNT_WIDTH'(COMPARE_WINDOW);
  assign compare_error = fast ? COUNT_WIDTH'(COMPARE_WINDOW) - window_count
                              : window_count - COUNT_WIDTH'(COMPARE_WINDOW);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      measuring <= 1'b0;
      second <= 1'b0;
      timer <= '0;
      snapshot <= '0;
      first_error <= '0;
      range_kept <= '0;
      range_mask <= '0;
      band_kept <= '0;
      band_mask <= '0;
      band_first <= '0;
      range_code <= '0;
      band <= 4'd15;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;

      // Settle after each code change, then count over the window
      if (state != IDLE) begin
        if (timer != 0) begin
          timer <= timer - 1'b1;
        end else if (!measuring) begin
          measuring <= 1'b1;
          snapshot <= count;
          case (state)
            RANGE_SEARCH: timer <= 8'(RANGE_WINDOW - 1);
            BAND_SEARCH:  timer <= 8'(BAND_WINDOW - 1);
            default:      timer <= 8'(COMPARE_WINDOW - 1);
          endcase
        end
      end

      if (stop) begin
        state <= IDLE;
        measuring <= 1'b0;
        timer <= '0;
      end else if (start) begin
        state <= RANGE_SEARCH;
        measuring <= 1'b0;
        timer <= 8'(SETTLE - 1);
        range_kept <= '0;
        range_mask <= 3'b100;
        range_code <= 3'b100;
        band <= 4'd8;
        fail <= 1'b0;
      end else if (step_down && band != 0) begin
        band <= band - 1'b1;
      end else if (step_up && band != 15) begin
        band <= band + 1'b1;
      end else if (window_end) begin
        measuring <= 1'b0;
        timer <= 8'(SETTLE - 1);
        case (state)

          // Keep a range bit while the ring is still slow
          RANGE_SEARCH: begin
            if (range_mask == 3'b001) begin
              range_code <= (window_count > COUNT_WIDTH'(RANGE_WINDOW)) ? range_kept | range_mask : range_kept;
              state <= BAND_SEARCH;
              band_kept <= '0;
              band_mask <= 4'b1000;
              band <= 4'b1000;
            end else begin
              if (window_count > COUNT_WIDTH'(RANGE_WINDOW)) begin
                range_kept <= range_kept | range_mask;
                range_code <= range_kept | range_mask | (range_mask >> 1);
              end else begin
                range_code <= range_kept | (range_mask >> 1);
              end
              range_mask <= range_mask >> 1;
            end
          end

          // Keep a band bit while the ring is still fast; the last bit is tried over the compare window
          BAND_SEARCH: begin
            band_kept <= kept_next;
            band_mask <= band_mask >> 1;
            band <= kept_next | (band_mask >> 1);
            if (band_mask == 4'b0010) begin
              state <= COMPARE;
              second <= 1'b0;
            end
          end

          // Measure the other neighbour of the clock, keep the nearer and fail when neither is near enough
          COMPARE:
            if (!second && fast && band == 4'd15) begin
              state <= IDLE;
              timer <= '0;
              done <= 1'b1;
              fail <= compare_error > COUNT_WIDTH'(FAIL_COUNTS);
            end else if (!second) begin
              second <= 1'b1;
              first_error <= compare_error;
              band_first <= band;
              band <= fast ? band + 1'b1 : band - 1'b1;
            end else begin
              state <= IDLE;
              timer <= '0;
              done <= 1'b1;

              // A tie leaves the clock within a count of midway, and keeps the faster band
              if (compare_error < first_error || (compare_error == first_error && band < band_first)) begin
                fail <= compare_error > COUNT_WIDTH'(FAIL_COUNTS);
              end else begin
                band <= band_first;
                fail <= first_error > COUNT_WIDTH'(FAIL_COUNTS);
              end
            end

          default: ;
        endcase
      end
    end

endmodule
