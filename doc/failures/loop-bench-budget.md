# Two-run loop bench over its 30 minutes

The loop bench in the two-run form is held to 30 minutes a corner. Its design run at tt from rest (`python3 benches/loop.py --corner tt --two-run`, 3 workers, the machine shared with other runs, schematic) took 87 min 50 s. With every whole-deck run and the settling run started from the bias operating point, the same bench at tt on 2 workers takes about 47 minutes.

## Cost of each step

The first table is from the design run from rest. Each step's cost is taken from the bench's log.

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,595 | 60 s | 60 s | bias settling block run (27 s) |
| fit (7 locked runs, 2 parked) and the model's lock figures | 41,780 | 380 s | 295 s | block runs, trims round 1 |
| block runs | not counted | 364 s | 226 s | fit, trims round 1 |
| trims round 1, whole deck 39.3 ns | 83,737 | 809 s | 1,017 s | fit, block runs |
| trims round 2, whole deck 35.3 ns | 75,209 | 883 s | 885 s | |
| trims round 3, whole deck 35.3 ns | 75,209 | 898 s | 901 s | |
| settling run, 1,363 instances, 66.8 ns | 91,016 | 1,105 s | 1,108 s | model settle case (19 s of Icarus) |
| ten-cycle run, whole deck 49.0 ns | 104,524 | 1,219 s | 1,222 s | settled run |
| settled run, whole deck 53.8 ns | 114,651 | 1,291 s | 1,295 s | ten-cycle run |
| bench total | 592,723 | 7,058 s | 5,270 s (87 min 50 s) | |

The second table is from the design run at tt with the start from the bias operating point (`python3 benches/loop.py --corner tt --two-run --workers 2`, schematic). That run's settling part stopped on a bench fault after the trims rounds (a local name in the settling part hid the deck's start), so the bench was fixed and made again with `--resume`, which takes the trims and balance from the first run's steps.json and makes every other step afresh. The trims rounds below are from the first run and every other row from the second. The machine was shared with one other loop bench on 2 workers.

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,595 | 71 s | 72 s | bias settling block run (34 s) |
| fit (7 locked runs, 2 parked) and the model's lock figures | 41,780 | 490 s | 418 s | block runs (first run: also trims round 1) |
| block runs | not counted | 267 s | 340 s | fit |
| trims round 1, whole deck 17.0 ns | 37,247 | 434 s | 740 s | fit, block runs |
| trims round 2, whole deck 13.0 ns | 28,483 | 304 s | 308 s | |
| trims round 3, whole deck 13.0 ns | 28,483 | 304 s | 306 s | |
| settling run, 1,422 instances, 32.9 ns | 46,771 | 514 s | 518 s | model settle case (24 s of Icarus) |
| ten-cycle run, whole deck 27.8 ns | 60,800 | 734 s | 737 s | settled run |
| settled run, whole deck 32.5 ns | 71,208 | 862 s | 865 s | ten-cycle run |
| bench total | 321,367 | 4,039 s | about 2,820 s (47 min) | |

The wall total adds the first run's state and trims rounds (82 s and 1,354 s, the first round's wall time including its wait for a process while the fit and block runs held both) to the second run's settling part and whole-deck runs (1,383 s). The second run alone, without the trims rounds, took 1,873 s. The start clamps add 60 instances to the whole deck (2,191 against 2,131) and 59 to the settling deck, so the instance-ns fall less than the simulated time. The whole-deck runs took 10.7 ms of analysis per instance-ns alone (trims rounds 2 and 3), 11.7 ms beside the fit (trims round 1) and 12.1 ms beside each other, and the settling run 11.0 ms.

## Figures of the run

Every figure is from the runs at tt named above, schematic.

| Figure | Value | Run |
|---|---|---|
| locked | 1 (+8.9 ppm, 0.747 ps of drift) | settled run |
| quad_step_ps | 9.951 | settling run, 8 cycles before release |
| quad_error_ps | 2.036 | settled run, 64-cycle window |
| quad_error_held_ps | 5.574, vq held at 0.3622 V | settled run |
| ripple_quad_shift_ps | 3.603 | settled run |
| duty_min_pct, duty_max_pct | 49.800, 51.585 (I 51.585, Q 49.800, Ib 51.565, Qb 49.801%) | settled run |
| phase_order_ok | 1 | settled run |
| power_mw | 0.3204, vq 0.3354 V over the power window | settled run |
| model_settle_error_pct | 268.9, model 5.846 ns against 1.585 ns | model settle case and settling run |
| clk_ref_count, clk_ring_count | 10, 10 | ten-cycle run |
| ten_cycle_correction_ok | 1, I-to-Q +5.240 to +0.410 ps and vq 0.3820 to 0.2670 V, against +5.059 to +2.738 ps and 0.3637 to 0.3165 V in the settling run | ten-cycle run |
| vq_settled_v | 0.3165 | settling run, last 16 cycles |

