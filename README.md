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

The figures below are from design runs of this revision's benches at one corner each (`python3 benches/BENCH.py --corner CORNER`, two ngspice processes), and every one simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. `signoff/pending` gives the figure of every row that is not met.

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at the range ends and at every band overlap; the start through `ring_rst` from rest in the worst case, the common-mode preset at the pump's low end):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start |
|---|---|---|---|---|---|---|
| tt | 6.835 | 9.417 | 5.60 | +0.75 | 2.98 to 14.56 GHz | oscillates 0.62 ns after `ring_rst` falls (49.7 ns after en) |
| ss_hot | 6.990 | 9.081 | 5.99 | -0.35 | 2.51 to 11.99 GHz | oscillates 0.73 ns after the fall (70.7 ns after en) |
| ff_cold | 6.974 | 9.396 | 7.40 | +1.48 | 4.13 to 18.70 GHz | oscillates 0.45 ns after the fall (32.0 ns after en) |

The tt and ss_hot ring runs were made with the ring decks' presets at the rails and the ff_cold run with them 5 mV inside, before the margin became 20 mV, which lets every corner run (design failure "Ring operating point lost with the outputs preset at the rails").

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant |
|---|---|---|---|---|
| tt | 2.838 | 2 | 0 | 6.86 ns |
| ss_hot | 2.856 | 2 | 0 | 29.1 ns |
| ff_cold | 6, the case limit: 8.8 GHz ends in duty fail, the other four starts lock at 2.37 to 2.78 us | 2 | 0 | 1.63 ns |

Loop bench (the whole deck from rest, the ring held through `kick` until the bias references settle, vq tied to the preset by a bench switch for the 10 ns hold, then three time constants and the 64-cycle window):

| Corner | locked | quad_step_ps | quad_error_ps | duty | power_mw | model_settle_error_pct |
|---|---|---|---|---|---|---|
| tt | 1 | 10.27 | 5.35 | 48.27 to 51.76% | 0.320 | 27.8 |
| ss_hot | 1 | 0.86 | 0.28 | 48.70 to 50.30% | 0.307 | 543 |
| ff_cold | 0 | not measured, the ring was not locked before release | not measured | not measured | 0.289 | not measured |

The ss_hot and ff_cold loop runs were made with the bench's own ring-node switches before the stages had their reset, and the tt run with the reset through `kick`. The logic bench gave 23 cases and 0 failures around the model with the tt parameters in tests/cases (copied from the model bench's design run at tt), and the reset test 0 unknown bits of 83 checked.

What is not met, each with its figure and reason in `signoff/pending`:

- The skew cannot give the plan's 10 ps rising-edge preset in lock at any corner, its centre gain puts the loop's time constant outside 3 to 12 ns at ss_hot and ff_cold, and at ff_cold the ring locks at neither end of the pump's range (design failure "Skew reach in the locked ring"). The loop bench therefore presets the largest step the skew holds.
- At ff_cold the closed-loop ring does not lock, so quadrature, duty, phase order and the model's agreement have no figure there.
- Cold start at ff_cold: the 8.8 GHz start ends in duty fail (design failure "Model skew that handed each stage one corner of the pump's ripple").
- The start case oscillates at every corner but cannot lock, because the reset state runs near 2.7 GHz of forwarded clock.
- The ring bench counts about 200,000 instance-ns a corner against the plan's 120,000, and the loop bench's two-run form is not built.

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
| `make ring-start` | every latched and common-mode start through `ring_rst` at both ends of the pump's range |
| `make ring-core`, `make loop-behavioural` | design decks of the ring and of the quadrature loop with behavioural detector and pump |

`.ci/run` installs what the project uses (Icarus Verilog and python3-venv from apt when missing) and runs `make test`. The CI run of commit aded8e1 took 68 min 22 s of wall time on 8 cores (315 min of user CPU; spec check 3,405 s, faults check 687 s) and ended SIGNOFF FAIL, because its 5 mV ring preset margin stopped the ring, model and loop benches at ss_hot, which later commits mend; in it the ring bench took about 26 minutes at tt and the loop bench 52 minutes at tt and 47 at ff_cold, over the 30 minutes a corner. No CI run covers the later commits. Earlier runs: The CI run of commit 67a37f0 took 60 min 54 s of wall time on 8 cores (357 min of user CPU), just over the 60-minute aim; `signoff run`'s spec check took 3,428 s and the faults check 216 s. The CI run of commit 507fe45, which changed only documents and the pending list, took 58 min 58 s (342 min of user CPU, spec check 3,322 s, faults check 207 s) and gave the same figures and the same verdict, SIGNOFF OPEN. From the start and end times of each run's log, the ring bench took about 33 to 34 minutes a corner (its own count: 2,000 to 2,050 s of wall time and 2,800 to 3,100 s of CPU), the model bench 18 to 29 minutes, and the loop bench 21 to 23 minutes at ss_hot and ff_cold, where it stops after the model's calibration, and about 44 minutes at tt, where it also made the 43 ns closed-loop run. The tt loop bench is over the 30 minutes a corner after which the plan calls for the two-run form, which is not built (see `signoff/pending`).

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
