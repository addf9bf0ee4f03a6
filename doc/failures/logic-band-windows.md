# Band search windows against the cold-start time

The band search counted over 16 and 32 clk_ring cycles where the plan gives 32 and 64, scaled the neighbour's error by 4 and broke ties towards the farther band (design review of the corners work, findings 35 and 39).

## First attempt

The plan's windows were written into the search (range trials of 32 cycles, band trials of 64 with the last over 128, the other neighbour over 128, one threshold of 4 counts in 128, ties to the nearer band). In the logic bench's cold_7g2 and retry_7g2 runs (model, tt parameters in tests/cases) neither start locked within 3 us. The range search took 0.276 us and the band search 1.033 us, against 0.155 and 0.613 us with the shorter windows. The duty correction (two complete successive approximations of 6 steps, one after the other, 440 cycles) and the first monitor pass (390 cycles) ended 1.847 us after the check started, against the plan's 0.97 us.

## Cause

The comparator decides once every other clk_ring cycle, and the duty averager's slower mode (21 ns with 8 ns sections) set the waits. Run one after the other, the two chop searches paid every wait twice, although their trials are the same code until the comparator offset parts them. The monitor waited 20 cycles after each change of mon_sel, and the four phases of a duty step waited for the slowest decision of the four.

## Fix

- The two searches of a phase share a trial while their kept bits agree, and are settled once and decided in both chop states. Each decision is the one a search of its own would get.
- Each phase searches on its own and shares only the comparator, so one phase's decisions overlap the others' waits.
- The duty averager's sections go from 8 to 5 ns (125k in place of 200k), as the plan's block table gives them. In design runs at tt (schematic, design/duty_step.sp and design/duty_ripple.sp) the settling to 0.05% of duty after a 9.7% step went from 115 to 73 ns, the reading error from -0.06% to -0.10% of duty, and the ripple from 0.026 to 0.066 mV. The waits were sized again for half a code at tt with clk_ring at 8.8 GHz.
- The monitor reads a pair, then a duty, and so on, so each pair's averager settles during the duty reading before it, and the quadrature readings are stored together at the end of the pass.

With the plan's windows, in design runs of the logic bench on the model with the tt parameters in tests/cases, cold_7g2 locks at 2.609 us and retry_7g2 at 2.835 us (the duty correction took 213 cycles and the monitor pass 306). The model bench at tt (design run, schematic block and ring runs) gave cold_start_us = 2.758, the retry case, with 2.618 us at 7.2 GHz.

Ties of the two 128-cycle counts go to the faster band. Equal counts leave the clock within one count (0.8%) of midway, so neither band is nearer by what the count can tell, and either locks.