The settling run held lock before release (-77.3 ppm, 0.007 ps) and over its last 16 cycles (-38.3 ppm). The settled run starts from the settling run's end level, 0.3165 V, but its vq was 0.3354 V over the power window and 0.3622 V when held, so the whole deck's loop balances about 45 mV above the behavioural ring's.

The trims did not converge in three rounds. The codes went from every code 0 to I -14, Q -13, Ib -14, Qb -13, then I -10, Q -15, Ib -11, Qb -15, then I +1, Q -20, Ib +1, Qb -20, while the balance vq fell from 0.3246 to 0.2773 to 0.1899 V (design failure "Trims that chase the loop's balance"). The bench used the last round's trims, I and Ib 16/17 and Q and Qb 26/6.

## Cause

Every whole-deck run and the settling run started from rest, and the bias's settling held the ring for about 23 ns of each (1.2 times the bias's slowest settling, 18.15 ns at tt, after the 1 ns supply ramp). The trims rounds also run one after another, on one process while the other stands idle once the fit and block runs are done, and they did not converge in three.

## Start from the operating point

Every run of the two-run form now starts from the bias operating point as the closed run does (design failure "Closed-loop deck that stalled at its start"). The start clamps open at 0.5 ns and the ring is let go at 1.5 ns. The settling deck takes the same start with its behavioural ring's nodes left out of the preset, because that ring drives them itself (design failure "Settling run that had no operating point"). Every window counts from the ring's release or from vq's release, so each run keeps its cycles.

| Run | Ring let go, vq released | Length from rest | Length from the operating point |
|---|---|---|---|
| trims round 1 | 1.5 ns, 4.5 ns | 39.3 ns | 17.0 ns |
| trims rounds 2 and 3 | 1.5 ns, 4.5 ns | 35.3 ns | 13.0 ns |
| settling run | behavioural ring in lock from the start, 10.0 ns | 66.8 ns | 32.9 ns |
| ten-cycle run | 1.5 ns, 7.5 ns | 49.0 ns | 27.8 ns |
| settled run | 1.5 ns, 4.5 ns | 53.8 ns | 32.5 ns |

A trims round holds vq for 3 ns after the ring is let go, the settled run's own lock time, against 4 ns before. The loop then runs 8 ns in round 1 and 4 ns in the later rounds, and the duty and the balance are read over the next 16 cycles plus 2. The running time stays, because a shorter round moves vq less and would let the codes pass the one-code test before the loop has reached its balance. The settling run's hold is now the plan's 10 ns, which covers the 8 measured cycles. Its three time constants came out at 5.80 ns each from the fit's centre gain and the pump's block figures, so the run is also shorter than the earlier 12 ns cap.

## Run at tt with the exchanged pump

This is the design run of `python3 benches/loop.py --corner tt --two-run --workers 3` at commit 2a8c0b6, schematic, with the pump and detector whose null is the detector's and up and dn exchanged at the pump (design failure "Loop with up and dn exchanged at the pump"). Every run started from the bias operating point. The bench ran to its end without a bench error in 1,834 s (30 min 34 s) of wall time. The machine's load average was 3 to 5 while it ran. Neither ss_hot nor ff_cold was run.

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,125 | 35 s | 35 s | bias settling block run (17 s) |
| fit (7 locked runs, 2 parked) and the model's lock figures | 38,800 | 239 s | 166 s | block runs, trims round 1 |
| block runs | not counted | 157 s | 129 s | fit, trims round 1 |
| trims round 1, whole deck 17.0 ns | 34,680 | 291 s | 393 s | fit, block runs |
| trims round 2, whole deck 13.0 ns | 26,520 | 188 s | 189 s | |
| trims round 3, whole deck 13.0 ns | 26,520 | 235 s | 236 s | |
| settling run, 1,339 instances, 42.0 ns | 56,301 | 422 s | 424 s | model settle case (11 s of Icarus) |
| ten-cycle run, whole deck 27.8 ns | 56,610 | 472 s | 474 s | settled run |
| settled run, whole deck 32.5 ns | 66,300 | 555 s | 557 s | ten-cycle run |
| bench total | 311,856 | 2,622 s | 1,834 s (30 min 34 s) | |

