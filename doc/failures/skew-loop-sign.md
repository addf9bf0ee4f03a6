# Quadrature loop sign and a behavioural XOR

The skew's sense was first chosen from the held ring's I to Q rising-edge spacing, which rose with vq by about 170 ps/V. The detector balances pulse centres, not rising edges, so that measurement could not set the loop's sign.

The first behavioural loop run (design/loop_behavioural.sp at tt) also ran vq to its limit after release for a second reason. Its B-source XOR used `^`, which ngspice reads as a power, not an exclusive-or, so the detector output did not follow the phases. It was replaced by the absolute difference of the two comparisons.

With the latch moved to the rails and the XOR fixed, held runs at vq of 0.30, 0.35 and 0.40 V gave XOR duties of 51.6, 50.0 and 47.6% with stage B speeded by vq, which is negative feedback with the pump. The skew's mirrors were set to that sense, and the behavioural loop settled from 0.45 V to 0.345 V.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
