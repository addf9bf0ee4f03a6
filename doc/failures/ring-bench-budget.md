# Ring bench over its instance-ns budget

The plan budgets the ring bench at about 120,000 instance-ns and 15 minutes a corner. In the CI run of commit 9dd605a (schematic) it counted 170,447, 180,139 and 202,525 instance-ns at tt, ss_hot and ff_cold and took 2,134, 2,493 and 2,537 s of wall time.

## Cause

The bench's ledger splits the count by kind of run. At tt in that CI run the start through `ring_rst` alone was 39,338 instance-ns, because it started the bias from rest and held the ring through the reset delay, 49.65 ns after en at tt and 70.70 ns at ss_hot, while the ring was judged over the 10 ns after the fall. The go/no-go locked runs (52,720) and the Adler runs (37,224) took most of the rest. The parked runs of the band sweeps were each 1.6 ns long, because a sweep of a few states made every one of them an extreme state and gave it the first run's length, which is sized for range 0 band 15.

The ledger also counted every blank line in a cell's body as an element instance, because `line[:1]` of a blank line is the empty string, which is in every string. The ring deck holds 638 element instances. The CI run's count read sign-off's netlist, whose cells hold fewer blank lines, and gave 646. Design runs read the build's leaf cells, which keep them, and gave 687. The counter now compares whole letters. The figures below are all in the corrected count, so the CI run's are its printed ones times 638/646 (168,336, 177,908 and 200,017 instance-ns at tt, ss_hot and ff_cold).

## Start from the bias operating point

