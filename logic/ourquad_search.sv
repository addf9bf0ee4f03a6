// Range and band search
module ourquad_search
  import ourquad_pkg::*;
#(
  parameter int SETTLE = 4,
  // A band trial waits until the ring has pulled in. The count lags the band code by four clk_ring cycles (band
  // register, Gray synchronizer and decode), and a band a little inside its lock edge takes about 100 ring cycles.
  parameter int BAND_SETTLE = 16,
  parameter int RANGE_WINDOW = 32,
  parameter int BAND_WINDOW = 64,
  parameter int FAIL_COUNTS = 2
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

  typedef enum logic [2:0] {IDLE, RANGE_SEARCH, BAND_SEARCH, NEIGHBOURS} state_t;

  state_t state;
  logic measuring;
  logic [7:0] timer;
  logic [COUNT_WIDTH-1:0] snapshot, window_count;
  logic [2:0] range_kept, range_mask;
  logic [3:0] band_kept, band_mask, kept_next, top;
  logic [4:0] lowest_dropped;
  logic [3:0] prior_band;
  logic have_prior;
  logic keep, window_end;

  // Signed count errors of the top band kept, the band above it and the two below it, and of the top band and the
  // one above over the longer compare window
  logic signed [COUNT_WIDTH:0] error, error_long, error_top, error_above, error_below, error_second;
  logic signed [COUNT_WIDTH:0] long_top, long_above, prior_error;
  logic have_top, have_above, have_below, have_second, have_long_top, have_long_above, straddle;

  assign window_count = count - snapshot;
  assign window_end = measuring && timer == 0;
  assign error = $signed({1'b0, window_count}) - $signed((COUNT_WIDTH + 1)'(BAND_WINDOW));
  assign error_long = $signed({1'b0, window_count}) - $signed((COUNT_WIDTH + 1)'(2 * BAND_WINDOW));

  // A locked band counts exactly the target, so an equal count keeps the band
  assign keep = window_count <= COUNT_WIDTH'(BAND_WINDOW);
  assign kept_next = keep ? band_kept | band_mask : band_kept;

  function automatic logic [COUNT_WIDTH:0] size(input logic signed [COUNT_WIDTH:0] value);
    return value < 0 ? -value : value;
  endfunction

  // A band counting W + e over a window of W runs at W / (W + e) of the clock's half, so of a fast band (e < 0)
  // and a slow one (e > 0) equally far off in frequency ratio the slow one counts fewer; compare the ratios, not the
  // counts, so (W + e_fast)(W + e_slow) < W^2 puts the slow band nearer
  function automatic logic slow_nearer(input logic signed [COUNT_WIDTH:0] fast, input logic signed [COUNT_WIDTH:0] slow,
                                       input int window);
    logic signed [2*COUNT_WIDTH+3:0] sum, product;
    sum = $signed((2*COUNT_WIDTH+4)'(window)) * (fast + slow);
    product = fast * slow;
    return sum + product < 0;
  endfunction

  // Choice once the counts around the top band are in
  logic next_known, choice_ready, pick_fail;
  logic [3:0] next_band, pick;

  // The top band counts under the target and the one above over it, neither exact
  assign straddle = state == NEIGHBOURS && have_top && have_above && top != 4'd15 && error_top < 0 && error_above > 0;

  always_comb begin
    next_known = 1'b0;
    next_band = top;
    pick = top;
    if (!have_top) begin
      next_band = top;
    end else if (top != 4'd15 && !have_above) begin
      next_band = top + 1'b1;
    end else if (error_top > 0) begin

      // Even the fastest band is slow
      next_known = 1'b1;
      pick = top;
    end else if (error_top < 0 && (top == 4'd15 || error_above <= 0)) begin

      // Even the slowest band is fast, or the band above counts no more than the target
      next_known = 1'b1;
      pick = (top != 4'd15 && size(error_above) < size(error_top)) ? top + 1'b1 : top;
    end else if (error_top < 0 && !have_long_top) begin
      next_band = top;
    end else if (error_top < 0 && !have_long_above) begin
      next_band = top + 1'b1;
    end else if (error_top < 0) begin

      // The pair straddles the clock with neither exact, so each is counted again over twice the window, which
      // resolves their pulled errors to half a count of the trial window, and the nearer wins
      next_known = 1'b1;
      pick = slow_nearer(long_top, long_above, 2 * BAND_WINDOW) ? top + 1'b1 : top;
    end else if (top == 4'd0) begin
      next_known = 1'b1;
    end else if (!have_below) begin
      next_band = top - 1'b1;
    end else if (error_below != 0) begin

      // The top band locks alone
      next_known = 1'b1;
    end else if (top == 4'd1) begin
      next_known = 1'b1;
    end else if (!have_second) begin
      next_band = top - 4'd2;
    end else begin

      // Three locked bands keep the middle one; of a locked pair, the side whose outer band pulls nearer wins
      next_known = 1'b1;
      if (error_second == 0 || top == 4'd15 || !slow_nearer(error_second, error_above, BAND_WINDOW)) pick = top - 1'b1;
      else pick = top;
    end
  end

  assign choice_ready = next_known;
  assign pick_fail = pick == top ? size(error_top) > FAIL_COUNTS
                   : pick == top + 1'b1 ? size(error_above) > FAIL_COUNTS
                   : 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      measuring <= 1'b0;
      timer <= '0;
      snapshot <= '0;
      range_kept <= '0;
      range_mask <= '0;
      band_kept <= '0;
      band_mask <= '0;
      top <= '0;
      lowest_dropped <= 5'd16;
      error_top <= '0;
      error_above <= '0;
      error_below <= '0;
      error_second <= '0;
      long_top <= '0;
      long_above <= '0;
      prior_band <= '0;
      prior_error <= '0;
      have_prior <= 1'b0;
      have_top <= 1'b0;
      have_above <= 1'b0;
      have_below <= 1'b0;
      have_second <= 1'b0;
      have_long_top <= 1'b0;
      have_long_above <= 1'b0;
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
          timer <= state == RANGE_SEARCH ? 8'(RANGE_WINDOW - 1) : straddle ? 8'(2 * BAND_WINDOW - 1)
                 : 8'(BAND_WINDOW - 1);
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
      end else if (state == NEIGHBOURS && !measuring && choice_ready) begin
        state <= IDLE;
        measuring <= 1'b0;
        timer <= '0;
        band <= pick;
        done <= 1'b1;
        fail <= pick_fail;
      end else if (window_end) begin
        measuring <= 1'b0;
        timer <= state == RANGE_SEARCH && range_mask != 3'b001 ? 8'(SETTLE - 1) : 8'(BAND_SETTLE - 1);
        case (state)

          // Keep a range bit while the ring is still slow
          RANGE_SEARCH: begin
            if (range_mask == 3'b001) begin
              range_code <= (window_count > COUNT_WIDTH'(RANGE_WINDOW)) ? range_kept | range_mask : range_kept;
              state <= BAND_SEARCH;
              band_kept <= '0;
              band_mask <= 4'b1000;
              band <= 4'b1000;
              lowest_dropped <= 5'd16;
              have_top <= 1'b0;
              have_above <= 1'b0;
              have_below <= 1'b0;
              have_second <= 1'b0;
              have_long_top <= 1'b0;
              have_long_above <= 1'b0;
              have_prior <= 1'b0;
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

          // Keep a band bit while the ring is fast or locked, and note the errors of the kept band and the one above
          // The lowest band dropped is the one above the last kept, and a kept band one below it is the next
          BAND_SEARCH: begin
            band_kept <= kept_next;
            band_mask <= band_mask >> 1;
            if (keep) begin
              have_top <= 1'b1;
              error_top <= error;
              have_below <= have_top && band_mask == 4'b0001;
              error_below <= error_top;
              have_prior <= have_top;
              prior_band <= band_kept;
              prior_error <= error_top;
            end else if ({1'b0, band} < lowest_dropped) begin
              lowest_dropped <= {1'b0, band};
              error_above <= error;
            end
            if (band_mask == 4'b0001) begin
              state <= NEIGHBOURS;
              top <= kept_next;
              band <= kept_next;
              have_above <= keep ? lowest_dropped == {1'b0, kept_next} + 5'd1 : {1'b0, band} == {1'b0, kept_next} + 5'd1;

              // A kept trial two bands below the last kept one is the second below, so it is not counted again
              have_second <= !keep && have_prior && prior_band == band_kept - 4'd2;
              error_second <= prior_error;
            end else begin
              band <= kept_next | (band_mask >> 1);
            end
          end

          // Store the count of the band just measured
          NEIGHBOURS:
            if (straddle && band == top) begin
              have_long_top <= 1'b1;
              long_top <= error_long;
            end else if (straddle) begin
              have_long_above <= 1'b1;
              long_above <= error_long;
            end else if (band == top) begin
              have_top <= 1'b1;
              error_top <= error;
            end else if (band == top + 1'b1) begin
              have_above <= 1'b1;
              error_above <= error;
            end else if (band == top - 1'b1) begin
              have_below <= 1'b1;
              error_below <= error;
            end else begin
              have_second <= 1'b1;
              error_second <= error;
            end

          default: ;
        endcase
      end else if (state == NEIGHBOURS && !measuring && band != next_band) begin

        // Move to the next band to count, and settle there
        band <= next_band;
        timer <= 8'(BAND_SETTLE - 1);
      end
    end

endmodule
