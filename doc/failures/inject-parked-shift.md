# Band found with injection parked did not lock

In the first closed-loop design run at tt (benches/loop.py, schematic), the band search with injection parked chose band 11, which ran free at 3.988 GHz, 0.3% below half the 8 GHz clock. With injection on, the same band ran unlocked near 3.6 GHz and beat against the clock in all three locked runs.

The injection pair is parked with both gates high so that its tail current keeps flowing. Both steering devices are then on together and join the tails of stage A and stage B, which carry ripple in antiphase. That coupling changes the ring, so its parked frequency says little about its injected one.

The band search now counts with injection on, where a band near the clock pulls in and reads exactly the target. A parking state that leaves the tails apart (the pair off and its current sent to the supply through a third device) is the fix to try in the inject block, with the ring bench's injection_shift figure to judge it.
