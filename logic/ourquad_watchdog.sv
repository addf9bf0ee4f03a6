// Ring watchdog on clk_ref
module ourquad_watchdog #(
  parameter int STALL = 64,
  parameter int KICK = 32,
  parameter int START_ALLOW = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] beat,
  input  logic       restart_toggle,
  input  logic       kick_ack,
  input  logic       locked_kick,
  output logic       kick,
  output logic       kick_toggle,
  output logic       ring_stopped,
  output logic       ring_fail,
  output logic       lock_gate
);

  logic [2:0] beat_sync, beat_last;
  logic restart_sync, restart_seen, ack_sync, locked_sync;
  logic starting, fresh, toggled, restart, stall;
  logic [7:0] idle, limit;
  logic [4:0] kick_timer;

  // Bring the heartbeat, the restart toggle and the handshake across
  ourquad_sync #(.WIDTH(3)) u_beat_sync (.clk, .rst_n, .d(beat), .q(beat_sync));
  ourquad_sync u_restart_sync (.clk, .rst_n, .d(restart_toggle), .q(restart_sync));
  ourquad_sync u_ack_sync (.clk, .rst_n, .d(kick_ack), .q(ack_sync));
  ourquad_sync u_locked_sync (.clk, .rst_n, .d(locked_kick), .q(locked_sync));

  // The heartbeat is a Gray count of clk_ring, so any change of the sample is a toggle
  assign toggled = beat_sync != beat_last;
  assign restart = restart_sync != restart_seen;

  // Allow for the bias holding the ring after enable rises or a kick ends
  assign limit = starting ? 8'(STALL + START_ALLOW - 1) : 8'(STALL - 1);
  assign stall = !kick && !ring_fail && !toggled && idle == limit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_last <= '0;
      restart_seen <= 1'b0;
      starting <= 1'b1;
      fresh <= 1'b1;
      idle <= '0;
      kick <= 1'b0;
      kick_timer <= '0;
      kick_toggle <= 1'b0;
      ring_stopped <= 1'b0;
      ring_fail <= 1'b0;
      lock_gate <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      restart_seen <= restart_sync;
      lock_gate <= kick || ring_fail || stall || kick_toggle != ack_sync;

      // Count clk_ref cycles since the last toggle
      if (toggled) begin
        idle <= '0;
        starting <= 1'b0;
      end else if (!kick && idle != limit) begin
        idle <= idle + 1'b1;
      end

      // Restart clears both flags and allows a kick again
      if (restart) begin
        ring_stopped <= 1'b0;
        ring_fail <= 1'b0;
        fresh <= 1'b1;
        if (!kick) idle <= '0;
      end

      // Kick a stopped ring, unless it has not locked since the last kick
      if (stall) begin
        if (!fresh && !restart && locked_sync != kick_toggle) begin
          ring_fail <= 1'b1;
        end else begin
          kick <= 1'b1;
          kick_timer <= 5'(KICK - 1);
          kick_toggle <= !kick_toggle;
          ring_stopped <= 1'b1;
          fresh <= 1'b0;
        end
      end else if (kick) begin
        if (kick_timer != 0) begin
          kick_timer <= kick_timer - 1'b1;
        end else begin
          kick <= 1'b0;
          idle <= '0;
          starting <= 1'b1;
        end
      end
    end

endmodule
