# Ring operating point lost with the outputs preset at the rails

Every ring bench run except the start case begins from an operating point in which the deck forces stage A's outputs with `.ic` (I at vdd, Ib at vss) and stage B's at mid-rail. Once the stages gained their reset switches, the ring bench at ff_cold stopped at the skew's locked run at range 2 band 5 with vq 30 mV above mid-rail (skew_r2_b05_step). Its operating point failed at the first time step ("timestep too small") after dynamic gmin, true gmin and source stepping had all failed, and ngspice reported singular matrices at the internal nodes of stage A's reset switches (`xstage_a.nrsp`, `xstage_a.nrsn`) and then at `vdd`. The same deck ran at tt and ss_hot, and the bench ran at ff_cold before the reset was added.

## Cause

The preset puts each of stage A's outputs at exactly the rail that its reset switch ties it to, so `Nrsp` (outp to vdd) and `Nrsn` (outn to vss) sit at exactly zero drain-source voltage while they are off. Before the reset no device joined a ring output straight to a rail. The failing deck, run alone with ngspice at ff_cold (schematic), behaved as follows:

| skew_r2_b05_step at ff_cold | Operating point | Analysis time |
|---|---|---|
| as the bench wrote it, I at 0.735 V and Ib at 0 V | failed, singular at the switches | 10.2 s |
| I at 0.730 V and Ib at 5 mV, nothing else changed | converged, run completed | 55.6 s |
| as written, with `rshunt=1e9` added | converged after singular-matrix warnings at the same switches | 46.1 s |
| free_r4_b08 with the nodeset, as written | failed, singular at the switches | not reached |
| free_r4_b08 with the nodeset, I at 0.730 V and Ib at 5 mV | converged, run completed | 7.7 s |

A single 6-fin switch of each type biased at zero drain-source voltage at ff_cold converged on its own, so the failure needs the rest of the ring as well, and which corner it strikes depends on the Newton path. Giving the reset delay's settled state as a `.nodeset` changed that path, which is why it let this run start but failed a parked run (free_r4_b08) instead. That parked run's deck also preset I and Ib at the rails, warned of singular matrices at the same two switches, and ran once the preset alone was moved inside the rails.

## Fix

The ring deck now keeps every preset node at least 20 mV inside the rails (`PRESET_MARGIN` in the ring deck writer). A first margin of 5 mV let ff_cold run, but in the CI run of commit aded8e1 it lost the first time step of the parked runs at ss_hot (free_r6_b03 and free_r6_b04, trouble at xinject.pga), which had run with the outputs at the rails, so the ring, model and loop benches stopped there. Short runs of those decks (20 ps, schematic) converged at ss_hot with the rails and with 20 mV and failed with 5 mV, and the ff_cold decks above converged with 5, 10 and 20 mV and failed with the rails. Twenty decks of the CI run at tt, ss_hot and ff_cold (parked, Adler, beat and locked runs) then converged with 20 mV, and the ring bench at ss_hot ran through with it, but at ff_cold the parked run free_r4_b08 lost its first time step with 20 mV (ring and model benches at ff_cold, design runs). No one margin converged at every corner, so the ring deck writer starts at 20 mV and makes a run again with 5 mV and then with the rails when its operating point fails at the first time step, and logs each retry. The preset only chooses which way the ring starts, so the margin is not expected to move a figure. The circuit is unchanged, and `rshunt` is still set only for the runs that start the bias from rest, because on the parked runs at ss_hot it upset the operating point.

With the deck writer's margin the skew's 30 mV step run at range 2 band 5 also ran at tt and ss_hot (8 GHz clock, no phase preset, so only the operating point and the run's completion were checked, 34.9 and 34.1 s of analysis). The ring bench then ran to the end at ff_cold (`python3 benches/ring.py --corner ff_cold --workers 2`, schematic); its figures and cost are given under "Ring bench with one start case" in the simulation cost notes.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