The wall total is the state, the three trims rounds, the settling run and the settled run one after another. The whole deck now holds 2,040 instances and the settling deck 1,339. The whole-deck runs took 7.1 and 8.9 ms of analysis per instance-ns alone (trims rounds 2 and 3), 8.4 ms beside the fit (trims round 1) and 8.3 and 8.4 ms beside each other, and the settling run 7.5 ms. Trims round 1 waited about 100 s for a process while the fit and block runs held all three.

The trims converged in three rounds. Round 3 moved no code by more than one, so the bench used its trims.

| Round | Trims run with | Balance vq | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16) | 0.3621 V, rising 2.2 mV between the window's halves | 52.55, 52.48, 52.53, 52.47% | -29.7 ppm, 0.25 ps | -14, -14, -14, -14 |
| 2 | round 1's codes | 0.3643 V, rising 1.6 mV | 50.31, 49.54, 50.30, 49.55% | +77.3 ppm, 0.20 ps | -16, -12, -16, -12 |
| 3 | round 2's codes | 0.3654 V, rising 1.0 mV | 50.02, 49.81, 50.02, 49.82% | +64.4 ppm, 0.14 ps | -17, -11, -17, -12 |

The trims used were I and Ib 25/8, Q 22/11 and Qb 22/10.

| Figure | Value | Run |
|---|---|---|
| locked | 1 (+36.6 ppm, 0.576 ps of drift) | settled run |
| quad_step_ps | 5.984 | settling run, 8 cycles before release |
| quad_error_ps | 8.491 | settled run, 64-cycle window |
| quad_error_held_ps | 8.571, vq held at 0.1030 V | settled run |
| ripple_quad_shift_ps | 0.143 | settled run |
| duty_min_pct, duty_max_pct | 45.913, 51.947 (I 45.940, Q 51.947, Ib 45.913, Qb 51.765%) | settled run |
| phase_order_ok | 1 | settled run |
| power_mw | 0.3511, vq 0.0987 V over the power window | settled run |
| model_settle_error_pct | not measured, the settling run gave no time constant (model 8.286 ns, bench's estimate 8.85 ns) | model settle case and settling run |
| clk_ref_count, clk_ring_count | 10, 10 | ten-cycle run |
| ten_cycle_correction_ok | 0, I-to-Q -8.235 to -8.492 ps and vq 0.1113 to 0.1439 V, against -5.817 to -5.799 ps and 0.1168 to 0.0951 V in the settling run | ten-cycle run |
| vq_settled_v | 0.0943 | settling run, last 16 cycles |

The skew holds no 10 ps step in lock from the balance (0.3654 V), so the settling run was preset at the locked span's low end, 0.150 V, -5.62 ps from the balance on the fit. After release its vq fell steadily to 0.094 V at the stop, and the behavioural ring left the locked span and ran at its parked frequency there (242.9 ps, -28,329 ppm over the last 16 cycles). The I-to-Q spacing stayed near -5.8 ps, so the bench found the error inside 10% of the step by the second cycle and fitted no time constant. The settling deck's ring carries the fit's centre gain (-30.41 ps/V at the balance, taken at the ring deck's nodes), and with up and dn exchanged at the pump that loop is positive feedback. This is the model's missing description of the exchange (design failure "Loop with up and dn exchanged at the pump", section "Model bench at tt") and not a bench error.

The ten-cycle and settled runs therefore started near 0.1 V, 270 mV below the trims' balance. The transistor loop moved vq up from there (+32.6 mV in the ten-cycle run), the opposite way from the settling run, so ten_cycle_correction_ok is 0. The settled run's vq was 0.0987 V over the power window and 0.1030 V when held. Its quad_error and duty figures describe the loop still at the pump's low end, not at its balance.

Against the earlier pump's run at tt (section "Cost of each step", second table), the bench took 311,856 instance-ns against 321,367, and about 31 minutes on 3 workers against about 47 minutes on 2. The whole deck is smaller (2,040 instances against 2,191) and the trims rounds cost 87,720 instance-ns against 94,213. The settling run is longer (42.0 ns against 32.9 ns), because its expected time constant is 8.85 ns against 5.80 ns. The trims now converge, with the balance near 0.365 V in every round, where the earlier pump's rounds walked from 0.325 to 0.190 V.

