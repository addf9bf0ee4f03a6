# busy left high after a fail

After duty fail, busy stayed high for good, while band fail cleared it, so a driver polling busy would wait forever (design review of the repair work, finding 56). A tight LIMIT_QUAD written by a driver kept every monitor pass out of limit, raised no fail flag and left busy high for good (finding 61). The same finding noted that "loss of lock cleared by restart" could be read as the automatic restart that follows a loss.

## Cause

busy was the sequencer's state other than its fail state and not ready for lock. Duty fail held the sequencer in its tracking state with lock gated off, and an out-of-limit reading before lock only gated lock.

## Fix

- Duty fail moves the sequencer to its fail state, so calibration ends and busy clears, with the duty block left as it ended so the flag stays readable.
- The second monitor pass that ends out of limit before the first lock of a calibration moves the sequencer to its fail state and sets a monitor fail bit, read as monitor out of limit until a written restart, a cleared enable or an enable change.
- Loss of lock is cleared only by a written restart and by clearing enable (which resets the clk_ring domain). The restart that follows a loss keeps it.

The logic bench's monitor_fail, duty_fail, loss_kept_by_relock, loss_cleared_by_restart and loss_cleared_by_enable cases cover these, and span_high and span_low now also check that band fail clears busy.
