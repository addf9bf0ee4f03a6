# ourquad

ourquad is receive-clock IP for the die-to-die link of an accelerator chiplet, on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5%, -40 to 125 °C). It takes the forwarded clock at 7.2 to 8.8 GHz and gives the lane samplers four phases at half that rate, I, Q, Ib and Qb, 90 degrees apart with 50% duty cycle. The divider is a two-stage pseudo-differential ring injection-locked at its tails, following the multi-phase injection principle of programmable ring injection-locked dividers (Yu et al., "Sub-mW Multi-GHz CMOS Dual-Modulus Prescalers Based on Programmable Injection-Locked Frequency Dividers", 2008, Section II). An analog loop trims quadrature by skewing the two stages' starve currents, and 5-bit rise and fall trims in the output buffers correct the duty cycle.

```
ckp ─┤rx├─ ck  ─┐                 ┌► buf ─ I  ─┐
ckn ─┤rx├─ ckb ─┴► inject ─► ilro ┼► buf ─ Q  ─┼─► lane samplers (one each)
                   vsa, vsb ▲     ├► buf ─ Ib ─┤   every phase also drives qdet,
                            │     └► buf ─ Qb ─┘   a mon_xor input and a TSPC input
            skew ◄── qpump ◄── qdet (XOR of I, Q and XNOR of Ib, Qb)
duty_det x4 ─► sense ─► strongarm ─► logic ◄── mon_xor, rdac (monitor)
I ─► tspc /8 ─► clk_ring (logic clock)     ck ─► tspc /16 ─► clk_ref (counted)
```

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/ourquad.sp` joins them. The logic is SystemVerilog in `logic/`, and the real-number model in `model/`. The flow is not built yet (see `signoff/pending`).

## Results

The figures below come from the CI run of commit 3728823 (`.ci/run` in a clean clone with an empty HOME, 8 cores), unless a row names another run. Every one simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. `signoff/pending` gives the figure of every row that is not met. The ring decks and the loop's whole deck run with a 2 ps largest step, and the bias decks with 10 ps. Against 1 ps these steps moved the figures by at most 0.10 ps, 0.07% of duty and 0.03% of frequency, as the design failure "Sign-off over its time limits" records.

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at the range ends and at every band overlap; the start through `ring_rst` from rest in the worst case, the common-mode preset at the pump's low end, at the state picked for 8 GHz with the 8 GHz clock):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start | wall time |
|---|---|---|---|---|---|---|---|
| tt | 6.834 | 9.067 | 5.96 | +0.59 | 2.98 to 14.61 GHz | range 4 band 5: oscillates, locked 2.91 ns after `ring_rst` falls (49.7 ns after en) | 2,314 s |
| ss_hot | 6.939 | 9.081 | 5.96 | -0.41 | 2.50 to 12.03 GHz | range 6 band 7: oscillates, locked 1.89 ns after the fall (70.7 ns after en) | 2,783 s |
| ff_cold | 6.783 | 9.403 | 7.26 | +1.22 | 4.13 to 18.73 GHz | range 2 band 5: oscillates, not locked, at 6.83 GHz of forwarded clock | 2,790 s |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant |
|---|---|---|---|---|
| tt | 2.763 | 2 | 0 | 7.45 ns |
| ss_hot | 2.749 | 2 | 0 | 26.8 ns |
| ff_cold | 6, the case limit: the 7.2 GHz start and the retry end in duty fail, and the 8.0 and 8.8 GHz and midway starts lock at 2.27, 2.11 and 2.26 us | 2 | 0 | 1.61 ns |

Loop bench (the whole deck from rest, the ring held through `kick` until the bias and skew outputs settle, vq tied to the preset by a bench switch for the 10 ns hold, then three time constants, the 64-cycle window and a window with vq held at its settled value):

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | power_mw | model_settle_error_pct | wall time |
|---|---|---|---|---|---|---|---|
| tt | 1 | 10.17 | 5.37 (5.38) | 48.23 to 51.78% | 0.321 | 22.5 | 4,216 s |
| ss_hot | 1 | 0.48 | 0.77 (0.75) | 49.73 to 50.29% | 0.307 | not measured, the step is within 10% by the first cycle | 4,602 s |
| ff_cold | 0 | 7.55 | 10.77 (9.55) | 47.49 to 54.98% | 0.359 | not measured, the error crosses its final value just after release | 3,967 s |
| tt, wire_scale 2 | 1 | 11.17 | 10.14 (10.19) | 46.64 to 53.88% | 0.359 | not measured, the error crosses its final value at 42.1 ns | 2,663 s |

The ring bench at tt with wire_scale 2 gave lock from 6.969 to 9.178 GHz in the same run. The lock transient of the tt loop bench in that run is in doc/lock_transient.png, drawn by benches/lock_plot.py from the run's own waves (`make lock-transient` makes a fresh run and draws it again). After release the loop drives vq to the pump's low end, about 0.06 V, where the rising edges sit 5.4 ps off quadrature. One suspect is the duty that the model's trims leave on the transistors, 48.2 and 51.8%, because the XOR detector answers to the falling edges as well as the rising ones (loop-trims-transistor-duty in `signoff/pending`). No run has tested that yet.

At ff_cold the ring holds lock before release and leaves it once the loop runs, because the skew's gain there (about 200 ps/V against 55 ps/V at tt and 2 ps/V at ss_hot) turns vq's swing into several ps. The logic bench gave 35 cases and 0 failures around the model with the tt parameters in tests/cases, and the reset test 0 unknown bits of 84 in each of its three checks (in reset with the clocks stopped and running, and after release). The model ring is two coupled Adler stages, and a watchdog on the clk_ref side kicks a stopped ring, as Calibration describes. The band search counts over the plan's windows (32-cycle range trials, 64-cycle band trials and both neighbours over 128), and the duty correction and monitor were shortened to keep the cold start within 3 us, as the design failure "Band search windows against the cold-start time" describes.

What is not met, each with its figure and reason in `signoff/pending`:

- The skew cannot give the plan's 10 ps rising-edge preset in lock at ss_hot or ff_cold. Its gain spans about two decades over the corners, which puts the loop's time constant outside 3 to 12 ns at ss_hot and ff_cold, and at ff_cold the ring locks at neither end of the pump's range (design failure "Skew reach in the locked ring").
- At ff_cold the closed loop leaves lock once it runs, so quadrature and duty fail there, and the model's agreement has no figure at ss_hot or ff_cold. At tt quadrature and duty miss with the trims from the model.
- Cold start at ff_cold: the 7.2 GHz start and the retry end in duty fail. vq moves 49 mV below mid-rail, past the skew's locked 30 mV, and Q's node duty then needs more than its trims reach (cold_start in `signoff/pending`).
- The worst start case locks at tt and ss_hot. At ff_cold it oscillates 15% slow with vq at the pump's low end, beyond the state's lock range.
- The ring bench counts 170,000 to 203,000 instance-ns and 39 to 47 minutes a corner in CI against the plan's 120,000 and 15 minutes. The loop bench takes 44 to 77 minutes a corner against 30, and its two-run form is not built.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Icarus Verilog, and `signoff`.

| Command | What it does |
|---|---|
| `make loop`, `make ring`, `make model` | run that bench at tt (set `CORNER=ss_hot` or `ff_cold` for another) and print its figures |
| `make loop-duty` | the loop bench with the trims found by the duty loop's algorithm from a transistor duty run, as the plan asks; sign-off takes them from the model because of the bench's time |
| `make logic`, `make reset` | run the logic bench around the model and the reset test in Icarus |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make lock-transient` | a fresh loop bench run at tt, then doc/lock_transient.png from its waves (installs matplotlib from `requirements-doc.txt` into `build/venv-doc`) |
| `make ring-start` | every latched and common-mode start through `ring_rst` at both ends of the pump's range |
| `make ring-core`, `make loop-behavioural` | design decks of the ring and of the quadrature loop with behavioural detector and pump |

