# Skew reach in the locked ring

The quadrature preset needs a rising-edge offset of I against Q of at least 10 ps with the ring locked and vq inside the pump's range (mid-rail ±0.2 V), at the state calibration picks for 8 GHz. The pulse-centre gain must also keep the loop's time constant T Cq / (4 gain I) between 3 and 12 ns at every picked state. Neither is met. This note records the runs made against those two requirements and what they showed.

Every figure here comes from locked runs of the ring deck that ourquad/ring.py builds (rx, inject, bias, skew and both stages, buffer inputs as load), with the forwarded clock at 8 GHz, a 32-cycle settle and the last 8 ring cycles measured with ourquad/measure.py. The runs used a probe script and variant netlists in a design folder outside the committed tree (build/skewdesign/), schematic. Offsets are taken against the same run at mid-rail.

## The mechanism the runs point to

In lock the pulse centres move by at most 2 to 3 ps at every corner, as the ideal-reference runs behind the plan found. The rising edges move with the duty of I and Q, and the duty moves with the stage whose current the skew cuts: at the high end of the pump stage B is cut and Q's duty falls, at the low end stage A is cut and I's duty falls. The skew scales a stage's head and tail together, but the tail also carries the injection source's mean half, which does not scale, so a cut of y leaves that stage's pull-down stronger than its pull-up by about y times half the source current. Its output common mode then falls. Near the stage's common-mode state the duty drops steeply and the ring slows out of lock. This reading is supported by a run that steered the heads alone (a quarter of the pair difference into the PMOS references, the NMOS references left at the range current, tt, range 4 band 5): at 30 mV from mid-rail the ring ran 24% slow and out of lock, and at 100 mV stage A's outputs both sat near 0.09 V and stage B's near 0.58 V, and the ring stopped. It was not tested by a run that keeps the cut stage's pull-up and pull-down balanced.

The duty response to the same steering differs by an order of magnitude over the corners, although the skew's own steering does not. A DC run of the skew with 4-fin copies of its references (range 6 at tt, 7 at ss_hot, 4 at ff_cold, the reduced DAC) gave stage A's NMOS reference 5.70, 6.91 and 9.20 uA at vq of 0.1, 0.35 and 0.6 V at tt, and 5.44 to 8.81 uA at ss_hot and 5.61 to 9.12 uA at ff_cold over the same span: about -18% and +33% at every corner. The ring answered that with ±0.6% of duty at ss_hot, ±3% at tt and over ±10% at ff_cold, where lock was lost 50 mV from mid-rail.

## Runs at the loop bench's states, 8 GHz

| Attempt | Corner, state | Rising-edge offset at vq -0.2 / -0.1 / +0.1 / +0.2 V from mid-rail | Centre offset at the same points | Lock at the pump's ends | Centre gain at +30 mV |
|---|---|---|---|---|---|
| today's skew and DAC | tt, range 4 band 5 | -5.04 / -4.35 / +4.93 / +6.16 ps | +2.62 / +2.34 / -2.42 / -2.81 ps | both | -30 ps/V |
| today's skew and DAC | ss_hot, range 6 band 6 | +1.02 / +0.79 / -0.82 / -1.01 ps | +1.28 / +0.97 / -0.89 / -1.27 ps | both | -10 ps/V |
| today's skew and DAC | ff_cold, range 2 band 5 | -19.7 / -16.7 / +27.7 / +31.5 ps, unlocked; -5.47 / +6.08 ps locked at ∓30 mV | +5.66 / +5.25 / -5.16 / -6.07 ps | neither, locked within ±30 mV | -77 ps/V |
| 1: DAC top at 46 units | tt, range 6 band 6 | -5.14 / -4.42 / +5.28 / +6.87 ps | +2.08 / +1.92 / -1.79 / -1.96 ps | both | -32 ps/V |
| 1: DAC top at 46 units | ss_hot, range 7 band 4 | +0.04 / -0.01 / +0.13 / +0.36 ps | +1.45 / +1.01 / -0.85 / -1.25 ps | both | -10 ps/V |
| 1: DAC top at 46 units | ff_cold, range 4 band 8 | -20.8 / -18.2 / +22.3 / +24.7 ps, unlocked; +5.53 ps locked at +30 mV | +5.43 / +5.15 / -5.27 / -6.13 ps | neither, unlocked at ±50 mV | -39 ps/V |
| 2: as 1, three eighths of the pair difference steered and the doublet's pairs at 12:1 | tt, range 6 band 6 | -17.1 / -7.61 / +9.41 / +24.7 ps | +4.47 / +2.33 / -2.98 / -6.05 ps | neither; locked from -50 to +100 mV | -18 ps/V |
| 2 | ss_hot, range 7 band 4 | -3.62 / -0.81 / +0.97 / +7.89 ps | +2.16 / +0.92 / -0.81 / -3.83 ps | neither; locked from -100 to +100 mV | -7 ps/V |
| 2 | ff_cold, range 4 band 8 | -50.3 / -34.0 / +44.9 ps, fewer than 8 cycles at +0.2 V | +14.3 / +7.68 / -9.96 ps | neither; unlocked at ±50 mV | -22 ps/V |

