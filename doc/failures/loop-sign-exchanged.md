# Loop with up and dn exchanged at the pump

On transistors the outputs' pulse centres move later as vq rises, +9.5 ps/V at tt and +15.5 ps/V at ss_hot (the record "Loop held at mid-rail", section "Gains about mid-rail"), so with the product's wiring the quadrature loop is positive feedback at those corners. Branch swap-trial takes the pump and detector of branch qpump-null-loop (design failures "Pump null that moved with the overlap of up and dn" and "Detector duty that held 50% at tt only") and exchanges up and dn at the pump's instance in circuits/ourquad.sp, so a late Q now lowers vq. Nothing else in the circuits differs from the main line. These runs record that trial at every corner. Each is a design run of the schematic, with ngspice's largest step at 2 ps. No closed deck stalled on its time step. At ff_cold one free-running ring run of the model's preparation (range 4 band 8, vq at mid-rail) stalled and was made again with a 1 ps largest step, in both the loop bench's and the model bench's run. The main-line figures beside them are from the CI run of commit 9dd605a (schematic).

## Closed loop at tt

Two design runs of the loop bench at commit d892aef, after the bias deck's change, with `--workers 2` (schematic). The first takes the model's trims and balance point, as sign-off runs it. The second is `make loop-duty`, which finds the trims by the duty loop's algorithm from a transistor duty run at the balance point before the closed run. Both start at range 4 band 5, the model's state.

| Figure | Model's trims | Trims found on the transistors |
|---|---|---|
| Trims I, Q, Ib, Qb | 19/13, 21/11, 19/13, 21/11 | 24/8, 22/11, 24/8, 22/11 |
| Balance point | 0.3398 V, the model's | 0.3677 V, where the duty run settled (duty I 51.81% and Q 50.17% before the trims) |
| vq preset | 0.5500 V (+7.51 ps on the curve) | 0.1500 V (-6.20 ps on the curve) |
| quad_step_ps | 9.172 | 7.664 |
| locked | 1 (+0.1 ppm, 0.011 ps of drift) | 0 (-154.5 ppm, 2.388 ps of drift) |
| quad_error_ps | 2.689 | 2.558 |
| quad_error_held_ps | 2.412, vq held at 0.3684 V | 1.495, vq held at 0.3419 V |
| ripple_quad_shift_ps | 0.285 | 1.064 |
| duty_min_pct, duty_max_pct | 50.01, 51.95 | 48.90, 51.08 |
| vq over the power window | 0.3688 V | 0.3363 V |
| phase_order_ok | 1 | 1 |
| power_mw | 0.351 | 0.351 |
| model_settle_error_pct | not measured, the error ends at 24.3% of the step | not measured, the error ends at 35.2% of the step |
| Whole-deck runs | closed deck 68.8 ns, 2,040 instances, 140,432 instance-ns, 1,091 s | duty run 46.3 ns, 94,532 instance-ns, 774 s, and the closed deck as the first |
| Bench wall time | 1,347 s (model prepared in 249 s) | 2,109 s (model prepared in 225 s) |

With the model's trims the loop settles vq inside the pump's range at tt, the first null found there, and holds lock. The quadrature is 2.41 ps with vq held, so most of the 2.69 ps is the model's trims and the skew's duty effect at 0.369 V rather than ripple. The trims found on the transistors bring both duty rows inside the specification's 48.5 to 51.5% and the held quadrature to 1.49 ps, but vq then settles 31 mV below the duty run's balance, the running error is 2.56 ps with 1.06 ps of it between the running and held windows, and the ring drifts 2.39 ps over the window, which the bench's lock rule counts as out of lock. The larger step, from the low end, is still settling at the end of the window, and the trims move the loop's null through the skew's duty effect, as the design failure "Trims that chase the loop's balance" describes.

## Closed loop at ss_hot