## Two-run bench at ss_hot

Every figure in this section is from the design run of `python3 benches/loop.py --corner ss_hot --two-run --workers 2` at commit 2a8c0b6 on 2 workers, schematic. The circuits are the main line's, with the pump and detector whose null is the detector's and up and dn exchanged at the pump (design failure "Loop with up and dn exchanged at the pump"). The bench ran side by side with the same bench at ff_cold on 2 workers, and a loop bench at tt shared the machine throughout. It ran to its end without an error in 1,936 s of wall time.

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,125 | 47 s | 47 s | bias settling block run (18 s) |
| fit (7 locked runs, 2 parked) and the model's lock figures | 39,114 | 230 s | 219 s | block runs, trims round 1 |
| block runs | not counted | 147 s | 158 s | fit, trims round 1 |
| trims round 1, whole deck 17.0 ns | 34,680 | 257 s | 416 s | fit, block runs |
| trims round 2, whole deck 13.0 ns | 26,520 | 218 s | 219 s | |
| trims round 3, whole deck 13.0 ns | 26,520 | 214 s | 215 s | |
| settling run, 1,339 instances, 51.5 ns | 68,959 | 485 s | 486 s | model settle case (8 s of Icarus) |
| ten-cycle run, whole deck 27.8 ns | 56,610 | 456 s | 460 s | settled run |
| settled run, whole deck 32.5 ns | 66,300 | 547 s | 552 s | ten-cycle run |
| bench total | 324,827 | 2,627 s | 1,936 s (32 min 16 s) | |

The whole deck now has 2,040 instances. The whole-deck runs took 8.1 to 8.3 ms of analysis per instance-ns (trims rounds 2 and 3, ten-cycle and settled runs) and 7.4 ms in trims round 1, whose wall time includes about 160 s of waiting for a process while the fit and block runs held both. The settling run took 7.0 ms. Its length comes from the 12 ns cap on the time constant, because the fit's centre gain (-6.06 ps/V over the step) and the pump's block figures (6.098 uA, 23.94 fF) gave 40.46 ns.

| Figure | Value | Run |
|---|---|---|
| locked | 1 (-27.5 ppm, 0.154 ps of drift) | settled run |
| quad_step_ps | 2.531 | settling run, 8 cycles before release (-93.6 ppm, 0.014 ps) |
| quad_error_ps | 5.017 (I-Q -4.976, Q-Ib +5.017, Ib-Qb -4.956, Qb-I +4.915 ps) | settled run, 64-cycle window |
| quad_error_held_ps | 1.731, vq held at 0.3302 V | settled run |
| ripple_quad_shift_ps | 3.295 | settled run |
| duty_min_pct, duty_max_pct | 48.120, 51.642 (I 48.150, Q 51.642, Ib 48.120, Qb 51.594%) | settled run |
| phase_order_ok | 1 | settled run |
| power_mw | 0.3333, vq 0.2782 V over the power window | settled run |
| model_settle_error_pct | 441.6, model 31.079 ns against 5.739 ns | model settle case and settling run |
| clk_ref_count, clk_ring_count | 10, 10 | ten-cycle run |
| ten_cycle_correction_ok | 0, I-to-Q -4.387 to -5.604 ps and vq 0.1488 to 0.2779 V, against -2.466 to -2.438 ps and 0.1420 to 0.1738 V in the settling run | ten-cycle run |
| vq_settled_v | 0.1979 | settling run, last 16 cycles (locked, -42.2 ppm) |

The state was range 6 band 7 by the search's rule, where the closed bench takes range 6 band 6 from the model. The trims converged in three rounds. Every round ran with the ring locked.

| Round | Trims run with | Balance vq | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16), vq from 0.3325 V | 0.3713 V, +2.5 mV between the window's halves | 49.374, 49.157, 49.356, 49.123% | -83.0 ppm, 0.190 ps | +2, +3, +2, +3 |
| 2 | round 1's codes | 0.3928 V, -0.6 mV | 50.018, 49.518, 50.009, 49.496% | +4.3 ppm, 0.106 ps | +1, +5, +1, +5 (Q and Qb moved +2) |
| 3 | round 2's codes | 0.4158 V, +0.7 mV | 49.865, 49.760, 49.855, 49.740% | +39.0 ppm, 0.034 ps | +1, +6, +1, +6 (no code moved by more than one) |

