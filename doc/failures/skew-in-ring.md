# Quadrature skew inside the ring

The first quadrature actuator skewed the starve current between the two ring stages. The skew (circuits/skew.sp of that revision) steered a copy of the range current through a pair that compared vq with mid-rail, and set stage A's references vsna and vspa and stage B's vsnb and vspb, so raising vq sped one stage and slowed the other. A frequency-compensation network of PMOS stacks held the free-running frequency at the pump's ends.

## What the runs showed

The injection pins each stage's crossings, so in lock the skew moved the stages' common mode and duty rather than their pulse centres. The runs that showed it are recorded in the design failures "Skew reach in the locked ring", "Quadrature loop sign and a behavioural XOR" and "Loop with up and dn exchanged at the pump", and in the record "Loop held at mid-rail". All are schematic runs.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Outputs' pulse-centre gain, held whole deck | +9.5 ps/V | +15.5 ps/V | -16.9 ps/V over 30 mV |
| Stage nodes' centre gain, ring bench at the 30 mV step | -14.5 to -32.3 ps/V | -9.0 to -13.7 ps/V | -38.8 to -46.4 ps/V |
| Best locked rising-edge reach against the 10 ps preset | +6.87 ps | +0.36 ps | +5.53 ps, at 30 mV |
| Lock at the pump's ends | both | both | neither, lost 50 mV from mid-rail |
| Time constant with the pump of that revision | 3.1 ns | 8.0 to 14.7 ns | 1.6 to 2.1 ns |

The outputs' centre gain changed sign between ss_hot and ff_cold, so no wiring of up and dn at the pump was negative feedback at every corner. The exchanged wiring settled at tt and ss_hot and ran to the pump's high end at ff_cold. A skew inside the ring is also bounded at about L·T/4 of centre reach (2.8 ps), well short of the preset. With vq held at mid-rail the symmetric ring was already in quadrature within 0.4 ps at every corner.

## Fix

The skew now acts after the ring. Both ring stages take the bias's vsn and vsp, so the ring stays symmetric and its frequency and lock never see vq. A quadrature delay cell (circuits/qdelay.sp) follows each stage and drives that stage's two buffers. It is the stage's starved topology with its latch, without injection, reset or band capacitors, so its delay is set by a starve current and falls as that current rises at every corner. The skew steers a copy of the range current between the two cells through two degenerated pairs and keeps an unsteered share in each cell, so neither cell stops at a pump end. The frequency-compensation network served only the skew inside the ring and was removed. The figures of the new actuator at every corner are in the record "Quadrature actuator".
