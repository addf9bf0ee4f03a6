# Simulation cost of the closed loop

The closed-loop deck holds one ourquad and four lane samplers: 966 transistors and 1,786 element instances in all (transistors, resistors and capacitors, wire loads included), counted from the netlists by benches/loop.py. ngspice 45 runs it single-threaded with trap integration and a 1 ps step limit, so the step is near 1 ps throughout (2,186 time points for 2 ns).

| Run (CI sign-off run, corner tt, schematic) | Simulated | ngspice analysis time | Per element-ns | Per transistor-ns |
|---|---|---|---|---|
| band08, whole deck, injection on | 2 ns | 76 s | 21 ms | 39 ms |
| band10, whole deck, injection on | 2 ns | 74 s | 21 ms | 38 ms |
| prep_b10_base, whole deck, locked | 10 ns | 458 s | 26 ms | 47 ms |
| closed_loop, whole deck from preset codes | 56.5 ns | 2,056 s | 20 ms | 38 ms |

The times are ngspice's own "Total analysis time", read from each run's log. The machine had 8 cores, and the sign-off run had up to six ngspice processes at once during the band and locked runs, so the figures include some contention. The plan's figure of 25 ms per instance-ns holds if instances are counted as elements, and is low by a factor of about 1.7 if only transistors are counted.

A corner of the loop bench needs five band runs, three locked runs and the closed-loop run, 94 ns of the whole deck, which took 3,700 s of analysis at tt. That is about one hour of CPU a corner, and with the three locked runs in parallel about 50 minutes of wall time, which is over the 30 minutes a corner that the specification allows for the transistor run. The specification's two-run replacement will take its place: the settling run with a behavioural oscillator and dividers fitted at the corner, and ten reference cycles of the transistor deck started in lock.
