# Band search dropped a locked band

With injection on, a ring locked in the band under trial counts exactly the target, and the search kept a band bit only while the count was below it. A locked band was dropped and the last comparison tried only one neighbour of the result. Cold starts with the clock on a band's centre ended 3.9 and 4.2% from the chosen band's centre, and a 2% drift inside 7.2 to 8.8 GHz then dropped lock (design review of the repair work, finding 54). Keeping a band on an equal count alone still left the wrong band where two adjacent bands lock, because both count exactly and no count orders them (finding 59).

## Cause

Inside a band's lock range the count carries no distance, only outside it does. At tt in the model the band steps are about 4% and the lock half-range about 5%, so two or three adjacent bands lock at any clock.

## Fix

- An equal count keeps the trial bit, so the binary search ends on the slowest band that locks.
- The counts of every trial are kept. The band above the result and, where the last trial was kept, the band below are then known, and only the missing neighbours are counted, over 64 cycles each.
- A band that locks alone is chosen. Of a locked pair, the band on the side whose outer band has the smaller pulled count error is chosen, and the middle one of three.

The extra neighbour windows would have pushed the retry case past the plan's budget (finding 59 gives about 3.15 us). Reusing the trials' counts keeps the band search at 5 windows of 64 cycles in the cold_7g2 design run (0.78 us, against 1.04 us for the former 3 windows of 64 and 2 of 128), so cold_7g2 went from 2.609 to 2.418 us and retry_7g2 from 2.835 to 2.493 us (design runs of the logic bench, model with the tt parameters in tests/cases). Design runs of the model bench with this logic (schematic block and ring runs) gave cold_start_us, the retry case, of 2.567 us at tt and 2.727 us at ss_hot.

In the logic bench's centre_off_0 to centre_off_4 cases the band in use ended 0.12 to 2.18% from the clock, and the clock then drifted 2% further away with lock held (drift_2pct). Note that centre_off_4 kept band 6 at 2.18% where band 7 was about 1.9% away. Near midway the two outer counts differ by a count or less over 64 cycles, and either band is within 2.7%.