Run with `python3 benches/loop.py --corner ss_hot --workers 2` (loop bench, design run, schematic), with the model's trims and balance point, as sign-off runs it. The skew's curve at this state reaches only +0.50 ps from the model's balance point, so the preset went to the pump's low end, as on the main line.

| Figure | This branch | Main line, CI run of commit 9dd605a |
|---|---|---|
| State, from the model's calibration | range 6 band 6 | range 6 band 6 |
| Model's trims I, Q, Ib, Qb | 16/16, 15/17, 16/16, 15/17 | 16/16, 17/16, 16/16, 17/16 |
| Model's balance point | 0.4901 V | 0.3349 V |
| vq preset | 0.1325 V (+0.50 ps on the curve) | 0.1325 V (+0.41 ps on the curve) |
| quad_step_ps | 0.865 | 0.313 |
| locked | 1 (-47.1 ppm, 0.783 ps of drift) | 1 (+7.5 ppm, 0.017 ps) |
| quad_error_ps | 0.715 | 0.775 |
| quad_error_held_ps | 0.214, vq held at 0.3632 V | 0.762, vq held at 0.1322 V |
| ripple_quad_shift_ps | 0.501 | 0.014 |
| Duty I, Q, Ib, Qb | 50.244, 51.143, 50.225, 51.142% | 50.292, 49.744, 50.276, 49.744% |
| duty_min_pct, duty_max_pct | 50.22, 51.14 | 49.74, 50.29 |
| vq over the power window | 0.3589 V | 0.1323 V |
| phase_order_ok | 1 | 1 |
| power_mw | 0.332 | 0.307 |
| Transistor time constant | not fitted | 3.516 ns |
| Model's time constant | 22.52 ns | 26.84 ns |
| model_settle_error_pct | not measured | 663 |
| Closed deck | 74.5 ns, 2,287 instances, 170,382 instance-ns, 1,932 s | 74.5 ns, 2,191 instances, 163,230 instance-ns, 2,690 s |
| Bench wall time | 2,437 s (model prepared in 484 s) | 3,748 s |

The model bench's pump run at ss_hot read 6.098 uA, +73.5 nA of offset and 23.9 fF, against 1.486 uA, -8.3 nA and 4.16 fF for the product's pump. The bench could not fit a transistor time constant, because the quadrature error never fell to 10% of its 0.865 ps step before the final cycles (it ended at 508% of the step), so model_settle_error_pct has no figure.

vq left the pump's low end and came to 0.359 V, near mid-rail, where the main line's loop stays at the low end (0.132 V). The exchanged loop is negative feedback at ss_hot, as the outputs' centre gain foretold. quad_error and both duty rows stay met, and quad_error also meets the stretch row, 0.715 against 0.75 ps. Q's duty rose by 1.4% over the main line's, because the loop now holds vq near mid-rail with the model's trims (Q 15/17). duty_max is 0.36% inside its limit. The held figure is 0.5 ps better than the running one. vq was still moving when it was held (0.3589 V over the power window, 0.3632 V held), so part of that 0.5 ps is settling still under way, and these runs do not separate it from ripple. quad_step is missed here as on the main line, because the skew's reach at ss_hot is about 0.5 ps.

## Closed loop at ff_cold

Run with `python3 benches/loop.py --corner ff_cold --workers 2` (loop bench, design run, schematic), with the model's trims and balance point, as sign-off runs it, and with the bias deck of design failure "Bias operating point that failed at ff_cold with the redesigned pump". The bench ran to its end without an error. The skew holds no 10 ps step in lock from the model's balance point, so the preset stopped at the last locked 30 mV step, as on the main line.

