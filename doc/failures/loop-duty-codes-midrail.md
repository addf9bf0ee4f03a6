# Duty codes found with vq held at mid-rail

The loop bench found each phase's duty code in locked runs with vq held at mid-rail (0.35 V at tt). Once the faster quadrature loop settled in the closed-loop run, vq sat near 0.344 V, and the skew had moved I to 49.4% and Q to 50.5%. The loop balances the pulse centres, so that duty difference left the rising edges 1.1 ps off quadrature, most of the 1.5 ps that the specification allows.

The logic trims the duty while the quadrature loop runs, so the bench now finds the codes in the same state. Three attempts failed first.

| Attempt | Locked runs | Result |
|---|---|---|
| 1 | loop free from the start | vq fell from 0.35 V to 0.2 V in 10 ns and band 10 failed its count, because the pump's replica loop started from zero and put its start-up charge on the 5 fF Cq |
| 2 | pump solved at the bias point in hold, loop held for 2 ns and then for 4 ns | vq still rose for 2 ns after release and then fell slowly, and band 10 failed its count in both, because the replica loop settles over about 10 ns from the static bias point to its switching balance |
| 3 | both held at mid-rail plus 30 mV for 10 ns, as long as the closed-loop run's hold, then free to 26 ns | locked at tt, but with every wire load doubled band 9 and band 10 both failed the count in the hold (113 ppm against 100 over 16 cycles), because the skewed hold narrowed the lock range |
| 4 | base trims held at mid-rail and probe trims held at mid-rail plus 30 mV, each for 10 ns, then free to 26 ns | kept |

The bench now runs two locked runs. The base run is held at mid-rail, as the band search holds it, and its count is checked over the last 16 cycles of the hold, where vq is still. The probe trims are the same on every phase, so they leave the I to Q offset alone, and the held parts of the two runs give the skew gain. The duty codes come from the settled parts, 12 to 16 ns after release. The third locked run with vq held at a skew is no longer needed.

In the CI sign-off run of attempt 4 the closed loop locked at tt and with doubled wire loads, but the error at tt rose from attempt 3's 0.28 ps to 1.20 ps. The settled duty moved a little between the attempts, the codes came out as -4 and -7 for I and Q instead of -5 and -6, and the loop settled 15 mV higher, where the skew moves I's duty up and Q's down by about a third of a percent each. The stage is starved only at its NMOS tail, so the skew moves one edge and the duty with it, and the duty trim and the quadrature loop pull against each other. The stage starved on both rails is the fix, and the row stays pending with its figure until then.

Every run named in this note is a run of benches/loop.py at tt (attempts 1 to 3 at band 10, attempt 3 also in a CI sign-off run with every wire load doubled), on the schematic; nothing is drawn or extracted.
