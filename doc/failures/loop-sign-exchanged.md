# Loop with up and dn exchanged at the pump

On transistors the outputs' pulse centres move later as vq rises, +9.5 ps/V at tt and +15.5 ps/V at ss_hot (the record "Loop held at mid-rail", section "Gains about mid-rail"), so with the product's wiring the quadrature loop is positive feedback at those corners. Branch swap-trial takes the pump and detector of branch qpump-null-loop (design failures "Pump null that moved with the overlap of up and dn" and "Detector duty that held 50% at tt only") and exchanges up and dn at the pump's instance in circuits/ourquad.sp, so a late Q now lowers vq. Nothing else in the circuits differs from the main line. These runs record that trial at every corner. Each is a design run of the schematic, with ngspice's largest step at 2 ps, and none stalled on its time step. The main-line figures beside them are from the CI run of commit 9dd605a (schematic).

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