| Figure | This branch | Main line, CI run of commit 9dd605a |
|---|---|---|
| State, from the model's calibration | range 2 band 6 | range 2 band 6 |
| Model's trims I, Q, Ib, Qb | 21/12, 29/4, 21/12, 28/4 | not recorded |
| Model's balance point | 0.3527 V | not recorded |
| vq preset | 0.3825 V (+5.91 ps on the curve) | 0.3825 V (+5.96 ps on the curve) |
| quad_step_ps | 6.168 | 6.51 |
| locked | 0 (+152,258 ppm, 34.97 ps of drift), +321.5 ppm and 0.504 ps over the 8 cycles before release | 0 (+344,833 ppm), +343 ppm before release |
| quad_error_ps | 26.08 | not measured, Q has two rising edges in one cycle of I |
| quad_error_held_ps | not measured, the held window (35.22 to 43.72 ns) holds 26 cycles of I against 32 | not measured, 27 cycles of I against 32 |
| ripple_quad_shift_ps | not measured | not measured |
| Duty I, Q, Ib, Qb | 57.586, 38.905, 57.463, 38.598% | not recorded |
| duty_min_pct, duty_max_pct | 38.60, 57.59 | 41.63, 58.47 |
| vq over the power window | 0.5817 V | 0.456 V (settled) |
| phase_order_ok | 1 | 0 |
| power_mw | 0.385 | 0.334 |
| Transistor time constant | not fitted | not fitted |
| Model's time constant | 1.740 ns | 1.75 ns |
| model_settle_error_pct | not measured, the error ends at 100.2% of the step | not measured |
| Closed deck | 43.7 ns, 2,040 instances, 89,186 instance-ns, 754 s | 43.8 ns, 1,837 s |
| Bench wall time | 1,090 s (model prepared in 325 s) | 3,274 s (model prepared in 1,379 s) |

The model bench's pump run at ff_cold read 10.189 uA, -86.4 nA of offset and 11.56 fF. The running figures are taken with the ring out of lock, so quad_error and both duty rows describe a ring that runs about 15% slow, not a loop error. Phase order was kept, where the main line lost it.

The exchanged loop is positive feedback at ff_cold. The bench's own waves of the closed deck (rising and falling edges at vdd/2) show it. After release the pump drove vq up from the preset, Q's pulse centre moved earlier against I's, and vq kept rising. The ring held a 250 ps output period until vq passed about 0.46 V (18.5 ns) and left lock near 0.53 V (20 ns), and vq came to about 0.655 V, near the pump's high end, before the bench held it there. The main line's loop, with the product's wiring, lost lock within 4 ns of release from the same preset and ended at 0.456 V (design failure "Phase order lost at ff_cold with the band the new search picks").

The outputs' pulse-centre gain at ff_cold was then taken on this branch with the held deck of the record "Loop held at mid-rail" (`python3 design/held_midrail.py --corner ff_cold --trims I=21/12,Q=29/4,Ib=21/12,Qb=28/4 --offset -15 --offset 0 --offset 15`, design runs, schematic, 16 ns decks of 32,640 instance-ns, 263 to 272 s each, 275 s of wall time). It holds vq 15 mV either side of mid-rail, inside the 30 mV over which the ring bench's skew runs stayed locked, because 50 mV leaves lock at ff_cold.

| vq held | Duty I, Q | I-to-Q rising edges off a quarter period | I-to-Q pulse centres off a quarter period | Lock |
|---|---|---|---|---|
| 0.3525 V | 51.563, 51.673% | +0.198 ps | +0.336 ps | +51.8 ppm, locked |
| 0.3675 V | 53.121, 50.553% | +3.385 ps | +0.175 ps | +43.7 ppm, locked |
| 0.3825 V | 54.263, 49.013% | +6.391 ps | -0.172 ps | +41.4 ppm, locked |

