# Quadrature loop sign and a behavioural XOR

The skew's sense was first chosen from the held ring's I to Q rising-edge spacing, which rose with vq by about 170 ps/V. The detector balances pulse centres, not rising edges, so that measurement could not set the loop's sign.

The first behavioural loop run (design/loop_behavioural.sp at tt) also ran vq to its limit after release for a second reason. Its B-source XOR used `^`, which ngspice reads as a power, not an exclusive-or, so the detector output did not follow the phases. It was replaced by the absolute difference of the two comparisons.

With the latch moved to the rails and the XOR fixed, held runs at vq of 0.30, 0.35 and 0.40 V gave XOR duties of 51.6, 50.0 and 47.6% with stage B speeded by vq, which is negative feedback with the pump. The skew's mirrors were set to that sense, and the behavioural loop settled from 0.45 V to 0.345 V.

Every run named in this note simulates the schematic; nothing is drawn or extracted.

## Sign reversed again by the both-rail stage

With the stage of 48-fin heads, 39-fin tails, 32-fin inverters and the latch at the head and tail, the skew that speeded stage B with vq made the quadrature loop positive feedback. Locked runs of ourquad/ring.py's skew() at tt, range 4 band 6 (free-running 3.957 GHz, clock 7.913 GHz, 30 mV step about mid-rail, schematic) gave these figures. The pulse-centre gain is the rising-edge gain plus the duty change of Q less that of I times half the period, because the detector's XOR balances pulse centres.

| Skew sense | Rising-edge I-to-Q gain | Pulse-centre gain | Duty of I / Q |
|---|---|---|---|
| vq speeds stage B | -35.2 ps/V | +25.1 ps/V | -33.7 / +14.0 %/V |
| vq speeds stage A | +35.6 ps/V | -25.3 ps/V | +14.2 / -34.0 %/V |

The pump raises vq while the centre spacing from I to Q is long, so the centre gain must be negative. The mirrors that copy the two sides of the pair into the stage references were swapped, so the vq side now adds to stage A and is taken from stage B. The rising-edge and centre gains have opposite signs on this ring, because the skew moves the duty of I and Q by more than it moves the rising edges, so the rising-edge gain alone never sets the loop's sign.

Every run named in this section simulates the schematic; nothing is drawn or extracted.
