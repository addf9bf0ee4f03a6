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

## Fix: a reset through ring_rst

Each stage now takes `rst`. While it is high, a 6-fin PMOS holds `outp` at vdd and a 6-fin NMOS holds `outn` at vss. A minimum inverter in the stage drives the PMOS gate, and off dummies of the same size give both outputs the same junctions. The bias drives both stages' `rst` as `ring_rst`, which rises with en, stays high for an RC delay (370 kohm and 120 fF into a Schmitt trigger) and is also high while kick is high. The heads and tails are therefore both up before the ring is let go, and the ring always leaves reset from a differential state.

| Reset delay, design/bias_reset.sp | tt | ss_hot | ff_cold |
|---|---|---|---|
| en rising to ring_rst falling | 49.73 ns | 70.76 ns | 32.04 ns |
| en rising to ring_rst rising | 26 ps | 41 ps | 16 ps |
| en low for 10 ns, then high again, to ring_rst falling | 49.74 ns | 70.77 ns | 32.04 ns |
| bias supply current with en low | 1.40 uA | 1.22 uA | 1.84 uA |

The delay follows the product of the resistor and capacitor spreads within 1%, so it spans 0.64 to 1.42 times its tt value over the corners.

With both stages held alike, stage B agrees with its inputs and stage A opposes them. In stage A the latch PMOS and the inverter PMOS then join `outp` and `outn` through the head, and the inverter and latch NMOS join them through the tail, so the switches pass a current that no head or tail limits and hold stage A's differential only by their size. The table gives the held levels with en and kick high and injection on at band 15 (design/ring_hold.sp, clock legs at mid-rail).

| Held state | a_p, a_n | b_p, b_n | Current into both stages |
|---|---|---|---|
| tt, range 0 | 0.480, 0.159 V | 0.695, 0.004 V | 189 uA |
| tt, range 7 | 0.463, 0.194 V | 0.695, 0.005 V | 297 uA |
| ss_hot, range 0 | 0.433, 0.151 V | 0.645, 0.017 V | 150 uA |
| ss_hot, range 7 | 0.400, 0.193 V | 0.642, 0.021 V | 249 uA |
| ff_cold, range 0 | 0.517, 0.175 V | 0.734, 0.001 V | 262 uA |
| ff_cold, range 7 | 0.507, 0.206 V | 0.734, 0.001 V | 398 uA |

With 4-fin switches (an operating point of the same blocks with the fins changed, outside the project, schematic) stage A held at tt and ff_cold but turned over at ss_hot range 7 (a_p 0.241 V, a_n 0.322 V), and 8 fins gave 0.426 and 0.167 V there. Six fins hold with at least 0.2 V of differential at every corner and range code, which matters for a kick after lock at the top codes.

The same current flows with en low, because it passes no head or tail. With kick high and en low the unpowered stages drew 147, 109 and 210 uA at tt, ss_hot and ff_cold (design/ring_off.sp). `ring_rst` is therefore low while en is low, and it rises with en within 41 ps, before the heads and tails conduct. The disabled currents are in the next table (design/ring_off.sp, en, kick and injen low, clock legs at mid-rail, with 1 Gohm from every node to ground, which adds under 1 nA a node).

| en low | tt | ss_hot | ff_cold |
|---|---|---|---|
| both stages | 0.15 uA | 0.73 uA | 0.11 uA |
| bias, skew and injection | 2.22 uA | 2.10 uA | 2.87 uA |
| both receivers | 70.0 uA | 57.4 uA | 98.6 uA |
| the four buffer-input loads | 12.1 uA | 0.42 uA | 1.23 uA |

The bias and skew current is their two mid-rail dividers, which stay on. The receivers have no enable. With the stages unpowered the ring nodes float (0.27 V at tt, 0.59 V at ss_hot, 0.21 V at ff_cold), so the first stage of each buffer draws crowbar current. Pulling every output low while disabled would stop that, but it needs en in the stage, whose ports carry only `rst`, so it is left open.

