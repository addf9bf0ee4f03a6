# Band search windows against the cold-start time

The band search counts over 16 and 32 clk_ring cycles where the plan gives 32 and 64, scales the neighbour's error by 4 and breaks ties towards the farther band (design review of the corners work, findings 35 and 39). Those faults are still in the logic.

## Attempt

The plan's windows were written into the search (range trials of 32 cycles, band trials of 64 with the last over 128, the other neighbour over 128, one threshold of 4 counts in 128, ties to the nearer band). In the logic bench's cold_7g2 and retry_7g2 runs (model, tt parameters in tests/cases) neither start locked within 3 us. The range search took 0.276 us and the band search 1.033 us, against 0.155 and 0.613 us with the present windows and the plan's budgets of 0.31 and 0.85 us. With the present windows the cold starts lock at 2.708 and 2.813 us, so the plan's windows add about 0.54 us.

## What stays open

The time is lost after the check starts. The duty correction (two complete successive approximations of 6 steps, one in each chop state) and the first monitor pass (8 readings, each converted in both chop states) end 1.847 us after the check starts, against 0.97 us in the plan's budget, so those steps must be cut before the plan's windows can go in. This is one recorded attempt.
