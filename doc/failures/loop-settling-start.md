# Settling run that had no operating point

The settling run puts the transistor bias, skew, pump, detector, buffers and their loads around the behavioural ring. The behavioural ring starts in lock at time zero, so the run was first started from its operating point, without `uic`, to skip the bias's settling from rest. The operating point failed.

## Attempts

| Attempt | Result | Run |
|---|---|---|
| 1. Operating point of the settling deck, no `uic` | gmin and source stepping failed with singular matrices at the buffers' trim nodes (for example `xbuf_ib.ncf1`, `xbuf_ib.nrcut_nc`), then "Timestep too small" at the first time point | 1.5 ns design run of the loop bench's settling deck at tt, range 4 band 5, base trims, a made-up fit (schematic) |
| 2. As 1, every node tied to ground through 1 Tohm (`rshunt=1e12`) | the same singular matrices at other trim nodes, then "trouble with node hold_mid" | the same run |
| 3. Start from rest as the whole deck does: supplies ramped over 1 ns, receivers' coupling capacitors and vq set by `.ic`, `uic` | runs; the behavioural ring drives the buffers from the first ramp, and vq stays at its preset through the hold | 3 ns design run, same deck, 34 s of analysis for 1,363 instances (8.3 ms per instance-ns, machine shared with one other run) |

## Fix

The settling run starts from rest, as the whole deck does. The hold before release is therefore the bias's settling from rest (1.2 times the slowest output's settling in the bias block run, plus the 1 ns ramp) and the 8 measured cycles, and at least 10 ns. At tt the bias block run gave 18.15 ns, so the release falls at about 25 ns, and that start costs about a third of the settling run.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
