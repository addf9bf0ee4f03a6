# Sign-off over its time limits

The CI run of commit b80c88b (`.ci/run` in a clean clone, 8 cores, schematic) took 138 minutes of wall time and 842 minutes of user CPU: 6,873 s for the spec check and 1,383 s for the faults check, which runs after it. That is over the 90 minutes that `signoff run` is held to and the 120 minutes that CI gets. The CI run of commit 0b0471b, with the same benches and the older logic, had taken 67 minutes.

## Cause

The spec check ran eight benches at once, and each started up to four ngspice processes, so up to 22 processes shared 8 cores. Summed over the run's ngspice logs, the analysis times came to about 96,000 s: 29,500 s in the ring benches, 28,800 s in the loop benches, 11,200 s in the model benches and 5,700 s in the faults check's three model benches. The ring bench's own count at ff_cold was 4,175 s of CPU against 9,225 s of analysis, so each of its processes had about 45% of a core. With the machine full, the wall time follows the CPU the benches need. Three costs stood out in the logs:

- The block runs of the bias start and the loaded bias settling ran 100 ns and 50 ns with a 1 ps largest step, about 150,000 time points, although they carry no clock. Every model preparation makes them: the three model benches, the four loop benches and the faults check's three model benches.
- Every ring deck and the whole-deck loop runs also had a 1 ps largest step. The closed loop at tt took 87,315 time points for 80.2 ns, so the limit, not the error control, set nearly every step.
- The logic bench ran its 16 simulations one after another, 685 s of Icarus CPU and 19 minutes of wall time against its 20-minute limit.

Why the run of b80c88b needed about twice the CPU of the run of 0b0471b was not found. Between the two, only circuits/duty_det.sp changed among the circuits, and the first 6 ns of the tt closed-loop deck ran in 187 s with the new duty_det and 189 s with the old.

## Fix

- The bias decks keep a 1 ps first step and take a 10 ps largest step. A 10 ps first step stalled at the 50 ps supply ramp ("Timestep too small" at 39.6 ps). At tt the bias start and the loaded settling gave the same figures as before, ring_rst falling 49.74 ns after en and the slowest output settling in 18.15 ns. They took 16 s and 30 s instead of 218 s and 344 s.
- The ring decks and the loop's whole deck take a 2 ps largest step. Against 1 ps:
  - The model bench at tt (design run, schematic block and ring runs) moved the skew points by at most 0.05 ps and 0.05% of duty. The skew gain went from 54.8 to 54.4 ps/V, the injection shift from +0.56% to +0.59% and the midway clock from 7.9811 to 7.9825 GHz. The ring runs took 568 s of analysis instead of 1,035 s. The cold-start figures moved by at most 5 ns (cold_start 2.763 against 2.758 us). The model's own settling time constant went from 6.81 to 7.45 ns: it follows the centre gain, which moved from -32.4 to -31.0 ps/V.
  - The ring bench at tt (design run, `python3 benches/ring.py --corner tt`, four ngspice processes, schematic) gave lock_low 6.834 GHz against 6.832, lock_high 9.067 against 9.067, band_overlap 5.96% against 5.98%, injection_shift 0.59% against 0.56%, the skew gain 54.8 against 55.2 ps/V and the start's lock 2.91 ns after the fall of ring_rst as before. The figures against are the CI run of b80c88b. It took 1,572 s of CPU against 3,287 s in that run.
  - The closed-loop deck of the tt loop bench from that CI run, rerun with the 2 ps limit and read by the bench's own figure code, moved quad_step from 10.09 to 10.19 ps, quad_error from 5.36 to 5.39 ps and duty_min from 48.29% to 48.23%. duty_max stayed at 51.94% and power at 0.321 mW, and the transistors' time constant went from 10.24 to 9.83 ns. It took 47,527 time points instead of 87,315.
