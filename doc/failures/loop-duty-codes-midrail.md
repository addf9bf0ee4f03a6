# Duty codes found with vq held at mid-rail

The loop bench found each phase's duty code in locked runs with vq held at mid-rail (0.35 V at tt). Once the faster quadrature loop settled in the closed-loop run, vq sat near 0.344 V, and the skew had moved I to 49.4% and Q to 50.5%. The loop balances the pulse centres, so that duty difference left the rising edges 1.1 ps off quadrature, most of the 1.5 ps that the specification allows.

The logic trims the duty while the quadrature loop runs, so the bench now finds the codes in the same state. Two attempts failed first.

| Attempt | Locked runs | Result |
|---|---|---|
| 1 | loop free from the start | vq fell from 0.35 V to 0.2 V in 10 ns and band 10 failed its count, because the pump's replica loop started from zero and put its start-up charge on the 5 fF Cq |
| 2 | pump solved at the bias point in hold, loop held for 2 ns and then for 4 ns | vq still rose for 2 ns after release and then fell slowly, and band 10 failed its count in both, because the replica loop settles over about 10 ns from the static bias point to its switching balance |
| 3 | held for 10 ns, as the closed-loop run is, then free to 26 ns | kept |

The bench now runs two locked runs, with base and probe trims, each held at mid-rail plus 30 mV for 10 ns and then released. The count is checked over the last 16 cycles of the hold, where vq is still, and the skew gain comes from the I to Q offset and vq in the held and settled parts of the base run. The duty codes come from the settled parts. The third run with vq held at a skew is no longer needed.

Every run named in this note is a run of benches/loop.py at tt, band 10, on the schematic; nothing is drawn or extracted.
