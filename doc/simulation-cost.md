# Simulation cost of the closed loop

The closed-loop deck holds one ourquad and four lane samplers: 966 transistors and 1,786 element instances in all (transistors, resistors and capacitors, wire loads included), counted from the netlists by benches/loop.py. ngspice 45 runs it single-threaded with trap integration and a 1 ps step limit, so the step is near 1 ps throughout.

These are the runs of the loop bench at tt in the CI sign-off run of commit b0ae907 (`.ci/run` in a clean clone, 8 cores, schematic). The times are ngspice's own "Total analysis time", read from each run's log. The tt run shared the machine with the same bench at tt with doubled wire loads, and with the ss_hot and ff_cold runs until those stopped at their band search, so up to six ngspice processes ran at once.

| Run | Simulated | ngspice analysis time | Per element-ns | Per transistor-ns |
|---|---|---|---|---|
| band08, whole deck, injection on | 2 ns | 35 s | 9.7 ms | 18 ms |
| band10, whole deck, injection on | 2 ns | 48 s | 13 ms | 25 ms |
| prep_b10_base, whole deck, held 10 ns then released | 26 ns | 473 s | 10.2 ms | 19 ms |
| prep_b10_trim, whole deck, held 10 ns then released | 26 ns | 475 s | 10.2 ms | 19 ms |
| closed_loop, whole deck from preset codes | 50.5 ns | 858 s | 9.5 ms | 18 ms |

The short band runs cost more per nanosecond because the first picoseconds after the start take many small steps. The closed-loop run took 1,006 s in the CI run of commit 5adcdb5 and 1,136 s in a design run alone on the machine (`make loop` at tt, schematic), so the figures move by 10 to 30% from run to run with the load on the machine.

A corner of the loop bench is four band runs one after another, two locked runs side by side and the closed-loop run, 110 ns of the whole deck. At tt that was 1,962 s of analysis and 1,491 s of wall time in the CI run, inside the 30 minutes a corner that the specification allows for the transistor run, and it set the CI run's wall time of about 25 minutes. A band retry adds two more locked runs, about 8 minutes. Where a corner's bench runs over 30 minutes, the specification's two-run form takes the place of the closed transistor run there: the settling run with a behavioural oscillator and dividers fitted at the corner, and ten reference cycles of the transistor deck started in lock.

## Benches of the both-rail ring, CI run of commit 67a37f0

In the CI sign-off run of commit 67a37f0 (`.ci/run` in a clean clone, 8 cores, schematic) the whole run took 60 min 54 s and 357 min of user CPU. The ring bench's own count at each corner was 2,776 to 3,099 s of CPU and 1,994 to 2,048 s of wall time, with four ngspice processes (262,803 instance-ns at ss_hot in a design run alone, where it took 625 s of wall time). The ring deck holds 667 element instances. Of the ring bench's analysis at tt in a design run alone, the eight 16 ns start-from-rest runs took 620 s, the locked go/no-go runs 697 s, the Adler runs 441 s, the parked free-running runs 505 s for all 128 states (now about 55 states are measured and the rest fitted, which cut that by about 60%), the beat runs 196 s and the skew runs 137 s.

The model bench's ring runs took 1,716 s of analysis at tt in CI against 556 to 639 s alone, so the machine ran each ngspice process about 2.8 times slower with the four benches at three corners and the doubled-wire runs sharing it.

## Model bench

The model bench measures only what the model's parameters need. The ring's free-running frequency is measured at band 8 of every range, at every band of the range an 8 GHz clock picks, and at the slowest and fastest states, and the rest of the table comes from the separable fit. The injection shift, the lock half-range, the skew and the node duty are measured at the state an 8 GHz clock picks, and the lock figures stand for every range, because the injection tail copies the range DAC. The slowest state's Adler and beat runs, the longest runs of the bench, are no longer made. The block decks and the ring runs share one limit of two ngspice processes and run side by side, and the model's ring looks up a state's frequency, shift and lock range once a code change instead of at every quarter step, which cut the model cases' CPU about threefold.

These are design runs of `python3 benches/model.py --corner CORNER`, one at a time on a machine shared with other work (schematic block and ring runs). The times are the process's wall and user CPU time, and the ngspice analysis time that the bench prints.