- The model bench and the loop bench's model preparation run four ngspice or Icarus processes instead of two, so their longest chain of runs ends sooner.
- The logic bench runs four Icarus simulations at once and prints them in its table's order. It took 2 min 53 s of wall time in a design run, with 35 cases and 0 failures.

## Stalls at the coarser steps

The first CI run with the coarser steps (commit ec5e959, stopped by hand once these had shown) failed at ss_hot and ff_cold:

- At ff_cold the bias start and the loaded settling stalled at 37 ps, in the supply ramp ("Timestep too small", trouble with node en_mid), in the model, loop and ring benches alike. Design runs at ff_cold with a 200 ps ramp, and with gear integration, stalled instead at 2.027 ns, at the enable's 20 ps edge.
- The ring bench's Adler run at range 0 band 8 stalled at 7.6 ns at ff_cold and at 11.9 ns at ss_hot, with trouble at a range control source.

A run that stalls on its time step is now made again once with the 1 ps largest step. This applies to the bias decks, every ring deck and the loop's whole deck. The stalled log is kept beside the new one, and the bench's log says so. At ff_cold the bias decks therefore cost what they did before: in a design run the bias start stalled at 10 ps, was made again with 1 ps, and gave ring_rst falling after 32.05 ns as before. Points every picosecond on their fast edges have since ended these stalls (design failure "Stalls at fast source edges at ff_cold").

## Result

The pump's runs were also split, as below. With that, the CI run of commit 3728823 (`.ci/run` in a clean clone, 8 cores, schematic) took 93 min 16 s of wall time and 594 min of user CPU. The spec check took 4,654 s and the faults check 879 s. It ended SIGNOFF OPEN with every failure listed in `signoff/pending`, and the same 12 of 30 spec items passed as in the run of b80c88b. Against that run:

- The ring bench took 2,224, 2,549 and 2,930 s of CPU at tt, ss_hot and ff_cold, against 3,287, 3,603 and 4,175 s.
- The model bench finished in 23 to 28 minutes a corner, against 36 to 42.
- The loop bench took 4,216, 4,602, 3,967 and 2,663 s at tt, ss_hot, ff_cold and tt with wire_scale 2, against 5,788, 6,513, 5,498 and 4,233 s.
- The logic bench took 9 minutes, against 19.

`signoff run` is still about 2 minutes over the 90 minutes it is held to (signoff/pending, signoff-run-time). The spec check ends with the loop bench, which repeats the model's block and ring runs and has no two-run form yet.

## Other changes

- The pump's three runs, Q late, Q early and vq free, were one deck run one after another. They are now three decks that run side by side, and with the bias runs shortened they were the longest block run in the model's preparation. In a design run at tt they gave the same figures as before (1.858 uA, offset -19.02 nA, Cq 2.89 fF, reset level 0.3500 V). That run took 116 s of wall time while a CI run loaded the machine.

## Closed decks sharing their cores

In the CI run of commit 9dd605a `signoff run` still took about 79 minutes (spec check 4,010 s, faults check 755 s), over the 60 minutes it is held to until the mismatch, monitor, noise and flow benches join.

### Cause

Each loop corner's closed deck is one ngspice process and the longest run of sign-off, and it shared its core with the ring and model benches' four processes each. It ran at about 18.5 ms of analysis per instance-ns against 11.3 ms alone, and the loop bench took 3,274 to 3,748 s a corner. The loop bench's own model preparation also ignored its `--workers` and ran four processes.

### Fix

The loop bench prepares its model on the processes `--workers` gives, two a corner in sign-off, which fills the 8 cores with the loop's four runs, and the ring, logic and model benches run under `nice -n 19`. In the CI run of commit a614321 the closed decks ran at 6.9 to 7.4 ms per instance-ns, the loop bench took 964 to 1,271 s a corner, and `signoff run` about 42 minutes (spec check 2,109 s, faults check 383 s). The ring bench then took 1,141 and 1,258 s at ss_hot and ff_cold, over its 15 minutes, because it waits for the loop's cores (ring-bench-budget).