The worst start case (the common-mode preset with stage A low and stage B high, vq at the pump's low end, at the state picked for 8 GHz with the 8 GHz clock) now starts from the bias operating point, as the loop bench's whole deck does. en and kick are both high for the operating point, so the bias, the heads and the tails are at their levels and the reset delay has run out, and kick alone holds `ring_rst` high until kick falls at 1.5 ns through two kit inverters. The ring deck's own operating point converges with the bias included, so no `uic`, start clamps or `.ic` on the delay node are needed. `ring_rst` fell 36 ps after kick at tt and 31 ps at ff_cold, and the run ends 10 ns after kick falls, 11.5 ns in all against 60.9 ns at tt and 42.6 ns at ff_cold from rest. The bench's log says what the start begins from and gives the ring's held levels over the 0.5 ns before the fall. The reset delay itself is measured by the bias block run of the model's preparation.

The case judges the same things: the ring leaves reset at the fall of `ring_rst` from the state the reset holds, and must then oscillate and lock. The held levels agree with the start from rest within 1 mV:

| Corner, start | I, Q, Ib, Qb held before the fall | Oscillates | Locked | Time to lock after the fall | Ring over the last 8 cycles |
|---|---|---|---|---|---|
| tt, from rest (CI run of 9dd605a) | 0.460, 0.695, 0.155, 0.005 V | 1 | 1 | 2.91 ns | 4.0000 GHz |
| tt, operating point | 0.460, 0.695, 0.156, 0.005 V | 1 | 1 | 3.11 ns | 4.0000 GHz |
| ff_cold, from rest (CI run of 9dd605a) | 0.506, 0.734, 0.168, 0.001 V | 1 | 0 | none | 3.4136 GHz |
| ff_cold, operating point | 0.506, 0.734, 0.169, 0.001 V | 1 | 0 | none | 3.4876 GHz |

The runs are the ring bench's design runs at tt and ff_cold named under Result (range 4 band 5 and range 2 band 5, schematic), and the held levels of the runs from rest were read from the CI run's waves with the same code. The time to lock depends on where in the clock's cycle `ring_rst` falls, which the reset delay set in the start from rest. With kick falling at 1.5, 1.53125, 1.5625 and 1.59375 ns (a quarter of a clock cycle apart) the same case at tt locked 3.11, 2.70, 2.42 and 2.64 ns after the fall (design runs of `ring.start_cases` with the start from the operating point, schematic), so the 2.91 ns from rest lies inside that spread, and the time to lock is a printed figure that can move by about 0.4 ns with the release. At ff_cold the ring oscillates but does not lock from either start, because the skew at the pump's low end slows it out of its lock range (the pending row on the start's lock), and the frequency over its last 8 cycles is a point on a beat. `make ring-start` keeps the start from rest, and `benches/ring_start.py --start preset` runs its cases from the operating point. The same case from rest through `benches/ring_start.py --state 4,5 --case common_a_low:-1` at tt (design run, schematic) gave the CI run's start again, `ring_rst` falling at 49.85 ns and the ring locked 2.91 ns after the fall, in 38,850 instance-ns and 403 s of CPU.

## Cuts

| Cut | tt | ff_cold | Kept |
|---|---|---|---|
| Start from the bias operating point | start 38,851 to 7,337 | start 27,207 to 7,337 | yes |
| Parked runs sized from the states already measured (the period is read from the first crossings, so a shorter run reads the same) | parked 16,759 to 10,422 | parked 15,654 to 10,105 | yes |
| Every batch starts its longest run first | wall time only | wall time only | yes |
| Go/no-go runs settled for 20 cycles instead of 28, a run that fails made again with 40 | locked 52,067 to 43,113, none made again | locked 84,610 to 128,577, 14 of 20 made again | no |
| Adler windows of 18 and 14 cycles for the kept states, 20 and 16 for range codes 0 and 7 | Adler about 36,800 to 29,400 | not run | no |

The first three are in the bench. Every figure they touch was printed again unchanged (see Result).

The 20-cycle settle came from the tt waves, where every run locked at 20 cycles. At ff_cold the ring approaches lock more slowly. In the design runs with that settle (`python3 benches/ring.py --corner CORNER --workers 3`, schematic) every tt run locked at 20 cycles, but at ff_cold 14 of the 20 runs read unlocked at 20 cycles and locked when made again with 40, so the count rose by 43,967. The CI run's ff_cold waves, cut at each settle and judged with the bench's `judge_lock`, lost 8 runs at 24 cycles and 2 at 28. At tt the CI waves lost 2 runs at 16 cycles and none at 20, and at ss_hot none even at 16. Over tt and ff_cold together 28 cycles is the cheapest settle, so the bench keeps it.

The shorter Adler windows moved the figures. Refitting the waves of a tt design run from them moved lock_low from 6.8335 to 6.8287 GHz and lock_high from 9.0670 to 9.0625 GHz, and a design run at tt with this cut and the parked and settle cuts on an earlier bench (`--workers 1`, schematic) printed band_overlap_pct 6.07 against 5.96. That is more than the figures' resolution, so the fits keep 24 and 18 cycles.

These were also left out, because each drops or weakens what the plan asks for or moves a printed figure:

- Making go/no-go runs only at the overlaps whose Adler margin is thin would drop all 12 overlap runs at tt and save about 35,000 instance-ns. The plan asks for a locked run at each overlap point.
- Cut 7 ns after the fall instead of 10, the waves of a tt start from rest read the time to lock 0.25 ns earlier, and cut at 6 ns they read it unlocked.
- The skew's locked runs were still settling at 32 cycles. Cut at 24 cycles, the tt waves read the gain 53.9 ps/V against 54.8 at 32, and the pump's low end unlocked.

## Result

These are design runs of `python3 benches/ring.py --corner CORNER --workers 3` (schematic) with the bench as committed, on the 8-core machine shared with other designers' runs. The CI column is the CI run of commit 9dd605a in the corrected count.

| Kind of run, instance-ns | tt, CI | tt, now | ff_cold, CI | ff_cold, now |
|---|---|---|---|---|
| Adler runs | 36,763 | 36,763 | 44,117 | 44,117 |
| beat runs | 8,107 | 8,107 | 12,653 | 12,653 |
| parked runs, with the skew's two | 16,759 | 10,422 | 15,654 | 10,105 |
| go/no-go locked runs | 52,067 | 52,067 | 84,610 | 84,610 |
| skew's locked runs | 15,790 | 15,790 | 15,776 | 15,776 |
| start through `ring_rst` | 38,851 | 7,337 | 27,207 | 7,337 |
| whole bench | 168,336 | 130,485 | 200,017 | 174,599 |
| ngspice analysis, CPU, wall time | 5,956 s, 2,255 s, 2,134 s | 1,341 s, 1,343 s, 481 s | 7,202 s, 3,002 s, 2,537 s | 2,280 s, 2,331 s, 896 s |

Every figure of the CI run was printed again at both corners: lock_low_ghz 6.83351 and 6.78329, lock_high_ghz 9.06702 and 9.40268, band_overlap_pct 5.95513 and 7.26483, injection_shift_pct 0.592041 and 1.2182 at tt and ff_cold, the span (2.9785 to 14.6082 GHz at tt, 4.1250 to 18.7311 GHz at ff_cold) over 17 and 20 measured states, the kept states and every Adler fit, the period ratio and drift of every go/no-go run, and the skew's figures (54.8 ps/V and a reach of -5.23 ps at the pump's low end, unlocked at the high end, at tt, and no gain at ff_cold, where the ring leaves lock at the 30 mV step). At ff_cold the same 2 go/no-go runs as in CI were made again with the 40-cycle settle. The start case oscillates and locks at tt and oscillates unlocked at ff_cold, as from rest, and only its time to lock and the frequency of the unlocked ring moved, as the start's table shows.

The budget is still missed. The bench counts 130,485 instance-ns at tt, 9% over the 120,000, and 174,599 at ff_cold, 45% over. ss_hot was not run, and the CI run's ss_hot ledger with the start at 11.5 ns and the parked runs cut in the same proportion as at tt comes to about 125,000 (an estimate, not a run). What is left at ff_cold is the 20 go/no-go runs of its two range ends and 9 overlaps (84,610) and the 12 Adler runs (44,117), which the plan asks for, and at tt the shorter Adler windows would bring the count to about 123,000, at the cost of moving the lock range. With three ngspice processes the bench took 481 s at tt and 896 s at ff_cold, inside the 15 minutes a corner. The CI run of commit 9dd605a took 12.7 ms of wall time per instance-ns at tt, against 3.7 ms in this run, so under that load the bench would still take about 27 minutes at tt.

Every run named in this note simulates the schematic; nothing is drawn or extracted.

## With the ring symmetric

The stages now take the bias's common vsn and vsp, and the bench runs no skew. The same worst start case (common-mode preset, from the bias operating point) oscillates and locks at both corners run: 1.61 ns after `ring_rst` falls at tt (range 4 band 5) and 1.36 ns at ff_cold (range 2 band 5), in the design runs of `python3 benches/ring.py --workers 1` at commits 5aa281a and 9cdcd42 (schematic). The count without the skew's runs is in the document "Simulation cost", section "Ring bench with the qdelay cells as load", and is still over the budget at both corners.