Over the 30 mV the rising-edge gain is +206 ps/V and the pulse-centre gain -16.9 ps/V. These gains are taken with the model's trims, where those at tt and ss_hot were taken over 100 mV with the trims found at mid-rail. At ff_cold the duty term outweighs the rising-edge term at the outputs as well as at the nodes, so the centre gain has the model's sign (-58.1 ps/V in the model's fit) and the opposite of the outputs' +9.5 ps/V at tt and +15.5 ps/V at ss_hot. A higher vq moves Q's centre earlier, which the exchanged pump answers by raising vq further. The centres cross quadrature near 0.375 V, so the preset at 0.3825 V sat 0.17 ps on the side that runs away.

No fixed wiring of up and dn is therefore negative feedback at all three corners with this ring, skew and buffers. The exchange gives negative feedback at tt and ss_hot and positive feedback at ff_cold. By the centre gain's sign the product's wiring would be negative feedback at ff_cold, but its run there leaves lock in the first swing after release, so it does not show this. The sign of the outputs' centre gain has to be made the same at every corner before either wiring can be kept.

## Model bench at tt

Run with `python3 benches/model.py --corner tt --workers 1` (model bench, design run, the model with its parameters from schematic block and ring runs at tt on this branch), side by side with the ss_hot run. The block runs differ from the main line's only in the pump, which read 7.433 uA, -36.3 nA of offset and 14.6 fF, against 1.858 uA, -19.0 nA and 2.89 fF. The ring runs gave the same skew gain (+54.4 ps/V) and node duty. The bench took 1,225 s of wall time.

| Figure (model) | This branch | Main line, CI run of commit 9dd605a |
|---|---|---|
| cold_7g2_us | 2.361 | 2.427 |
| cold_8_us | 2.252 | 2.236 |
| cold_8g8_us | 1.911 | 1.911 |
| cold_midway_us | 2.254 | 2.238 |
| cold_retry_us, band steps | 2.501, 1 | 2.567, 1 |
| cold_start_us | 2.501 | 2.567 |
| out_of_range_flagged | 2 | 2 |
| 3.6 GHz clock: range, band, lock, band fail | 0, 11, 1, 0 | 0, 11, 1, 0 |
| 17.6 GHz clock: range, band, lock, band fail | 7, 0, 0, 1 | 7, 0, 0, 1 |
| stop_lock_dropped, stop_no_clock | 1, 1 | 1, 1 |
| drift_lock_dropped, drift_relock_us | 1, 2.897 | 1, 2.967 |
| settle_step_ps | 8.015 | 8.951 |
| model_tau_ns | 10.113 | 7.447 |
| expected_tau_ns | 3.968 | 3.129 |
| centre_gain_ps_per_v | -31.02 | -31.02 |
| assertion_failures, lock_glitches | 0, 0 | 0, 0 |

cold_start, out_of_range_flag and model_assertions stay met at tt. The model's time constant grew from 7.45 to 10.11 ns with the larger Cq.

The model does not describe the exchanged wiring. The pump's block run (`pump_deck` in ourquad/blocks.py) wires the detector's up to the pump's up and dn to dn, as the main line does, so it reads a positive current and the model's pump still raises vq while I and Q's XOR is high. The model's centre gain comes from the ring bench's skew table at the stage nodes (-31.0 ps/V at tt), not from the buffered outputs. The model's loop therefore has the main line's sign and settles, and the transistor loop with the exchange settles as well, only because two differences cancel: the wiring and the centre gain's sign are each the other way round. For the model to describe the exchange, the pump's block run has to wire the detector to the pump as circuits/ourquad.sp does, so that the pump current reads negative (the fit keeps its sign and the model's pump carries it). The skew table that gives the model's centre gain, and the curve from which the loop bench takes its preset, also have to be taken at the outputs with their buffers and loads, where the centre gain is positive. The first change alone would make the model's loop positive feedback. With both, the model's time constant follows the outputs' smaller centre gain (9.5 against 31 ps/V at tt), so it would be about three times longer. Neither change is made on this branch.

## Model bench at ss_hot and ff_cold

