# Closed-loop preset beyond the pump's range

The closed-loop transistor run presets vq for a quadrature offset of 10 ps from the model's skew gain at the corner, holds it 10 ns and releases the loop. The preset is never clipped. The skew's gain at the states that hold 7.2 to 8.8 GHz is too small at tt and ss_hot for 10 ps within the pump's range of mid-rail ±0.2 V, and at ff_cold the ring leaves lock or the duty loop fails before a preset means anything. The loop bench therefore stops after the model's calibration and says why, and lock_every_corner, lock_typical, model_agreement and the other loop rows stay pending.

These are the three recorded attempts at a skew that can give the preset with lock held:

| Attempt | Skew | Result | Run |
|---|---|---|---|
| 1 | plain skew on the NMOS tail, 8 to 24 uA pair tails, injection reference 50 or 70 kohm | 5.8 to 9.6 ps held with the ring barely locked; 39 ps/V in CI, so 10 ps asked for vq = 0.62 V | held-ring design runs of design/loop_behavioural.sp at tt and the CI run of the loop bench at tt (design failure "Skew range short of the 10 ps step") |
| 2 | both rails starved, quarter steering, three compensation pairs | ring 7 to 11% fast at the pump's ends and out of lock there; 10 ps asked for vq beyond the pump, and the closed-loop runs at tt stopped with fewer than 8 output cycles before release | ring bench at tt and ring.skew() design runs (design failure "Skew compensation tuned against the ring"), CI run of commit eb06eee |
| 3 | both rails starved, quarter steering, one compensation pair | frequency within 1.7% at the pump's ends at tt and ss_hot, but a locked reach of +0.08 / +0.24 ps at ss_hot range 6 band 6 (model bench) and +0.40 / -0.10 ps at range 6 band 7 (ring bench); at ff_cold a centre gain of -72.7 ps/V with duty fail in every cold start | model and ring benches at ss_hot and ff_cold (design failure "Skew compensation tuned against the ring") |

## The closed-loop run at tt in CI

In the CI run of commit 67a37f0 the tt preset fell just inside the pump's range: the model calibrated vq at 0.306 V with 47.5 ps/V of rising-edge gain, so the 10 ps preset asked for 0.516 V against a limit of 0.55 V, and the 43 ns closed-loop run was made. It gave no figure. vq read 0.60 V at the first time step and 0.67 V by 1.8 ns, while the pump was in hold: the deck starts with uic from the bias, skew, pump and receiver operating point, every other node at 0 V, and the 3.2 fF Cq takes the charge that the start couples into it. At 0.67 V the skew starves stage B so far that the ring stopped, with I and Ib high and Q and Qb low, and no cycle of I followed the release at 10 ns. Two short design runs of the same deck at tt (benches/loop.py's deck with the CI run's codes, schematic, in a design folder outside the project) show that the preset's size is not the cause. Started at vq = 0.516 V, vq read 0.603 V at the first time step; started at mid-rail, 0.35 V, it read 0.420 V at the first step and 0.439 V at 0.3 ns, still in hold. Without uic ngspice could not find the deck's operating point (gmin and source stepping failed). The start of the closed-loop deck therefore needs an operating point for the whole deck, or a hold that also clamps vq, before any preset can mean anything; neither is built.

The best closed-loop figure on transistors is still the first ring's at tt (locked = 1 with a clipped preset, CI run of commit b0ae907, schematic). No closed-loop run of the both-rail ring has locked, and no model_agreement figure exists for it.

The analysis in the design failure on the skew says where the fix lies: the skew's authority in the locked ring varies about 400:1 with the corner and the range code, because the injection pins the stage whose current is large and the doublet steers a fixed fraction of a small current into a stage that answers it steeply. A skew whose steering follows the stage's sensitivity, or a quadrature correction that acts on the injection phase rather than the starve, is the next attempt.

Every run named in this note simulates the schematic; nothing is drawn or extracted.

## Closed-loop runs with the bench switch

