# Quadrature loop too slow for the closed-loop run

With 2 uA of pump current into a 20 fF Cq, the clipped closed-loop run at tt read locked = 0. The loop had settled to only 13% of its step when the last 64 cycles began, so I was still moving against ck (1.58 ps of drift against the 1 ps that lock allows, and 104 ppm of period error against 100 ppm).

The loop's time constant is the charge Cq needs for one picosecond of skew over the net pump current that one picosecond of error gives. The XOR's duty moves 0.8% a picosecond, so the net current is 2 I times 0.008 a picosecond, and with 39 ps/V of skew gain

    tau = 125 ps * Cq / (2 * I * 39 ps/V)

which is 16 ns for 20 fF and 2 uA, against the 4 ns that keeps the run short.

Three closed-loop design runs at tt from the same band (10) and duty codes, each held for 10 ns at vq 0.41 V and then released, 50.5 ns long (benches/loop.py's deck, schematic), gave these time constants:

| Cq | Pump current | Time constant | Locked | quad_error_ps |
|---|---|---|---|---|
| 20 fF | 2 uA | 12.4 ns | 0 | 0.63 |
| 10 fF | 4 uA | 3.94 ns | 1 | 1.03 |
| 5 fF | 2 uA | 3.96 ns | 1 | 1.14 |

Cq and its dummy Cd are now 5 fF with the pump current left at 2 uA, because doubling the pump reference also doubles the tails of the replica amplifier and the dummy follower, which were stabilised at their present currents. The triangle ripple on vq is then 25 mV peak to peak at 8 GHz, and the 50 fF starve diode nodes of the skew pass about a thirtieth of it to the stages.

The quadrature error in the faster runs rose to about 1.1 ps because the duty codes had been found with vq held at mid-rail, while the loop settled 6 mV lower (see "Duty codes found with vq held at mid-rail").

Every run named in this note simulates the schematic; nothing is drawn or extracted.

## Cq set again for the both-rail ring

On the ring with both-rail starved stages the skew's pulse-centre gain at tt, range 4 band 6 (the state that an 8 GHz clock uses, free-running 3.957 GHz) is -25.3 ps/V, from locked runs of ourquad/ring.py's skew() with a 30 mV step about mid-rail (schematic). The XOR's duty moves by 2/T for each second of centre spacing, so

    tau = T * Cq / (4 * I * |centre gain|)

with T = 250 ps and I = 2 uA. Cq and Cd are now 3.2 fF, which gives 3.95 ns (5 fF would give 6.2 ns). The pump current was left at 2 uA for the reason above.

The ripple figure, the pump current times half an output period over Cq times the skew gain, is 2 uA * 125 ps / 3.2 fF = 78 mV on vq, or 2.0 ps. For any Cq and pump current that figure equals T^2 / (8 tau), so at a 4 ns time constant it is 1.95 ps, twenty times the architecture's 0.1 ps ripple budget, and the budget alone would need a time constant near 78 ns. The skew's 50 fF reference nodes filter the ripple before it reaches the stages (about a thirtieth in the run above, on the earlier skew), which would bring it to about 0.07 ps, but that attenuation has not been measured on this skew. A 78 mV swing on vq is also about twice the doublet's linear span near mid-rail at range 0. design/qpump_slope.sp with this Cq (vq forced, schematic) gave 9.38 mV/ns of vq slope for each ps of centre error at tt, which with -25.3 ps/V is a time constant of 4.2 ns, and 6.05 mV/ns at ss_hot. The residual at quadrature was -0.09 ps at tt and +0.04 ps at ss_hot. At ff_cold its transient operating point failed (timestep too small), which no capacitor value can cause, so that corner is unchecked. The closed-loop run at tt has not been made with this Cq.
