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
