# Settling run that had no operating point

The settling run puts the transistor bias, skew, pump, detector, buffers and their loads around the behavioural ring. The behavioural ring starts in lock at time zero, so the run was first started from its operating point, without `uic`, to skip the bias's settling from rest. The operating point failed.

## Attempts

| Attempt | Result | Run |
|---|---|---|
| 1. Operating point of the settling deck, no `uic` | gmin and source stepping failed with singular matrices at the buffers' trim nodes (for example `xbuf_ib.ncf1`, `xbuf_ib.nrcut_nc`), then "Timestep too small" at the first time point | 1.5 ns design run of the loop bench's settling deck at tt, range 4 band 5, base trims, a made-up fit (schematic) |
| 2. As 1, every node tied to ground through 1 Tohm (`rshunt=1e12`) | the same singular matrices at other trim nodes, then "trouble with node hold_mid" | the same run |
| 3. Start from rest as the whole deck does: supplies ramped over 1 ns, receivers' coupling capacitors and vq set by `.ic`, `uic` | runs; the behavioural ring drives the buffers from the first ramp, and vq stays at its preset through the hold | 3 ns design run, same deck, 34 s of analysis for 1,363 instances (8.3 ms per instance-ns, machine shared with one other run) |
| 4. Start from the bias operating point as the closed run's whole deck does: supplies at vdd, `.ic` from the bias operating point on the bias, skew and pump with the start clamps opening at 0.5 ns, the behavioural ring's nodes left out of the preset | runs; ngspice ignored no initial level, the behavioural ring held lock before release (-77.3 ppm, 0.007 ps over 8 cycles) and the step read +9.951 ps | settling run of the two-run loop bench at tt, range 4 band 5, 32.9 ns, 514 s of analysis for 1,422 instances (schematic) |

## Fix

The settling run starts from the bias operating point with the start clamps, as the whole deck does (attempt 4). The behavioural ring's nodes are left out of the preset, because its own sources drive them through their output resistors. The hold before release is the plan's 10 ns, which covers the 8 measured cycles, so the run is released at 10 ns against about 25 ns from rest at tt. `--from-rest` keeps the start from rest (attempt 3).

Every run named in this note simulates the schematic; nothing is drawn or extracted.
