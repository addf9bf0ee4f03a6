# Simulation cost of the closed loop

The closed-loop deck holds one ourquad and four lane samplers: 966 transistors and 1,786 element instances in all (transistors, resistors and capacitors, wire loads included), counted from the netlists by benches/loop.py. ngspice 45 runs it single-threaded with trap integration and a 1 ps step limit, so the step is near 1 ps throughout.

These are the runs of the loop bench at tt in the CI sign-off run of commit 5adcdb5 (`.ci/run` in a clean clone, 8 cores, schematic). The times are ngspice's own "Total analysis time", read from each run's log. The tt run shared the machine with the same bench at tt with doubled wire loads, and with the ss_hot and ff_cold runs until those stopped at their band search, so up to six ngspice processes ran at once.

| Run | Simulated | ngspice analysis time | Per element-ns | Per transistor-ns |
|---|---|---|---|---|
| band08, whole deck, injection on | 2 ns | 51 s | 14 ms | 26 ms |
| band10, whole deck, injection on | 2 ns | 44 s | 12 ms | 23 ms |
| prep_b10_base, whole deck, held 10 ns then released | 26 ns | 508 s | 10.9 ms | 20 ms |
| prep_b10_trim, whole deck, held 10 ns then released | 26 ns | 478 s | 10.3 ms | 19 ms |
| closed_loop, whole deck from preset codes | 50.5 ns | 1,006 s | 11.2 ms | 21 ms |

The short band runs cost more per nanosecond because the first picoseconds after the start take many small steps. A design run of the same bench alone on the machine (`make loop` at tt, schematic) took 1,136 s for the closed-loop run, 12.6 ms per element-ns, so the figures move by about 10% with the load on the machine.

A corner of the loop bench is four band runs one after another, two locked runs side by side and the closed-loop run, 110 ns of the whole deck. At tt that was 1,707 s of wall time in the CI run, 28.5 minutes, just inside the 30 minutes a corner that the specification allows for the transistor run. A band retry adds two more locked runs, about 8 minutes. Where a corner's bench runs over 30 minutes, the specification's two-run form takes the place of the closed transistor run there: the settling run with a behavioural oscillator and dividers fitted at the corner, and ten reference cycles of the transistor deck started in lock.
