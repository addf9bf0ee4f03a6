# Ring let go before the skew's outputs had settled

At ff_cold the closed-loop deck released the ring from `kick` at 6.84 ns, 1.2 times the 4.87 ns that the bias block run gave for its references to settle after enable. The ring left reset, every stage node fell, and the ring sat in its common-mode state with I and Ib high for the whole 10 ns hold. It ran for a few cycles when the hold ended and then stopped again, so the bench printed only locked = 0 and power there (loop bench at ff_cold in the CI run of commit aded8e1, schematic).

## Cause

The bias block run timed the bias's own outputs (vsn, vsp and vinj) at range code 4, with the skew in the deck but its outputs unloaded and untimed. In the ring, the skew's per-stage outputs drive the gates of 48 head and 39 tail fins in each stage, and at the loop's range code 1 the references carry about a third of the range-4 current. In a 22 ns copy of the ff_cold closed-loop deck, vspa still read 0.65 V at the release (0.41 V settled), so stage A's heads were nearly off, and it only reached 0.41 V at 10 ns. The product itself does not see this, because its own reset delay holds `ring_rst` for 32 to 71 ns after enable.

## Fix

The bias block run now holds both stages still as the skew's gate load and times the skew's four outputs with the bias's own, at range code 0, where the references slew slowest, so its time bounds every range that the search can pick. It gave 11.71 ns at ff_cold (vspb the last), 18.15 ns at tt and 25.06 ns at ss_hot (block runs, schematic), against 4.87 ns at ff_cold before. This loaded run is its own 50 ns deck, because the stages made the 100 ns deck that times `ring_rst` cost 776 to 1,281 s under CI's load. The same deck at the range codes the loop bench used (2 at ff_cold, 4 at tt, 6 at ss_hot) gave 9.27, 14.06 and 21.01 ns, because the skew's own outputs settle slowest at every range. The 2 to 4 ns it would save is worth less than the extra run, so the loop bench takes the range-0 time. A coarser time step in the loaded deck (20 ps and 5 ps maximum) lost convergence at the enable edge at tt and at the fall of `ring_rst` at ff_cold ("timestep too small"), so it keeps the 1 ps step of the other decks. The 100 ns deck now times only the fall of `ring_rst`, and the model starts its ring at the later of that fall and the loaded deck's settling.

| Run | Release | Result |
|---|---|---|
| Copy of the ff_cold closed-loop deck, 22 ns, bench release at 6.84 ns | vspa 0.65 V | every stage node low by 7.1 ns, then the common-mode state (stage A nodes 0.54 V, stage B nodes 0.23 V) until the hold ended |
| The same deck with `kick` held to 15.05 ns (1 ns ramp plus 1.2 times 11.71 ns) and the hold to 25.05 ns, 32 ns | vspa 0.413 V, settled | I ran at 0.247 to 0.256 ns a cycle, about the 0.250 ns of half the 8 GHz clock, from the release to the end of the hold (lock not judged on this copy) |

Both runs simulate the schematic at ff_cold with the model's state (range 1 band 0) and trims.

## What stays open

After the hold ended in the second run, vq rose from its 0.3975 V preset to 0.50 V within 3 ns, away from the model's balance point of 0.350 V. The ring slowed, stopped in its common-mode state for 1.4 ns near 29 ns and started again as vq fell. Runs of `benches/ring_start.py` at ff_cold show the same state as an attractor at this range. From the common-mode preset with the references settled (`ring_rst` falling 32 ns after enable), range 1 band 0 did not keep oscillating at either end of the pump's range, and a latched preset at the low end oscillated for 8 to 10 ns before it too fell into the common-mode state. Range 2 band 5, the state the ring bench picks for 8 GHz, kept oscillating at both ends, 15% below its parked frequency at the low end, too far to lock. Both remain under the skew's requirements in `signoff/pending`.

## Preset on the last locked step

With the ring let go after the skew's outputs settled, the CI run of commit 561f6ae (schematic) ran the ff_cold deck at range 2 band 4, and the ring ran from the release. The preset was 0.3975 V, the ring bench's last locked point, 30 mV above mid-rail at range 2 band 5, and over the 8 cycles before release the ring was 1,149 ppm off lock, so the bench printed no quad_step. The bench now stops the skew curve halfway to the 30 mV step on a side whose pump end left lock, because the lock edge lies somewhere between the two. A design run of the loop bench at ff_cold (schematic) then preset 0.3825 V and printed a +7.77 ps step, with the ring 438 ppm off over those 8 cycles. Once the loop ran, the ring left lock in both runs (+14,215 and +33,028 ppm over the window), with 8.85 and 10.00 ps of quadrature error, and with vq held at its settled value the error was 0.05 and 7.12 ps. This stays with the skew's gain at ff_cold.