At ff_cold one ring bench run (a locked skew run at range 2 band 5) failed its operating point at the first time step, and ngspice's warnings name the internal nodes of stage A's reset switches. Giving the reset delay's settled state as a nodeset let that run start but made a parked run fail instead. The cause was the deck's preset, which put stage A's outputs at exactly the rails their reset switches tie them to, and the deck now keeps the preset 5 mV inside the rails (design failure "Ring operating point lost with the outputs preset at the rails").

The switches and dummies add junction capacitance to every output. In the ring bench's parked runs at tt the ring ran 0.6% slower at range 0 band 15 (2.981 against 3.00 GHz of forwarded clock), 0.8% at range 4 band 8 and 1.1% at range 7 band 0 than the figures in the table above.

## Starts through ring_rst

`make ring-start` (benches/ring_start.py) runs the four presets at both pump ends from rest: the ring nodes preset latched or common-mode, en low for the operating point and raised at 0.2 ns through two kit inverters, range 0 band 15, injection on at 8 GHz, and 10 ns after the expected fall of `ring_rst`. The ring bench runs the common-mode preset with stage A low and stage B high at the pump's low end, which slows stage A, the stage that the reset holds against its inputs and that must move first.

| Run | Cases | ring_rst fell after en | Oscillates after the fall | First ring cycle after the fall | Ring after the fall, as forwarded clock | Locked |
|---|---|---|---|---|---|---|
| `make ring-start CORNER=tt` (build/ringstart-tt) | four presets, low vq | 49.65 ns | 4 of 4 | 0.62 ns | 2.700 GHz | 0 of 4 |
| the same | four presets, high vq | 49.65 ns | 4 of 4 | 0.56 ns | 2.738 GHz | 0 of 4 |
| ring bench at tt (build/ringbench-tt) | common_a_low, low vq | 49.65 ns | yes | 0.62 ns | 2.700 GHz | no |
| ring bench at ss_hot (build/ringbench-ss_hot) | common_a_low, low vq | 70.70 ns | yes | 0.73 ns | 2.457 GHz | no |
| ring bench at ff_cold, first run (build/ringbench-ff_cold, before it stopped) | common_a_low, low vq | 31.96 ns | yes | 0.45 ns | 2.934 GHz | no |

Every preset gave the same figures, because `ring_rst` rises within 41 ps of en and the switches set the nodes before the heads and tails conduct. Low vq slows stage A, and the first ring cycle took longer there, so the bench's case is the slowest start. `make ring-start` was run at tt only. At ss_hot and ff_cold only the ring bench's case was run, and a single run of the same case at ff_cold with 16 ns after the fall (build/ringstart-ff_cold) also oscillated from the fall, near 2.67 GHz of forwarded clock.

No case locked, and none can. Range 0 band 15 runs near 2.7 GHz of forwarded clock, so an 8 GHz clock is outside its lock range and no time to lock exists in the reset state. The ring bench therefore prints the fall, whether the ring oscillates and its first cycle, and would print the time to lock only for a case that locks. `benches/ring_start.py --state RANGE,BAND --clock GHZ` runs the cases at another state.

The ring bench's own case now starts from the bias operating point rather than from rest: en and kick are high for the operating point, so the bias, heads and tails are up and the reset delay has run out, and kick alone holds `ring_rst` until it falls at 1.5 ns. The ring then leaves reset from the same held state. At tt, range 4 band 5, the held levels over the 0.5 ns before the fall were I 0.460, Q 0.695, Ib 0.156 and Qb 0.005 V, against 0.460, 0.695, 0.155 and 0.005 V 50 ns after en in the start from rest of the CI run of commit 9dd605a (design failure "Ring bench over its instance-ns budget"). `benches/ring_start.py --start preset` runs the cases in the same way, and `make ring-start` still starts them from rest.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
