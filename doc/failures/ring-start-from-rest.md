# Ring that does not start from rest

The ring bench's start-from-rest cases (ring.start_from_rest: range 0 band 15, the ring nodes preset latched or common-mode with 1 mV of imbalance, vq at either end of the pump's range, en raised at 0.2 ns through two kit inverters, 16 ns with injection on at 8 GHz) ended without oscillation in all 8 cases at tt, in the ring bench run at tt (benches/ring.py --corner tt, schematic) and in earlier runs at every corner.

The waveforms of the tt case with the stages preset in opposite latched states show why. While en is low the preset decays to partial levels (0.44, 0.28, 0.33 and 0.32 V at 7 ns). When the bias comes up, the tails conduct before the heads, so every output whose inverter input is high is pulled down and none is pulled up. By 10.3 ns both outputs of each stage are equal to eight digits (a_p = a_n = 0.21 V, b_p = b_n = 4.6 mV), the imbalance is gone, and the ring settles towards a common-mode state with stage A low and stage B high (0.09 and 0.52 V at 16 ns).

That state is stable, not only symmetric. With the latch sourced at the head and tail, the head current is shared between the two latch PMOS of a stage like the tail of a differential pair, and at stage A's low common-mode level the inverter NMOS, driven by stage B's high outputs, sit in triode. Their conductance loads the latch, so the latch's differential loop gain is below one and an imbalance decays. The ring with the latch sourced at vss started from every state (design failure "Ring held in a common-mode state"), and the head-and-tail latch was chosen for the both-rail stage because a rail latch either stopped the starved ring or held it common-mode (design failure "Rail latch against a ring starved at both rails").

## Attempt

| Latch, tt, range 0 band 15 | Free-running forwarded-clock GHz at r0 b15, r0 b0, r4 b8, r7 b0 | Starts from rest |
|---|---|---|
| 24 fins a side (three quarters of the inverter), as built | 3.00, 5.61, 7.21, 14.72 | 0 of 8 |
| 32 fins (equal to the inverter) | 2.83, 5.06, 6.64, 13.13 | 0 of 8 |
| 40 fins | 2.69, 4.62, 6.17, 11.87 | 0 of 8 |

These are ring.free_running and ring.start_from_rest runs on the top netlist's ring with the latch fingers changed in a design folder outside the project (schematic). A stronger latch slows the ring and does not remove the state, as the analysis above expects, because it is starved by the same head and tail.

## What is still open

The stage is unchanged, and the start from rest stays a pending item with its figure (0 of 8 at every corner). The fix belongs to the start-up and the stage together: a reset that holds the ring in a differential state until the heads and tails are both up, or a latch whose strength does not fall with the common-mode level. The model, the logic bench and the loop bench start the ring from a running or preset state, so none of them shows this.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