`.ci/run` installs what the project uses (Icarus Verilog and python3-venv from apt when missing) and runs `make test`. The CI run of commit 3728823 took 93 min 16 s of wall time on 8 cores (594 min of user CPU; spec check 4,654 s, faults check 879 s) and ended SIGNOFF OPEN with every failure listed in `signoff/pending`; `signoff run` is about 2 minutes over the 90 minutes it is held to (signoff-run-time). The design failure "Sign-off over its time limits" records what was cut since the run below. The CI run of commit b80c88b, with the plan's band-search windows, the shared chop searches, the 5 ns duty_det sections and the reordered monitor, took 138 min of wall time on 8 cores (842 min of user CPU; spec check 6,873 s, faults check 1,383 s), which is over the 90 minutes `signoff run` is held to and the 120 minutes CI gets (signoff/pending, signoff-run-time). It ended SIGNOFF OPEN with every failure listed in `signoff/pending`, and every row met in the run of 0b0471b was met again. Its model bench gave cold_start 2.758 us at tt, 2.749 us at ss_hot and 6 us at ff_cold (model, schematic block and ring runs), the logic bench 35 cases with 0 failures, and the reset test 0 unknown bits of 84. Its loop bench (schematic) gave locked 1, quad_step 10.09 ps and quad_error 5.36 ps at tt, locked 1, quad_step 0.50 ps and quad_error 0.77 ps at ss_hot, and locked 0 at ff_cold, and took 5,788, 6,513, 5,498 and 4,233 s of wall time at tt, ss_hot, ff_cold and tt with wire_scale 2. Its ring bench took 2,638, 3,212, 2,755 and 1,749 s. The CI run of commit 0b0471b, with the watchdog, the recovery repairs, the coupled-stage model ring and the 35-case logic bench, took 67 min 15 s of wall time on 8 cores (398 min of user CPU) and ended SIGNOFF OPEN with every failure listed in `signoff/pending`. Its loop bench took 2,901, 3,244 and 2,684 s of wall time at tt, ss_hot and ff_cold (schematic). At ff_cold it gave quad_step 8.19 ps, quad_error 4.38 ps and duty 49.57 to 52.24%, with locked = 0. At tt and ss_hot it gave the same figures as the run of 4821a48. Its model bench gave cold_start 2.903 us at tt and 2.943 us at ss_hot, and 6 us at ff_cold (model, schematic block and ring runs). The logic bench gave 35 cases with 0 failures, and the reset test 0 unknown bits of 84. The tables below still quote the earlier runs. The CI run of commit 4821a48 took 82 min 42 s of wall time on 8 cores (493 min of user CPU; spec check 4,275 s, faults check 676 s) and ended SIGNOFF OPEN with the same row verdicts as the run of 561f6ae. Its figures differ only at ss_hot (quad_step 0.53 ps, quad_error 0.77 ps) and in tt's model_settle_error (25.6%), and at ff_cold its loop gave the design run's row of the table above. Its ring bench took 1,751, 2,007 and 1,807 s at tt, ss_hot and ff_cold, and its loop bench 3,730, 4,111, 3,453 and 2,532 s (tt with wire_scale 2 last). The later commit that takes the starve references' settling from the loaded run alone has no CI run of its own; its model bench at tt, run once in a design run, printed every figure exactly as that CI run did. The CI run of commit 561f6ae took 86 min 7 s of wall time on 8 cores (494 min of user CPU; spec check 4,313 s, faults check 844 s) and ended SIGNOFF OPEN, with every failure listed in `signoff/pending`. From its logs, the ring bench took 1,492 s at tt, 1,747 s at ss_hot, 1,521 s at ff_cold and 936 s at tt with wire_scale 2, which started 25 minutes in, once a slot was free; the model bench about 23 minutes at tt and ss_hot and 43 at ff_cold, where its bias block run took 1,281 s before it was split in two; and the loop bench 3,710 s at tt, 4,166 s at ss_hot, 3,518 s at ff_cold and 2,821 s at tt with wire_scale 2. The loop and ring benches are over the plan's 30 and 15 minutes a corner (see `signoff/pending`), and `signoff run` is within 4 minutes of its 90-minute hold. Earlier runs: the CI run of commit aded8e1 took 68 min 22 s and ended SIGNOFF FAIL, because its 5 mV ring preset margin stopped the ring, model and loop benches at ss_hot, and the CI runs of commits 67a37f0 and 507fe45 took 60 min 54 s and 58 min 58 s before the loop bench ran at every corner.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