With the time constant taken from T Cq / (4 gain I) with the pump's 2 uA and 3.2 fF of Cq (times cap_scale), attempt 1 gives 3.1 ns at tt, 12.4 ns at ss_hot and 2.1 ns at ff_cold. The spread of the centre gain, about 4:1 between ff_cold and ss_hot, is at the edge of what a 3 to 12 ns window holds, and no Cq puts all three inside it.

Attempt 1 meets the requirement that the picked states sit at or below two thirds of the earlier range-7 current: the DAC stepped 17, 20, 23, 26, 30, 35, 40 and 46 units, and parked runs (ring.free_running, schematic) put the 8 GHz state at range 6 band 6 at tt, range 7 band 4 at ss_hot and range 4 band 8 at ff_cold. Range 7 band 0 at ss_hot runs at 4.76 GHz, range 0 band 15 at ff_cold at 1.99 GHz, and band 8 spans 1.91:1 over the ranges at ss_hot, 2.07:1 at tt and 2.14:1 at ff_cold. It did not move ss_hot's rising-edge reach, so the stage near its device-limited edge was not the cause there.

Attempt 2 came within 0.6 ps of the preset at tt (+9.41 ps locked at +0.1 V) and gave ss_hot a duty response at its high end, but the ring left lock at the pump's ends at every corner and nearly stopped at ff_cold, so the skew keeps today's quarter steering and 4:1 doublet. The steering that moves the rising edges is the same that takes the cut stage to its common-mode state, so more steering buys reach only where the stage is far from that state.

## Ring bench with the reduced DAC

A version of the ring bench (benches/ring.py with two workers, schematic, in a design branch with the reduced DAC) printed the skew at the 8 GHz state and at every state calibration keeps, each at its lock centre. The runs at the pump's ends start at the phase predicted for mid-rail, and a run counts as locked when its phase against ck converges.

| Corner | States kept | Centre gain at the 30 mV step | Time constant | Rising-edge reach, locked | Lock at the pump's ends |
|---|---|---|---|---|---|
| tt | range 5 band 6 to range 7 band 6, seven states | -14.5 to -32.3 ps/V | 3.10 to 7.51 ns | -5.77 / +7.56 ps at range 6 band 8; at the 8 GHz state -5.19 ps and +1.66 ps at the step, the high end not locked | both ends at four states, the low end only at the other three |
| ss_hot | range 7 band 6 to range 7 band 2, five states | -9.0 to -13.7 ps/V | 8.02 to 14.71 ns, three states over 12 ns | under 1.1 ps at every state, +0.35 ps at the 8 GHz state | both ends at every state |
| ff_cold | range 3 band 8 to range 4 band 5, eight states | -38.8 to -46.4 ps/V at range 4; range 3 not locked 30 mV above mid-rail | 1.56 to 2.06 ns | +5.43 ps at the step at the 8 GHz state | neither end at any state; the ring runs at both |

The tt run was made before a run was judged locked by its converging phase, with the stricter rule that it lie within 0.003 cycles of its limit, and printed no lock at either end for range 5 band 6 and range 6 band 7. Their low-end runs converge and count as locked under the present rule, while the high-end runs of those two states and of range 6 band 6 still moved by about 0.0003 cycles a cycle at their end, which 8 cycles cannot tell from a slow beat. The probe runs of range 6 band 6, which started from the parked ring's own phase, locked at both ends.

The model bench at ff_cold (benches/model.py, schematic block and ring runs, model) measured the skew at range 4 band 8 with a rising-edge gain of +178.3 ps/V and duty changes of +73.8 and -105.3% per volt for I and Q, and every cold start (7.2, 8.0, 8.8 GHz, midway and the retry case) still ended in duty fail with no lock in 6 us.

## What stays open

The range DAC of attempt 1 is not in the product. It moved every picked state, and the reset, the model and the loop runs of the same revision were made with the earlier DAC of 18 to 70 units, so the picked states still sit above two thirds of the top range's current. The ring bench's prints of the skew at every picked state, which these runs used, cost 280,000 to 370,000 instance-ns a corner with the rest of the bench and are not in the committed bench either.


The 10 ps preset in lock is met at no corner. The best locked figures are +6.87 ps at tt (attempt 1, probe run), +0.36 ps at ss_hot (attempt 1) and +5.53 ps at ff_cold (attempt 1, 30 mV). The time constant is 1.6 to 2.1 ns at ff_cold, under the 3 ns bound, and 8.0 to 14.7 ns at ss_hot, over the 12 ns bound at three of its five states. At ff_cold the ring keeps oscillating at both pump ends but locks at neither, at any state kept. The next attempt is a skew that keeps the cut stage's pull-up and pull-down balanced (its tail reference steered by about 1.23 times the fraction of its head, the ratio of the head to the tail device), so that lock holds over the pump's range, with the duty offset for the preset made by a separate, bounded term on the stage that gains current. It was not built.
