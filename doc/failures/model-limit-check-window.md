# Lock-against-limit check that ended before it read every register

The model testbench reads the eight monitor registers through the register port one after another, about 0.4 us a frame at the 50 MHz SCLK it then used, and fails a case when lock is high at the end of a frame that returned a reading beyond the limit it wrote. With the shorter duty correction and monitor pass, lock in the cold start at 8 GHz came early enough that the case ended 0.6 us after it. In that time the check read only registers within their 2-code limit, so the planted copy whose lock ignores the monitor gave 0 failures (unit test LockAgainstLimits, model with the tt parameters in tests/cases).

## Cause

Whether the check saw an out-of-limit register with lock high depended on where its sweep stood when lock rose.

## Fix

Before its report, every case reads, while lock is high, each register that the running check has not read with lock high since lock last rose, and the testbench's SCLK is 100 MHz, the fastest the register port supports. The planted copy fails again and the real logic passes.

A first version read all eight registers again at 50 MHz, which added about 3.2 us to every case that ended in lock. In CI the model bench then ran past its 45 minutes at tt and ss_hot while the ring and loop benches ran beside it. With the reads limited and SCLK at 100 MHz, the cases of a design run of the model bench at tt took 338 s of Icarus CPU against 290 s before the reads were added.
