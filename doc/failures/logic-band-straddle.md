# Band search that took the farther of two bands around the clock

A cold start near the top of the range with ss_hot's model parameters ended on a band whose centre was 4.01% from the clock, while the next band's centre was under 1% away (design review of the two-run loop work, finding 70). In their 64-cycle trial windows the nearer band counted one over the target and the farther one one under. Neither read as locked, the tie of the two pulled errors went to the faster band, and no further comparison ran.

## Cause

Each band trial settled for 4 clk_ring cycles before its window opened. The count reaches the search about four clk_ring cycles after the band code changes (the band register, the Gray synchronizer and the decode), so the window opened while the ring was still pulling in to the new band, and a band well inside its lock range could count one off the target.

Where two bands straddle the clock with neither exact, their pulled errors were compared over the same 64-cycle windows, where one count is 1.6% of frequency, and a tie went to the faster band whatever the distances.

The new cold-start sweep then showed a second fault of the same kind at ss_hot, where the band step is about 4.7% and the lock range wide. Of a locked pair, the outer bands' counts were compared by size, but a band counting W + e over W cycles runs at W / (W + e) of half the clock, so a slow band reads more counts off than a fast band equally far off in frequency ratio. Four of the 17 starts of the ss_hot sweep ended 2.87 to 3.36% from the clock on a tie of -3 and +3, each time on the faster band where the slower one was nearer.

## Fix

- A band trial now waits 16 clk_ring cycles after each band change, so about 12 cycles (about 100 ring cycles) pass between the new code reaching the ring and the first count of the window.
- Where the top band kept counts under the target and the band above counts over it, neither exact, both are counted again over 128 cycles and the nearer wins.
- Two bands, whether the straddling pair or the outer bands of a locked pair, are compared by frequency ratio: the slow one is nearer where (W + e_fast)(W + e_slow) < W². A tie still goes to the faster band.

## Cases

In the logic bench's straddle_nearer_fast and straddle_nearer_slow the model's lock range is narrowed to a tenth of the band step, so the clock, 0.35 of a step from the nearer band, lies between the two lock ranges. In the slow case at the tt parameters (range 4, bands 5 and 6) the 64-cycle trials read -1 and +1, the tie of finding 70, and the 128-cycle compare read -3 and +2 and picked the nearer band 6.

The sweep makes a cold start every 0.1 GHz from 7.2 to 8.8 GHz at each corner's model parameters and prints each chosen band's distance from the clock, and a clock whose band is more than 2.7% away fails its case. In the logic bench at commit c05d441 (model, with the tt, ss_hot and ff_cold parameters in tests/cases from design runs of the model bench, schematic block and ring runs) every start locked, and the worst bands were 2.28% from the clock at tt (8.0 GHz), 2.11% at ss_hot (7.5 GHz) and 2.00% at ff_cold (7.8 GHz). No start compared a straddling pair. The latest locks were 2.633, 2.742 and 2.518 us.

## What is left

Over 64 cycles one count is 1.6% of frequency, so the outer bands of a locked pair can still tie near the midpoint of the pair. At commit 72b4f73, before the second band below the top was taken from the trials, the ss_hot sweep ended at 8.4 GHz on band 6, 2.78% from the clock, on a tie of -3 and +3 where band 5, 1.96% away, was nearer. The sweep runs its starts one after another in one simulation, so each start begins at the clock phase the last one left, and at commit c05d441 the same clock read -2 and +4 and ended 1.96% away. Counting each outer band for 64 more cycles, added to its trial count, would halve the quantization, but it costs 0.36 us a tie and would take the 7.2 GHz start at ss_hot from 2.742 to about 3.10 us.
