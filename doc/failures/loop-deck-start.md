# Closed-loop deck that stalled at its start

The whole deck has no operating point in ngspice, so the loop bench started it with `uic` from the operating point of the bias, skew, pump and receivers solved on their own, with the ring nodes preset and every other node at zero. With vq brought out as a test point and tied to its preset by the bench switch, the start still failed, and the cause was not vq.

## Cause

Under `uic` ngspice starts the BSIM-CMG devices' internal source and drain nodes at zero, and `.ic` cannot reach them (ngspice reports "IC on non-existent node" for them). At the first time step they jump to their terminals' voltages, and every high-impedance node whose capacitance is mostly gate charge is kicked with them. In a 0.4 ns run of the loop deck at tt (range 4 band 5, schematic), the skew's PMOS starve outputs vspa and vspb read 1.073 and 1.059 V at the first step against 0.381 and 0.367 V at the operating point, and were still at 0.95 V 3 ns later. The stages' PMOS starve devices were off, every ring node fell towards ground within 0.2 ns, and the ring sat in its common-mode state. The 66 mV kick on vq at the first step, and the 70 to 90 mV of the earlier runs, are the same effect.

## Attempts

| Attempt | Result | Run |
|---|---|---|
| 1. Bench switch ties vq to the model's balance level (0.306 V) for the 10 ns hold, start from the bias operating point | vq back at its preset within 0.2 ns of a 66 mV kick, but I, Q, Ib and Qb were flat from 0.2 to 13 ns. After release the stopped ring drove vq to 0.675 V, the ring started at 13.5 ns, and the 16-cycle duty window read -206 ppm and 8.6 ps of drift, unlocked | loop bench duty run at tt, 28.4 ns, 572 s of analysis (schematic) |
| 2. Stages and injection added to the operating point, with the ring nodes held by sources at the ring bench's preset | Same stall: every output low from 0.2 ns, vspa 1.073 V at the first step | 2 ns and 0.4 ns runs of the loop deck at tt (schematic) |
| 3. The same operating point without `uic` | gmin and source stepping failed ("trouble with node ckp") | 0.3 ns run of the loop deck at tt (schematic) |
| 4. Bench reset switches (4 fins, through kit inverters) holding each stage's outputs at the rails for 3 ns | a_p reached only 0.456 V against the switch, vspa was still 0.97 V at 3 ns, and the ring fell back to common mode after the reset | 6 ns run of the loop deck at tt (schematic) |
| 5. Start from rest: both supplies ramped from zero over 1 ns, every node at zero but the receivers' coupling capacitors and vq, the bench reset switches held until 1.2 times the bias's settling time from the model's block run (10.1 ns at tt), then the 10 ns hold | The ring started at the reset's release and locked within about 2 ns. At the duty run's end the period ratio read -6.2 ppm and the drift 0.094 ps over 16 cycles, with vq settled at 0.3059 V | loop bench duty run at tt, 34.5 ns, 682 s of analysis (schematic) |

The bench reset switches stand in for the stages' own reset, which holds each stage's outputs differential while `ring_rst` is high. Once the stages have it, the bench drives `kick` or `en` through its own source and drops the switches on the ring nodes.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
