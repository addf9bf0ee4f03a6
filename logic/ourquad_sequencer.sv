// Calibration sequencer, lock and loss of lock
module ourquad_sequencer #(
  parameter int START_WAIT = 16,
  parameter int STEP_WAIT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       force_band,
  input  logic       force_trim,
  input  logic       quad_en,
  input  logic       duty_en,
  input  logic       mon_en,
  input  logic       no_clock,
  input  logic       kick_event,
  input  logic       halt,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] band,
  input  logic       check_settling,
  input  logic       check_passed,
  input  logic       check_fail,
  input  logic       check_slow,
  input  logic       check_slip,
  input  logic       duty_done,
  input  logic       duty_fail,
  input  logic       mon_pass_done,
  input  logic       in_limit,
  output logic       offset_start,
  output logic       injen,
  output logic       qrst,
  output logic       qhold,
  output logic       search_start,
  output logic       search_stop,
  output logic       step_down,
  output logic       step_up,
  output logic       check_start,
  output logic       check_stop,
  output logic       duty_start,
  output logic       duty_stop,
  output logic       duty_hold,
  output logic       mon_run,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       band_fail,
  output logic       mon_fail,
  output logic       busy
);

  typedef enum logic [2:0] {START, SEARCH, CHECK, STEP, TRACK, FAIL} state_t;

  state_t state;
  logic [4:0] timer;
  logic retried, mon_allowed, mon_first, lock_seen, pass_judged;
  logic [1:0] passes_out;
  logic duty_finished, quad_parked, lock_ready, can_step, lost, begin_check, to_fail, duty_failed, mon_failed;
  logic force_trim_last, duty_en_last, mon_en_last, changed, redo, gap, again, quiet, trim_search;

  assign duty_finished = force_trim || !duty_en || duty_done;

  // With the quadrature loop disabled the pump still settles through the check, and is held from the first
  // cycle in which the check has passed and the trims are final, so vq keeps the null of the trims in use
  assign quad_parked = !quad_en && state == TRACK && duty_finished;
  assign lock_ready = state == TRACK && duty_finished && !duty_fail && (mon_first || !mon_en);
  assign lock = lock_ready && in_limit && !check_slip;
  assign lost = state == TRACK && (check_slip || (lock_seen && !in_limit));

  // A clock gap sends a search or check back to the start, since its counts can no longer judge a band
  assign gap = no_clock && (state == SEARCH || state == CHECK || state == STEP);

  // Calibrate again after a kick, a gap, a change of the trim or monitor enables after lock, or while the ring has failed
  assign changed = force_trim != force_trim_last || duty_en != duty_en_last || mon_en != mon_en_last;
  assign again = lost || gap || kick_event || (changed && (lock_seen || state == FAIL)) || halt;

  // Before lock the band found still holds, so such a change only runs the check, duty correction and monitor again
  assign redo = changed && !lock_seen && (state == CHECK || state == STEP || state == TRACK);
  assign trim_search = duty_en && !force_trim;
  assign quiet = !restart && !again;
  assign can_step = !retried && !force_band && (check_slow ? band != 4'd0 : band != 4'd15);
  assign begin_check = (state == START && timer == 0 && !no_clock && force_band)
                    || (state == SEARCH && search_done && !search_fail);
  assign to_fail = (state == SEARCH && search_done && search_fail) || (state == CHECK && check_fail && !can_step);

  // A failed duty search or a second monitor pass out of limit before lock also ends calibration
  assign duty_failed = (state == CHECK || state == TRACK) && duty_done && duty_fail && !force_trim && duty_en;
  assign mon_failed = (state == CHECK || state == TRACK) && pass_judged && !in_limit && !lock_seen
                      && passes_out == 2'd1;
  assign busy = state != FAIL && !lock_ready;
  assign mon_run = mon_allowed && mon_en;

  // Hold the duty loop while a retry steps the band and settles
  assign duty_hold = state == STEP || (state == CHECK && retried && check_settling);

  // Start and stop the blocks on state changes
  always_comb begin
    search_start = quiet && state == START && timer == 0 && !no_clock && !force_band;
    offset_start = quiet && state == START && timer == 0 && !no_clock;
    check_start = quiet && (begin_check || (state == STEP && timer == 0) || redo);
    duty_start = quiet && (begin_check || redo) && trim_search;
    step_down = quiet && state == CHECK && check_fail && can_step && check_slow;
    step_up = quiet && state == CHECK && check_fail && can_step && !check_slow;
    search_stop = !quiet;
    check_stop = !quiet;
    duty_stop = !quiet || to_fail || (redo && !trim_search);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= START;
      timer <= 5'(START_WAIT - 1);
      retried <= 1'b0;
      mon_allowed <= 1'b0;
      mon_first <= 1'b0;
      lock_seen <= 1'b0;
      loss_of_lock <= 1'b0;
      band_fail <= 1'b0;
      mon_fail <= 1'b0;
      pass_judged <= 1'b0;
      passes_out <= '0;
      injen <= 1'b0;
      qrst <= 1'b1;
      qhold <= 1'b1;
      force_trim_last <= 1'b0;
      duty_en_last <= 1'b1;
      mon_en_last <= 1'b1;
    end else begin
      force_trim_last <= force_trim;
      duty_en_last <= duty_en;
      mon_en_last <= mon_en;

      // Drive the analog controls from the state
      injen <= state != START;
      qrst <= state == START || state == SEARCH || state == STEP;
      qhold <= state == START || state == SEARCH || state == STEP || state == FAIL || quad_parked;

      if (lock) lock_seen <= 1'b1;
      if (mon_pass_done) mon_first <= 1'b1;

      // Judge each monitor pass once its readings are stored
      pass_judged <= mon_pass_done;
      if (pass_judged && !in_limit && !lock_seen && passes_out != 2'd2) passes_out <= passes_out + 1'b1;
      if ((state == CHECK || state == TRACK) && duty_finished && !check_settling) mon_allowed <= 1'b1;

      if (!quiet) begin

        // Calibrate again from the top
        state <= START;
        timer <= 5'(START_WAIT - 1);
        retried <= 1'b0;
        mon_allowed <= 1'b0;
        mon_first <= 1'b0;
        lock_seen <= 1'b0;
        band_fail <= 1'b0;
        mon_fail <= 1'b0;
        passes_out <= '0;

        // Only a written restart clears loss of lock; the restart that follows a loss keeps it
        if (restart) loss_of_lock <= 1'b0;
        else if (lock_seen) loss_of_lock <= 1'b1;
      end else if (redo) begin
        state <= CHECK;
        mon_allowed <= 1'b0;
        mon_first <= 1'b0;
        passes_out <= '0;
      end else if (duty_failed) begin
        state <= FAIL;
        mon_allowed <= 1'b0;
      end else if (mon_failed) begin
        state <= FAIL;
        mon_allowed <= 1'b0;
        mon_fail <= 1'b1;
      end else begin
        case (state)
          START:
            if (timer != 0) timer <= timer - 1'b1;
            else if (!no_clock && force_band) state <= CHECK;
            else if (!no_clock) state <= SEARCH;

          SEARCH:
            if (search_done) begin
              if (search_fail) begin
                state <= FAIL;
                band_fail <= 1'b1;
              end else begin
                state <= CHECK;
              end
            end

          CHECK:
            if (check_fail) begin
              mon_allowed <= 1'b0;
              if (can_step) begin
                state <= STEP;
                timer <= 5'(STEP_WAIT - 1);
                retried <= 1'b1;
              end else begin
                state <= FAIL;
                band_fail <= 1'b1;
              end
            end else if (check_passed) begin
              state <= TRACK;
            end

          STEP:
            if (timer != 0) timer <= timer - 1'b1;
            else state <= CHECK;

          default: ;
        endcase
      end
    end

endmodule