| Run | Wall | User CPU | Block analysis | Ring analysis | Ring instance-ns |
|---|---|---|---|---|---|
| tt, before (commit 8e1f903's bench) | 10 min 12 s | 1,110 s | 203 s | 626 s, 42 runs | 69,911 |
| tt, skew response in a 4 ns deck | 5 min 53 s | 680 s | 187 s | 379 s, 37 runs | 44,924 |
| tt | 6 min 57 s | 810 s | 232 s | 429 s, 37 runs | 44,924 |
| ss_hot | 7 min 2 s | 756 s | 256 s | 429 s, 39 runs | 47,972 |
| ff_cold | 8 min 2 s | 944 s | 236 s | 554 s, 39 runs | 61,265 |

The bench now runs the skew's response deck for 10 ns. The two tt runs made the same runs apart from that deck and gave the same figures, and the second ran while other work loaded the machine, so the difference between them is mostly the load. At ss_hot and ff_cold the ring's phase was still moving at the end of both 30 mV skew runs, so each was run again three times longer, which is most of the difference from tt. The bench before these changes was not rerun alone at ss_hot or ff_cold. The loop bench runs the same block and ring measurements through the model bench's code before its own deck, so it gains the same cut.

## Loop bench with the bench switch, design runs

The loop bench now makes two whole-deck runs a corner after the model's calibration: a duty run (start from rest, ring reset until the bias settles, the 10 ns hold, three time constants, 16 cycles) and the closed-loop run (the same start, three time constants, the 64-cycle window, then 2 ns and 32 cycles with vq held). The deck has 2,058 element instances with the bench's switches and samplers, as benches/loop.py counts them. These are design runs (`benches/loop.py`'s steps at one corner, schematic) on the shared 8-core machine, with one or two of them and up to four other designers' ngspice runs at once.

| Corner | Model preparation | Duty run | Closed-loop run | Whole-deck total |
|---|---|---|---|---|
| tt | 448 s wall, 846 s CPU (two workers) | 34.5 ns, 682 s | 57.0 ns, 1,149 s | 91.4 ns, 1,831 s, 188,203 instance-ns |
| ss_hot | 832 s wall (one worker) | 53.2 ns, 966 s | 75.7 ns, 1,476 s | 128.8 ns, 2,443 s, 265,117 instance-ns |
| ff_cold | 692 s wall (one worker) | 24.2 ns, 507 s | 46.7 ns, 1,035 s | 70.8 ns, 1,542 s, 145,770 instance-ns |

The whole-deck runs cost 9.2 to 10.6 ms of CPU per instance-ns. The two runs follow each other, because the closed-loop run needs the duty run's trims, so the bench took about 38 minutes at tt, and about 55 minutes at ss_hot and 37 minutes at ff_cold with one worker for the model, over the 30 minutes a corner after which the plan's two-run form takes the place of the closed transistor run. The start from rest and the ring's reset add 7 to 14 ns to each run, and the duty run repeats the closed run's start.

## Ring bench with one start case

The ring bench now runs one start through `ring_rst` in place of the eight start-from-rest runs. It measures only the parked states that the range and band searches visit for clocks from 7.2 to 8.8 GHz, fits the lock range of each kept state from Adler's relation at one detuning with the range's centre held, and settles its go/no-go runs for 28 cycles, rerunning any that fail with 40. The ring deck holds 687 element instances. The bench counts its own instance-ns by kind of run, and the table gives its design runs with two ngspice processes (`python3 benches/ring.py --corner CORNER --workers 2`, schematic), on a machine that other designers' runs shared.

| Kind of run, instance-ns (analysis s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| parked runs, with the skew's two | 18,046 (164) | 21,064 (188) | 17,295 (194) |
| beat runs, the centre of each kept range | 8,564 (76) | 13,760 (137) | 13,522 (120) |
| Adler runs, kept states and range codes 0 and 7 | 58,286 (493) | 33,380 (282) | 43,526 (383) |
| go/no-go locked runs | 63,319 (572) | 48,583 (434) | 88,022 (844) |
| skew's locked runs | 17,013 (152) | 17,773 (157) | 17,005 (194) |
| start through `ring_rst` | 41,834 (315) | 57,158 (477) | 29,297 (238) |
| whole bench | 207,063 | 191,717 | 208,667 |
| CPU, wall time | 1,770 s, 978 s | 1,674 s, 891 s | 1,973 s, 1,026 s |

Calibration keeps 8, 6 and 9 states at tt, ss_hot and ff_cold for clocks from 7.2 to 8.8 GHz, so the go/no-go runs (two at the ends of the range and two at each overlap) and the Adler runs take more than half of the count. At tt the three-point fit of range 0 band 8 did not settle at 2% and was run again at 1%. At ff_cold 3 go/no-go runs were run again with the 40-cycle settle, which makes the go/no-go count the largest of the three corners. The first ff_cold runs stopped at the operating point of the skew's locked run at range 2 band 5 with vq 30 mV above mid-rail, because the deck preset stage A's outputs at exactly the rails that the reset switches tie them to (design failure "Ring operating point lost with the outputs preset at the rails"). With the preset 5 mV inside the rails the bench ran to the end and gave lock_low_ghz 6.974, lock_high_ghz 9.396 and band_overlap_pct 7.40. In that run the skew's 30 mV step run at range 2 band 5 slipped one cycle and was still converging by 0.003 to 0.005 cycles a ring cycle at the end of its 32-cycle settle, so the bench printed no skew gain at ff_cold (skew_step_locked 0). The start run is the longest single run and sets the bench's wall time with four workers, because the reset delay alone is 50 ns at tt and 71 ns at ss_hot. The count stays above the 120,000 instance-ns that the plan budgets. Confirming only the smallest overlap by locked runs would save 12 runs (about 48,000 instance-ns at tt), and starting the CI start case from the bias operating point with kick high, instead of from rest, would save about 35,000, but neither was made, because the plan asks for both.

## Coarser steps and side-by-side runs, CI run of commit 3728823

The ring decks and the loop's whole deck now take a 2 ps largest step, and the bias decks 10 ps, and a run that stalls on its time step is made again with 1 ps. The model's preparation and the logic bench run four processes, and the pump's three runs are separate decks (design failure "Sign-off over its time limits"). In the CI run of commit 3728823 (`.ci/run` in a clean clone, 8 cores, schematic) the whole run took 93 min 16 s and 594 min of user CPU, against 138 min and 842 min in the run of commit b80c88b. The times below are each bench's own log lines from that run.

| Bench | tt | ss_hot | ff_cold | tt, wire_scale 2 |
|---|---|---|---|---|
| ring, wall (CPU) | 2,314 s (2,224 s) | 2,783 s (2,549 s) | 2,790 s (2,930 s) | 1,083 s |
| model, wall | 24 min | 23 min | 28 min | |
| loop, wall | 4,216 s | 4,602 s | 3,967 s | 2,663 s |
| loop, model preparation | 1,169 s | 1,193 s | 1,908 s | 839 s |
| loop, closed deck | 2,996 s, 82.1 ns | 3,349 s, 104.1 ns | 2,001 s, 56.9 ns | 1,799 s, 84.1 ns |

At ff_cold the bias decks stall at the 10 ps step and are made again at 1 ps, and two Adler runs of the ring bench at range 0 band 8 stalled at 2 ps (ss_hot and ff_cold) and were made again at 1 ps. Eight bench runs start at once, so the loop bench at tt with wire_scale 2 started 33 minutes in, once a slot was free, and ended with the loop bench at ss_hot, 77 minutes in.

## Block runs of the model's preparation

Every preparation of the model (the model bench, the loop bench and the faults check's model bench, ten in one `signoff run`) makes the same block runs. In the CI run of commit ba2f521 their ngspice analysis came to about 1,710 s at tt and 1,670 s at ss_hot, and to 3,220 s at ff_cold, because the bias start and the loaded settling stalled at their 10 ps step and were made again at 1 ps. Each block run is now sized from what its figure needs:

| Block run | Before | Now |
|---|---|---|
| pump, three decks | 8 ns each, reset released at 4 ns, 1 ps step | 4.5 ns each, reset on at the operating point and released at 0.5 ns, 1 ps step |
| skew response | 10 ns, 1 ps step | 10 ns, 10 ps step |
| duty detector | 120 ns, 1 ps step | 120 ns, 10 ps step |
| comparator, nine decisions | 4 ns each, 1 ps step | 4 ns each, 2 ps step |
| bias start and loaded settling | 100 ns and 50 ns, 10 ps step, made again at 1 ps where they stall | the same, with a point every picosecond on the supply ramp and through the enable edge |
| buffers | 4.5 ns, 1 ps step | unchanged |

The pump's windows (1 ns after release, then the 2.9 ns average and slope) keep the length they had and start a whole number of 4 GHz cycles later than before, so they sit at the same place in the cycle. The skew's, duty detector's and bias's decks carry no clock, and their outputs move over hundreds of picoseconds. The stall at ff_cold and its fix are in the design failure "Stalls at fast source edges at ff_cold".

These are design runs of each block function in `ourquad/blocks.py` with the bench's corner set-up, before and after each change, at every corner (schematic). The CPU figures are ngspice's "Total analysis time" summed over each block's decks, stalled runs included. The before and after runs shared the machine with up to five other ngspice processes.

| Figure | tt, before | tt, now | ss_hot, before | ss_hot, now | ff_cold, before | ff_cold, now |
|---|---|---|---|---|---|---|
| pump current (uA) | 1.8584 | 1.8584 | 1.4855 | 1.4855 | 2.5907 | 2.5907 |
| pump offset (nA) | -19.016 | -19.014 | -8.295 | -8.289 | -27.494 | -27.495 |
| Cq (fF) | 2.886 | 2.886 | 4.158 | 4.158 | 2.839 | 2.839 |
| vq at the end of the reset (V) | 0.3500 | 0.3500 | 0.3325 | 0.3325 | 0.3675 | 0.3675 |
| skew response, mean of four outputs (ps) | 700.0 | 700.0 | 1195.5 | 1195.5 | 394.2 | 394.2 |
| duty detector time scale | 1.01472 | 1.01471 | 1.46368 | 1.46368 | 0.64973 | 0.64973 |
| comparator offset (mV) | +0.0625 | +0.0625 | +0.0625 | +0.0625 | +0.0625 | +0.0625 |
| ring_rst fall after en (ns) | 49.741 | 49.737 | 70.761 | 70.763 | 32.049 | 32.046 |
| loaded settling to 1% (ns) | 18.147 | 18.147 | 25.057 | 25.057 | 11.712 | 11.712 |

| CPU of the analysis (s) | tt, before | tt, now | ss_hot, before | ss_hot, now | ff_cold, before | ff_cold, now |
|---|---|---|---|---|---|---|
| pump, three decks | 252 | 149 | 237 | 140 | 277 | 147 |
| skew response | 77 | 9 | 64 | 9 | 227 | 36 |
| duty detector | 7.3 | 1.1 | 11.0 | 1.2 | 6.6 | 1.2 |
| comparator | 26 | 14 | 25 | 10 | 28 | 10 |
| bias start | 25 | 26 | 20 | 22 | 219 (stalled, made again at 1 ps) | 20 |
| loaded settling | 37 | 38 | 36 | 43 | 600 (stalled, made again at 1 ps) | 104 |
| sum | 425 | 237 | 394 | 226 | 1,358 | 318 |

A preparation therefore needs about 190 s less CPU at tt, 170 s less at ss_hot and 1,040 s less at ff_cold on this machine. The buffers' run (84 to 96 s) and the reference DAC's operating points are unchanged. The figures moved by at most 0.006 nA of pump offset, 0.0001 fF of Cq, 4 ps of the ring_rst fall and 0.000001 of the duty detector's time scale, each well inside the resolution the bench prints. The skew response, the loaded settling time and the comparator's offset did not move, because they are read on a 1 ps grid or from the same nine decisions.

At tt with wire_scale 2, the loop bench's fourth corner, the same runs gave 1.8630 uA, -21.439 and -21.428 nA of offset and 3.048 fF before and after, a skew response of 705.75 ps, ring_rst falling after 50.041 and 50.040 ns, the loaded settling in 18.187 and 18.188 ns, a duty detector time scale of 1.01863 and the same comparator offset. Their CPU went from 351 s to 201 s. The loaded settling took 2 to 15 s longer at tt and ss_hot, where it did not stall, partly for the 727 time points that the points on its edges add and partly for the load on the machine.

The whole model bench with the new block runs (`python3 benches/model.py --corner CORNER --workers 3`, design runs, schematic block and ring runs) printed every figure of the model bench in the CI run of commit ba2f521 again at every corner, apart from the model's time constant, which follows Cq and the pump current: 7.4470 ns against 7.4469 ns at tt, 26.841 ns against 26.815 ns at ss_hot and 1.7526 ns against 1.7519 ns at ff_cold. The expected time constant moved by at most 0.0003 ns. Each corner took about 10 minutes of wall time with three ngspice processes. The bench's sum of the block runs' wall times was 336 s at tt, 315 s at ss_hot and 447 s at ff_cold, against 1,715 s, 1,677 s and 3,231 s in that CI run, which ran them on a fuller machine with four processes a bench.

These settings were tried and not kept, because a figure moved by more than its resolution:

| Setting | Run | Moved |
|---|---|---|
| pump at a 2 ps step | tt, 92 s against 149 s | current 1.8584 to 1.8605 uA, offset -19.01 to -18.47 nA, Cq 2.886 to 2.902 fF |
| pump's windows 0.5 ns after release in place of 1 ns | every corner | Cq 2.886 to 2.991 fF at tt, 4.158 to 4.388 fF at ss_hot and 2.839 to 2.490 fF at ff_cold, offset by up to 0.95 nA |
| buffers at a 2 ps step | tt and ss_hot, 41 and 53 s against 84 and 89 s | rise trim step of I 0.576 to 0.570 ps at ss_hot, delays by 0.2 to 0.3 ps |
| buffers' three windows of 1.0 ns in place of 1.5 ns | tt and ss_hot, 59 s each | fall offset of Q -0.26 to -0.34 ps at tt and -1.58 to -1.67 ps at ss_hot |
| bias decks at a 20 ps step | every corner | at ff_cold both stalled at 34.02 ns, as ring_rst falls, and were made again at 1 ps |

The three pump runs stay three decks. One deck for all three was not tried, because it would need a bias block for each pump (two pumps on one bias load its reference), so it would save no element. The model's ring runs were read but not changed. All 25 parked states feed the separable fit that every case's band search and range checks use, every skew level is a point of the model's skew table, and the skew's locked runs are already rerun three times longer where 32 cycles do not settle, so a shorter window would cost more where it matters. Their cost in the CI run at tt was 2,063 s of analysis, of which the five skew runs took 916 s and the 25 parked runs 848 s.

## Whole-deck start from the bias operating point

The loop bench's whole deck now starts from the operating point of the bias, skew, pump and ring, with bench start clamps on the nodes the first step throws, and lets the ring go at 1.5 ns (design failure "Closed-loop deck that stalled at its start"). A start from rest spent 22.8, 31.1 and 15.1 ns before the ring's release at tt, ss_hot and ff_cold, so each whole-deck run is 21.3, 29.6 and 13.6 ns shorter. The closed decks of the CI run of commit ba2f521, run whole with the new start (design runs, schematic), took:

| Corner | From rest (CI run) | From the operating point |
|---|---|---|
| tt | 82.1 ns, 3,109 s of analysis | 60.8 ns, 1,477 s |
| ss_hot | 104.1 ns, 3,512 s | 74.5 ns, 1,772 s |
| ff_cold | 57.3 ns, 2,138 s | 43.8 ns, 1,198 s |

The design runs shared the machine with fewer runs than CI does, so they cost 24 to 27 s of analysis a simulated ns against CI's 34 to 38 s. The two-run form (`make loop-two-run`) still starts from rest.

## Ring bench from the bias operating point, design runs

The ring bench's start case now starts from the bias operating point with kick holding the ring until 1.5 ns, rather than from rest through the reset delay, and its parked runs are sized from the states already measured. Its ledger no longer counts blank lines of the cells as element instances, so a ring deck counts 638 instances, where the CI run of commit 9dd605a counted 646 and design runs 687. The table gives design runs of `python3 benches/ring.py --corner CORNER --workers 3` (schematic) on the shared 8-core machine, against that CI run's ledger in the corrected count. The cuts tried and left out, and the figures' comparison, are in the design failure "Ring bench over its instance-ns budget".

| Kind of run, instance-ns | tt, CI | tt | ff_cold, CI | ff_cold |
|---|---|---|---|---|
| Adler runs | 36,763 | 36,763 | 44,117 | 44,117 |
| beat runs | 8,107 | 8,107 | 12,653 | 12,653 |
| parked runs, with the skew's two | 16,759 | 10,422 | 15,654 | 10,105 |
| go/no-go locked runs | 52,067 | 52,067 | 84,610 | 84,610 |
| skew's locked runs | 15,790 | 15,790 | 15,776 | 15,776 |
| start through `ring_rst` | 38,851 | 7,337 | 27,207 | 7,337 |
| whole bench | 168,336 | 130,485 | 200,017 | 174,599 |
| ngspice analysis, CPU, wall time | 5,956 s, 2,255 s, 2,134 s | 1,341 s, 1,343 s, 481 s | 7,202 s, 3,002 s, 2,537 s | 2,280 s, 2,331 s, 896 s |

Every figure of the CI run was printed again, apart from the start's time to lock at tt and the frequency of its unlocked ring at ff_cold. The count is 9% over the plan's 120,000 at tt and 45% over at ff_cold, and the wall times are inside its 15 minutes on this machine.

## Ring bench with the qdelay cells as load, design runs

The ring bench's deck now holds both stages on the bias's vsn and vsp and the two qdelay cells as the ring's load, with no skew and no vq, so the skew's runs and the start's pump ends are gone. The Adler runs of range 0 and range 7 at band 8, which only the datasheet read, are gone too. A ring deck counts 596 element instances, against 638 with the skew. The table gives design runs of `python3 benches/ring.py --corner CORNER --workers 1` (schematic) at commits 5aa281a (tt) and 9cdcd42 (ff_cold), which differ only in a comment, on the shared 8-core machine. ss_hot was not run.

| Kind of run, instance-ns | tt | ff_cold |
|---|---|---|
| Adler runs | 49,547 (13 runs, 6 made again at 1%) | 40,198 (12 runs, 2 made again at 1%) |
| beat runs | 7,560 | 11,776 |
| parked runs | 9,214 | 8,866 |
| go/no-go locked runs | 48,898 (14 runs) | 110,720 (20 runs, 9 made again with the 40-cycle settle) |
| start through `ring_rst` | 6,854 | 6,854 |
| whole bench | 122,074 | 178,413 |
| ngspice analysis, CPU, wall time | 850 s, 851 s, 852 s | 1,464 s, 1,466 s, 1,467 s |

The count is 2% over the plan's 120,000 at tt and 49% over at ff_cold. The Adler runs made again are the design failure "Ring deck with the qdelay cells on the ring's own references". At ff_cold calibration keeps 10 states, so 20 go/no-go runs are made, and 9 of them read +99 to +120 ppm of period ratio after the 28-cycle settle and locked with 40. A go/no-go run of range 2 band 5 at 8.1967 GHz with the cells' heads and tails fully on read 120 ppm as well, so the cells' tie is not what slows those runs.

## Priorities in sign-off, CI run of commit a614321

Each corner's closed deck is one ngspice process, the longest run of sign-off, and in earlier CI runs it shared its core with the ring and model benches' processes, which took it to about 18.5 ms of analysis per instance-ns. The loop bench now prepares its model on two processes a corner in sign-off (`--workers 2`), so the four loop runs fill the 8 cores while they prepare, and the ring, logic and model benches run under `nice -n 19`, so they take only the cores the loop leaves. In the CI run of commit a614321 (`.ci/run` in a clean clone, 8 cores, schematic) the whole run took 42 min 4 s and 235 min of user CPU, the spec check 2,109 s and the faults check 383 s, against 80 min, 4,010 s and 755 s in the run of commit 9dd605a. The closed decks ran at 7.4 ms of analysis per instance-ns at tt and 6.9 ms at ss_hot. The times are each bench's own log lines.

| Bench | tt | ss_hot | ff_cold | tt, wire_scale 2 |
|---|---|---|---|---|
| loop, wall | 1,265 s | 1,271 s | 964 s | 1,263 s |
| loop, model preparation | 216 s | 217 s | 286 s | 212 s |
| loop, closed deck | 1,042 s, 68.8 ns, 140,432 instance-ns | 1,045 s, 74.5 ns, 151,980 instance-ns | 668 s, 43.7 ns, 89,186 instance-ns | 1,042 s, 74.5 ns, 151,980 instance-ns |
| ring, wall | 845 s | 1,141 s | 1,258 s | 403 s |
| ring, instance-ns | 130,485 | 125,837 | 174,599 | 133,350 |
| model, wall | 705 s | 692 s | 643 s | |

Sign-off starts the runs at wire_scale 2 after those at the three corners, so the loop bench at tt with doubled wires began once the first ring or model run had ended and closed the spec check. The ring bench at ss_hot and ff_cold ran over its 15 minutes because it waited for the loop's cores.

## Loop bench with the qdelay cells

The ring no longer sees vq, so the loop bench takes its skew curve, the detector's balance and the duty there from one whole deck in which the bench switch holds vq at five levels from 0.2 V below to 0.2 V above mid-rail with the pump held (8 output cycles a level, 1.5 ns for the skew to settle after each step). The trims follow from that duty and the buffers' block steps, found again at each new balance until no code moves by more than one, with no further deck. The model is prepared on the second process meanwhile. The bench then projects the closed run's cost from the curve deck's own analysis seconds a simulated ns, and makes the closed run where the corner ends within 30 minutes, and the two-run form elsewhere.

This is the design run of `python3 benches/loop.py --corner tt --workers 2` at commit f131e83 (schematic), on the shared 8-core machine with other designers' runs. The model was not prepared in that run, so the buffers' and the pump's block runs were made by the bench itself beside the curve deck. The curve deck ran at 22.5 s of analysis a simulated ns, so the projected corner came to 34.1 minutes and the bench took the two-run form.

| Step | Simulated | Instance-ns | Analysis | Wall |
|---|---|---|---|---|
| state, 6 parked ring runs | | 5,722 | 49 s | 92 s |
| curve deck, whole deck, 2,051 instances | 23.4 ns | 47,942 | 526 s | 530 s |
| buffers and pump block runs, beside the curve deck | | | 136 s | |
| settling run, behavioural ring, 1,339 instances | 30.8 ns | 41,196 | 453 s | 455 s |
| ten-cycle run, whole deck | 25.8 ns | 52,813 | 789 s | 792 s |
| settled run, whole deck, beside the ten-cycle run | 33.5 ns | 68,708 | 1,030 s | 1,037 s |
| bench | | 216,382 | 2,984 s | 2,114 s |

The whole decks ran at 22 to 31 s of analysis a simulated ns, against 15 s in the CI run of commit a614321, and the settling deck at 14.7 s, so the behavioural ring saves little against the whole deck. At the CI run's rate the tt corner projects to about 24 minutes with the closed run.

## Loop bench with the mended pump, CI run of commit 06bc5a9

These are the loop bench's own cost lines in the CI run of commit 06bc5a9 (`.ci/run` in a clean clone, 8 cores, schematic), with the bench on 3 processes a corner and the ring, model and logic benches at the lowest priority beside it. The model preparation runs beside the state and the curve deck, and the closed run starts once both have ended, so the corner's wall time is about the model preparation plus the closed run.

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| state, 6 parked ring runs | 8,170 instance-ns, 162 s | 8,170 instance-ns, 155 s | 8,170 instance-ns, 219 s |
| curve deck, 23.4 ns of the whole deck | 47,942 instance-ns, 739 s | 47,942 instance-ns, 727 s | 47,942 instance-ns, 730 s |
| model preparation, ring runs and block runs | 25,854 instance-ns of ring runs, 901 s | 35,446, 882 s | 24,363, 950 s |
| closed run | 54.6 ns, 112,087 instance-ns, 1,395 s | 69.5 ns, 142,581 instance-ns, 1,807 s | 48.3 ns, 99,013 instance-ns, 1,312 s |
| bench | 194,052 instance-ns, 2,516 s of analysis, 2,296 s | 234,139, 3,028 s, 2,689 s | 179,488, 2,542 s, 2,261 s |

The closed decks ran at 12.4 to 13.2 ms of analysis an instance-ns, against 7.4 ms in the CI run of commit a614321, because the model bench now runs the actuator's curve (56,824 instance-ns a corner) and the ring bench's go/no-go runs overlap the closed runs on the same cores. The ss_hot closed run is the longest, because its expected time constant of 10 ns sets three time constants of settling before the window. In design runs at commits c02f9ff and ea7c85e with the machine less loaded, the same corners took 1,809, 2,459 and 2,183 s.
