# Lock-against-limit check that ended before it read every register

The model testbench reads the eight monitor registers through the register port one after another, about 0.4 us a frame at 50 MHz SCLK, and fails a case when lock is high at the end of a frame that returned a reading beyond the limit it wrote. With the shorter duty correction and monitor pass, lock in the cold start at 8 GHz came early enough that the case ended 0.6 us after it. In that time the check read only registers within their 2-code limit, so the planted copy whose lock ignores the monitor gave 0 failures (unit test LockAgainstLimits, model with the tt parameters in tests/cases).

## Cause

Whether the check saw an out-of-limit register with lock high depended on where its sweep stood when lock rose.

## Fix

Before its report, every case reads all eight registers once more while lock is high. The planted copy fails again and the real logic passes.