The bench used I and Ib at 16/17 and Q and Qb at 13/19. The codes passed the one-code test, but the balance still rose 22 to 23 mV a round.

The fit's centre spacing moves only from +0.99 to -1.16 ps over the pump's range at this state, so the settling run's preset went to the pump's low end (0.1325 V, -1.75 ps on the fit from the balance), and the step measured 2.531 ps before release. The behavioural ring's loop then settled near 0.198 V, about 218 mV below the last trims round's balance. The settled run starts from that level, and its vq was still rising, 0.278 V over the power window and 0.330 V when held. Its quad_error, its duty rows and most of the 3.3 ps between the running and the held quadrature are read while the whole deck's loop is still settling towards its own balance. The ten-cycle run shows the same, the error growing from -4.4 to -5.6 ps while vq rose 129 mV.

Against the closed bench's CI run at commit a614321, the loop stays locked in both. quad_step is 2.531 against 0.865 ps and misses its 9 ps in both, because the skew's reach at ss_hot is about 1 ps either way. quad_error is 5.017 against 0.716 ps and duty is 48.12 to 51.64% against 50.22 to 51.14%, so this run misses quad_error and both duty rows, where the closed bench meets them. The two-run form gives a transistor time constant at ss_hot (5.739 ns), which the closed bench's design run could not fit (design failure "Loop with up and dn exchanged at the pump").

## Two-run bench at ff_cold

Every figure in this section is from the design run of `python3 benches/loop.py --corner ff_cold --two-run --workers 2` at commit 2a8c0b6 on 2 workers, schematic, made side by side with the ss_hot run above. It ran to its end without an error in 1,759 s of wall time. One parked ring run of the state search (range 4 band 8, vq at mid-rail) stalled on its time step and was made again with a 1 ps largest step, and its operating point was then found with the preset 5 mV inside the rails.

| Step | Instance-ns | Analysis | Wall time | Side by side with |
|---|---|---|---|---|
| state, 6 parked ring runs by the search's rule | 6,125 | 52 s | 69 s | bias settling block run (38 s) |
| fit (3 locked runs, 4 out of lock, 2 parked) and the model's lock figures | 38,844 | 252 s | 241 s | block runs, trims round 1 |
| block runs | not counted | 165 s | 188 s | fit, trims round 1 |
| trims round 1, whole deck 17.0 ns | 34,680 | 279 s | 456 s | fit, block runs |
| trims round 2, whole deck 13.0 ns | 26,520 | 243 s | 246 s | |
| trims round 3, whole deck 13.0 ns | 26,520 | 224 s | 226 s | |
| settling run, 1,339 instances, 18.2 ns | 24,333 | 184 s | 186 s | model settle case (7 s of Icarus) |
| ten-cycle run, whole deck 27.8 ns | 56,610 | 488 s | 490 s | settled run |
| settled run, whole deck 32.5 ns | 66,300 | 573 s | 576 s | ten-cycle run |
| bench total | 279,932 | 2,505 s | 1,759 s (29 min 19 s) | |

The whole-deck runs took 8.0 to 9.2 ms of analysis per instance-ns and the settling run 7.6 ms. Trims round 1 waited about 177 s for a process.

| Figure | Value | Run |
|---|---|---|
| locked | 0, the running window (5.5 to 22.0 ns) holds 57 cycles of I, 64 needed | settled run |
| quad_step_ps | 16.417 | settling run, 8 cycles before release (-76.7 ppm, 0.031 ps) |
| quad_error_ps | not measured, 57 cycles of I in the running window | settled run |
| quad_error_held_ps | not measured, the held window (24.0 to 32.5 ns) holds 29 cycles of I, 32 needed | settled run |
| ripple_quad_shift_ps | not measured, no running or held quadrature | settled run |
| duty_min_pct, duty_max_pct | not measured, 57 cycles of I in the running window | settled run |
| phase_order_ok | not measured, 57 cycles of I in the running window | settled run |
| power_mw | 0.3838 over 6.0 to 22.0 ns, the window's last 16 ns, vq 0.0868 V | settled run |
| model_settle_error_pct | not measured, the settling run gave no time constant (its quadrature error crosses its final value in the cycle at 11.30 ns); model 0.841 ns | model settle case and settling run |
| clk_ref_count, clk_ring_count | 10, 10 | ten-cycle run |
| ten_cycle_correction_ok | 1, I-to-Q -53.535 to -38.362 ps and vq 0.3559 to 0.0976 V, against -17.354 to -17.328 ps and 0.3222 to 0.0984 V in the settling run | ten-cycle run |
| vq_settled_v | 0.1227 | settling run, last 16 cycles (not locked, -41,070 ppm) |