vq is now a port of the top netlist, and the loop bench ties it to its level through a transmission gate of kit devices (one fin each, driven through two kit inverters from the hold's own source) while `qhold` holds the pump. The deck starts from rest with the ring held differential by bench switches until the bias has settled (design failure "Closed-loop deck that stalled at its start"). The trims come from a duty run, in which the loop settles from the model's calibration and the duty loop's successive approximation is applied to the measured duty with the block runs' trim steps. The preset is then the largest rising-edge step up to 10 ps that the ring bench's skew curve holds locked from the duty run's balance point.

| Attempt at lock_typical | Result | Run |
|---|---|---|
| 1. vq tied to the preset (0.550 V, the pump's high end, +8.24 ps on the ring bench's curve from the balance point 0.306 V) from the start | The ring left reset into the stopped state of the CI run, I and Ib high, Q and Qb low, and never ran. vq rose to 0.687 V after release. locked = 0 and power_mw = 0.215; no other figure | loop bench closed-loop run at tt, 57 ns, 1,149 s of analysis (schematic) |
| 2. vq held at the balance point through the reset and the ring's lock, moved to 0.550 V over 3 ns, held 5 ns, released | The step was made: quad_step_ps = 10.71. After release vq fell through its balance point and on to the pump's low end (0.107 V by 45 ns, about 11 mV/ns), with a phase step of the ring against ck at 25 to 27 ns. The 64-cycle window caught vq still falling: locked = 0 (+280 ppm, 4.2 ps of drift), quad_error_ps = 4.15, duty 47.87 to 50.66%, phase order kept, power_mw = 0.321, and the settling fit found no decay to 10% (it ended at 15.5%). With vq held at its settled 0.107 V the error read 4.81 ps | loop bench closed-loop run at tt, 57 ns, 1,149 s of analysis (schematic) |
| 3. As attempt 2, with the model's trims (I 15/17, Q 22/10) kept in place of the duty run's, as a diagnostic outside the bench's rule | quad_step_ps = 11.68. vq came back to 0.31 V by 27 ns and then crept up to 0.341 V by 47 ns: locked = 0 (-125.7 ppm, 0.974 ps of drift against limits of 100 ppm and 1 ps), quad_error_ps = 0.82, duty 51.06 to 51.81%, phase order kept, power_mw = 0.319, a settling fit of 37.0 ns against the model's 3.29 ns. With vq held at 0.341 V the error read 2.72 ps, so while vq walks the held check also measures the walk | design run of the loop bench's closed-loop deck at tt, 57 ns (schematic) |

The second run shows why the loop cannot hold its balance. The I-to-Q pulse-centre spacing at the outputs was 63.7 ps with vq at 0.550 V and 61.85 to 61.90 ps everywhere from 0.255 V down to 0.096 V, so the skew's centre reach over the whole pump range is about 1.8 ps and its centre gain below 0.25 V is under 0.5 ps/V. In the duty run, with the model's trims, the detector nulled at a centre spacing of 62.09 ps with vq at 0.306 V, and even there vq crept down by about 0.35 mV/ns. The duty run's trims (I 20/12 and Q 25/8 against the model's 15/17 and 22/10) move the detector's null by a few tenths of a picosecond, which the skew cannot follow, so the pump integrates a fixed error to its end. The ring stays injection-locked there, with the rising edges 4.8 ps off quadrature. This is the stiffness of the pulse centres under tail injection (design review finding 46) met at the outputs, and it is a property of the skew and ring, not of the bench.

Attempt 3 shows the other side of the same cause. With the model's trims the detector's null lies inside the centres' reach, and vq did settle, at 0.341 V with a centre spacing of 62.52 ps, but only about 29 ns after release, while the bench's window starts three of the model's 3.29 ns time constants after it. Between 0.31 and 0.34 V the centres moved by about +17 ps/V, and between 0.41 and 0.32 V by about +26 ps/V, where the model takes -30.3 ps/V from the ring bench's rising-edge gain and duty change at the ring nodes, so the model's time constant does not describe the transistor loop. lock_typical stays open until the skew gives the loop a centre reach at the outputs that covers the detector's null after the duty trims, with a gain near the balance point that settles within the window; three attempts are recorded above.

At ss_hot the same bench gave every figure: locked = 1, quad_step_ps = 0.86, quad_error_ps = 0.28, duty 48.70 to 50.30%, phase order kept, power_mw = 0.307, and a settling fit of 1.30 ns against the model's 8.37 ns (model_settle_error_pct = 543). The step is the largest the skew holds there (+0.25 ps on the ring bench's curve, vq 0.133 V), and vq stayed within 6 mV of it after release, so the fitted constant is the ring's own phase relaxation after a sub-picosecond step, not the loop's. In the duty run at ss_hot vq was still rising by about 2 mV/ns after 25 ns of settling (loop bench runs at ss_hot, 53 and 76 ns, 966 s and 1,476 s of analysis, schematic).

At ff_cold the model's search ended without lock at range 1 band 0 (duty fail), and the bench went on from there with the block figures' time constant of 0.94 ns. The duty run did not lock (+1,615 ppm, 8.6 ps of drift over 16 cycles, vq moving 35 mV in the window), the duty loop's search ran to the end of its range for I and Ib (I at 56.0% and Q at 52.9%), and in the closed-loop run the ring ran 52 cycles of I in 19 ns after release. The bench printed locked = 0 and power_mw = 0.289, and named every other figure as not measured with its reason (loop bench runs at ff_cold, 24 and 47 ns, 507 s and 1,035 s of analysis, schematic). The first version of the bench printed quad_step_ps = 584.7 from that run, a spacing taken from a ring that was not running at twice the clock's period, so the step is now measured only when the period over the 8 cycles before release is within 1,000 ppm of twice the clock's.
