# Lock held by a stopped ring

Every register behind `lock` ran on clk_ring. When the ring stopped after lock, lock stayed high, STATUS returned a stale locked copy and the restart bit could not cross, so nothing restarted the ring (design review of the corners work, findings 36 and 43). A forwarded-clock gap during the search ended in band fail, which had no exit (finding 37), and a write of the duty-loop, force-trim or monitor enable after lock dropped lock with no loss of lock and no recalibration (finding 38).

## Fix

A watchdog on clk_ref now watches a Gray-coded heartbeat from clk_ring. After 64 clk_ref cycles without a step it raises `kick` for 32 cycles, sets the sticky ring-stopped bit and gates `lock`, and a second stall before the next lock raises ring fail and stops kicking. It allows 128 cycles more after enable rises or a kick ends, because the bias holds the ring for 47 to 69 ns (ring bench), which is longer than 64 clk_ref cycles at the clocks beyond the span. `qrst` is high during a kick. The watchdog's bits of STATUS are read from clk_ref registers, so a stopped ring never reads as locked. A clock gap during the search, step or check returns the sequencer to its start without band fail, an enable change restarts calibration and sets loss of lock once lock has been seen, and the comparator's accept goes only to the block that asked.

The logic bench around the model (tt parameters in tests/cases) shows each repair in a design run of the merged logic and model: ring_stop_relock (kick and the fall of lock 132 ns after the stop, lock again 2.623 us after it, STATUS 0x83), ring_stop_twice (ring fail, STATUS 0x82, no second kick), gap_band_search and gap_injection_check (lock 2.352 and 2.350 us after the clock returns, no band fail), enable_duty, enable_force_trim and enable_monitor (lock falls 7 to 8 ns after the write and returns within 1.60 us) and force_trim_decision (lock 2.541 us after the restart).

## STATUS reset value

With the clocks stopped in reset, STATUS read 0x00 against the register map's 0x40, because the SCLK-side copy of the clk_ring bits reset to zero and is not refreshed while clk_ring is still. The copy now resets with busy set, and the registers case of the logic bench reads 0x40 with the clocks stopped and running.