The state was range 2 band 5 by the search's rule, where the closed bench takes range 2 band 6 from the model. In every trims round the loop ran towards the pump's high end and the ring left lock.

| Round | Trims run with | Balance vq | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16), vq from 0.3675 V | 0.4307 V, +20.4 mV between the window's halves | 56.504, 51.674, 56.443, 51.564% | +2,730 ppm, 10.91 ps, not locked | -32, -11, -32, -10 (I and Ib at the end of the range) |
| 2 | round 1's codes | 0.6105 V, +49.3 mV | 55.300, 37.311, 55.363, 37.501% | +151,816 ppm, 40.77 ps, not locked | -32, +30, -32, +30 (every search at an end) |
| 3 | round 2's codes | 0.6486 V, +4.4 mV | 56.669, 41.673, 56.683, 41.484% | +214,450 ppm, 10.27 ps, not locked | -32, +30, -32, +30 (every search at an end) |

The bench used I and Ib at 31/0 and Q and Qb at 1/31. No code moved in round 3, but only because every search ended at the end of its range, which the chip flags as duty fail, so the rounds did not converge on a balance.

The fit held lock only from 0.3375 to 0.3975 V, and the balance (0.6486 V) lay above it, so the step was reckoned from the span's upper end and the preset went to 0.3444 V (-10.01 ps on the fit). With the trims at the ends of their range the step measured 16.417 ps before release. After release vq fell in the settling, ten-cycle and settled runs alike, to 0.123, 0.098 and 0.087 V, and the ring left lock. This is the positive feedback that the closed bench met at ff_cold, on the other side of the pulse centres' crossing (0.368 V in this run's fit with every code 0), because this preset lies below it. ten_cycle_correction_ok reads 1 because the error's size fell and vq moved the same way in both runs, but both runs are running away to the pump's low end, so it does not show a correcting loop.

The settled run's running window is 66 periods of the divided clock (16.5 ns), so a ring more than 3% slow holds fewer than 64 cycles of I there, and quad_error, both duty rows and phase order cannot be measured. The ring ran about 14% slow. The closed bench's window also spans three time constants after release, which is why it could read quad_error (26.08 ps), duty (38.60 to 57.59%) and phase order (1) from a ring out of lock. Both benches read locked 0. The closed bench's vq ran to about 0.58 V and this run's to about 0.09 V.

## Corner runs against the 30 minutes

At the 7.4 ms per instance-ns of the closed run's whole deck in the CI run of commit a614321, trims rounds 2 and 3 would take 196 s each and the settled run 491 s. With the other steps as measured, and trims round 1 keeping its wait for a process, the bench would take about 1,830 s (30.5 min) at ss_hot and about 1,590 s (26.6 min) at ff_cold. The ss_hot bench is just over its 30 minutes, mostly because its settling run is sized by the 12 ns cap. The ff_cold bench fits, but only because its settling run is short (a 0.89 ns time constant), and it measures neither quad_error, duty nor phase order.

## Status

Not fixed, and sign-off keeps the closed run. With the earlier pump the bench took about 47 minutes at tt on 2 workers against its 30, and its trims rounds did not converge.

With the exchanged pump it took 30 min 34 s at tt on 3 workers, and 32 and 29 minutes at ss_hot and ff_cold on 2 workers each. The trims converge in three rounds at tt and ss_hot (though the ss_hot balance still rose about 22 mV a round) and end at their range's limits at ff_cold. The bench's own figures are not yet usable at any corner, because the settling run's behavioural ring carries the centre gain fitted at the ring deck's nodes, which with up and dn exchanged makes the settling loop positive feedback at tt and leaves it far below the whole deck's balance at ss_hot. The settled run then starts from a point the whole deck does not settle at, and at tt and ss_hot it misses quad_error and duty where the closed run of the CI run of commit a614321 gives 2.69 ps and 0.72 ps. The fit has to be taken at the outputs, with the buffers and their loads, as the model's centre gain has to be. At 7.4 ms of analysis per instance-ns the bench would take about 28 to 30 minutes at tt, 30.5 at ss_hot and 26.6 at ff_cold, and a settling ring with the outputs' centre gain would add about 94 s at tt.