Run with `python3 benches/model.py --corner ss_hot --workers 1` and `python3 benches/model.py --corner ff_cold --workers 1` (model bench, design runs, the model with its parameters from schematic block and ring runs on this branch), side by side with the ff_cold loop bench. Neither run stopped with an error. The pump's block runs read 6.098 uA, +73.5 nA and 23.9 fF at ss_hot, and 10.189 uA, -86.4 nA and 11.56 fF at ff_cold. The ring runs gave a skew gain of -1.9 ps/V at ss_hot and +198.7 ps/V at ff_cold, where the ring left lock at both pump ends and the model holds the 30 mV points there. The node duty at mid-rail was 50.57 to 50.64% at ss_hot and 52.89 to 53.02% at ff_cold.

| Figure (model) | ss_hot, this branch | ss_hot, main line | ff_cold, this branch | ff_cold, main line |
|---|---|---|---|---|
| cold_7g2_us | 2.620 | not recorded | 2.292 (range 1 band 4) | duty fail, Q at rise 31 and fall 2 |
| cold_8_us | 2.382 | not recorded | 2.159 | 2.043 |
| cold_8g8_us | 2.002 | not recorded | 2.155 | 2.042 |
| cold_midway_us | 2.387 | not recorded | 2.166 | 2.038 |
| cold_retry_us, band steps | 2.736, 1 | not recorded | 2.423, 1 | duty fail, Q at rise 31 and fall 2 |
| cold_start_us | 2.736 | 2.727 | 2.423 | 6, the case limit |
| out_of_range_flagged | 2 | 2 | 2 | 2 |
| 3.6 GHz clock: range, band, lock, band fail | 0, 8, 1, 0 | not recorded | 0, 15, 0, 1 | not recorded |
| 17.6 GHz clock: range, band, lock, band fail | 7, 0, 0, 1 | not recorded | 7, 3, 1, 0 | not recorded |
| stop_lock_dropped, stop_no_clock | 1, 1 | not recorded | 1, 1 | not recorded |
| drift_lock_dropped, drift_relock_us | 1, 3.054 | not recorded | 1, 2.723 | not recorded |
| settle_step_ps | -0.170 | not recorded | 7.268 | not recorded |
| model_tau_ns | 22.520 | 26.84 | 1.740 | 1.75 |
| expected_tau_ns | 34.381 | not recorded | 1.220 | not recorded |
| centre_gain_ps_per_v | -7.136 | -7.1 | -58.08 | not recorded |
| assertion_failures, lock_glitches | 0, 0 | 0, not recorded | 0, 0 | 0, not recorded |
| Bench wall time | 593 s | not recorded | 771 s | not recorded |

At ss_hot cold_start, out_of_range_flag and model_assertions stay met, with the retry case 9 ns slower than on the main line. The model's time constant fell from 26.8 to 22.5 ns. The skew holds only a 0.17 ps step at this state, so the settle case tells little.

At ff_cold every cold start locks, and cold_start reads 2.423 us (the retry case) where the main line reads the 6 us case limit. The 7.2 GHz start locks at the state where the main line's ends in duty fail. Its case log shows Q's trims at rise 30 and fall 3, one rise code inside the range, with vq at 0.358 V, 9 mV below mid-rail. The main line's traced run of the same case drove vq 49 mV below mid-rail. The 3.6 GHz clock is below the ring's span at ff_cold and is flagged, and the 17.6 GHz clock locks at range 7 band 3.

This ff_cold result does not carry over to the transistors. The model's pump still has the main line's sign (section "Model bench at tt"), and at ff_cold the outputs' centre gain has the model's sign too, so the model's loop settles while the exchanged transistor loop runs to the pump's high end (section "Closed loop at ff_cold"). The met cold_start comes from the model with this branch's pump figures and the main line's wiring. It is not a figure of the exchanged design.

## Merge

The exchange, with the pump and detector of branch qpump-null-loop and the bias deck above, was merged into the main line after these runs (commit 45e9661). The model was not changed with it, so the model's description of the loop stays open.
