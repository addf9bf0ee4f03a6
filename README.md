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

The figures below come from a run of `.ci/run` in a clean clone of commit ba2f521 beside the project, with an empty HOME, on 8 cores. It took 98 minutes of wall time and ended SIGNOFF OPEN with every failure listed in `signoff/pending`, so it exited 0. The spec check passed 11 of 30 items in 4,792 s, and the faults check 1 of 2 in 1,017 s. The 133 known-answer tests passed. Every figure simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. The ring decks and the loop's whole deck run with a 2 ps largest step, and the bias decks with 10 ps. Against 1 ps these steps moved the figures by at most 0.10 ps, 0.07% of duty and 0.03% of frequency, as the design failure "Sign-off over its time limits" records. Earlier runs are in the table of the document "CI runs".

Against the CI run of commit fa7f382 the row phase_order is no longer met at ff_cold. It was lost in the CI run of commit 3527f23, which ended SIGNOFF FAIL. The new band search has the model's calibration pick range 2 band 6 at ff_cold, where the earlier one picked band 4, and at bands 5 and 6 the loop's first swing after the bench's step slows the ring out of lock. The row is pending, with three recorded attempts in the design failure "Phase order lost at ff_cold with the band the new search picks". Every other row met in the run of fa7f382 is met again.

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at the range ends and at every band overlap; the start through `ring_rst` from rest in the worst case, the common-mode preset at the pump's low end, at the state picked for 8 GHz with the 8 GHz clock):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start | instance-ns | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 6.834 | 9.067 | 5.96 | +0.59 | 2.98 to 14.61 GHz | oscillates, locked 2.91 ns after `ring_rst` falls | 170,447 | 2,153 s |
| ss_hot | 6.939 | 9.081 | 5.96 | -0.41 | 2.50 to 12.03 GHz | oscillates, locked 1.89 ns after the fall | 180,139 | 2,563 s |
| ff_cold | 6.783 | 9.403 | 7.26 | +1.22 | 4.13 to 18.73 GHz | oscillates, not locked | 202,525 | 2,650 s |
| tt, wire_scale 2 | 6.969 | 9.178 | 6.51 | -0.42 | 2.96 to 13.12 GHz | oscillates, locked 2.64 ns after the fall | 173,924 | 1,197 s |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant |
|---|---|---|---|---|
| tt | 2.567 | 2 | 0 | 7.45 ns |
| ss_hot | 2.727 | 2 | 0 | 26.8 ns |
| ff_cold | 6, the case limit: the 7.2 GHz start and the retry end in duty fail with Q's trims at rise 31 and fall 2, and the 8.0 and 8.8 GHz and midway starts lock at 2.043, 2.042 and 2.038 us | 2 | 0 | 1.75 ns |

Loop bench (the whole deck from rest, the ring held through `kick` until the bias and skew outputs settle, vq tied to the preset by a bench switch for the 10 ns hold, then three time constants, the 64-cycle window and a window with vq held at its settled value):

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | phase_order | power_mw | model_settle_error_pct | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 10.17 | 5.37 (5.38) | 48.23 to 51.78% | 1 | 0.321 | 22.5 | 4,231 s |
| ss_hot | 1 | 0.48 | 0.77 (0.75) | 49.73 to 50.29% | 1 | 0.307 | not measured, the step is within 10% by the first cycle | 4,663 s |
| ff_cold | 0 | 6.65 | not measured, Q has two rising edges in one cycle of I | 41.22 to 58.00% | 0 | 0.334 | not measured, as quad_error | 4,037 s |
| tt, wire_scale 2 | 1 | 10.06 | 10.18 (10.20) | 46.87 to 53.95% | 1 | 0.359 | 94.1 | 2,896 s |

The logic bench gave 46 cases and 0 failures around the model with the tt parameters in tests/cases, and the reset test 0 unknown bits of 84. The lock transient in doc/lock_transient.png comes from the tt loop bench of the CI run of commit 3728823, whose tt figures this run repeated; benches/lock_plot.py drew it from that run's own waves (`make lock-transient` makes a fresh run and draws it again). After release the loop drives vq to the pump's low end, about 0.06 V, where the rising edges sit 5.4 ps off quadrature. Trims found on the transistors do not mend this alone. In the design review's rerun at tt with `make loop-duty` (schematic) they moved the loop's null, and vq settled at 0.392 V with the ring out of lock (the design review, section "Review of the repair work", finding 47).

The model ring is two coupled Adler stages, and a watchdog on the clk_ref side kicks a stopped ring. The range search takes 32-cycle trials and the band search 64-cycle trials. An equal count keeps a band, the nearer band of a locked pair is chosen by the pulled counts of the bands beyond it, and the comparator offset is converted against rdac during the band search and subtracted from the duty readings, as Calibration describes. The duty correction and monitor were shortened to keep the cold start within 3 us, as the design failure "Band search windows against the cold-start time" describes.

These rows are not met. Each item has its figure and reason in `signoff/pending`:

- phase_order and lock at ff_cold: the ring holds lock before release and leaves it within 4 ns of it. In the same deck band 4 keeps the order and bands 5 and 6 lose lock (design runs at ff_cold, schematic). The skew's gain there (about 200 ps/V against 55 ps/V at tt and 2 ps/V at ss_hot) and its -2.4% of frequency at the pump's high end turn the loop's swing into a move of the ring out of its lock range.
- The skew cannot give the plan's 10 ps rising-edge preset in lock at ss_hot or ff_cold. Its gain spans about two decades over the corners, which puts the loop's time constant outside 3 to 12 ns at ss_hot and ff_cold, and at ff_cold the ring locks at neither end of the pump's range (design failure "Skew reach in the locked ring").
- At tt quadrature and duty miss with the trims from the model, and the quadrature loop finds no null inside the pump's range: with up and dn exchanged at the pump it runs vq to the other end (design run of the loop bench at tt, schematic; design failure "Quadrature loop with no null inside the pump's range"). A pump whose null ignores the overlap of up and dn, and a detector that holds 50% duty at every corner, are built on branch qpump-null-loop but kept off the main line, because in its design runs (schematic) vq ran to the pump's high end at tt and ss_hot's quad_error rose from 0.77 to 1.88 ps (loop-sign). The model's agreement has no figure at ss_hot or ff_cold.
- Cold start at ff_cold reads 6 us, the case limit: the 7.2 GHz start and the retry end in duty fail, because Q's node duty needs more than its trims reach once vq leaves mid-rail.
- The worst start case locks at tt and ss_hot. At ff_cold it oscillates out of lock.
- The ring bench counts 170,000 to 203,000 instance-ns and takes 36 to 44 minutes a corner against the plan's 120,000 and 15 minutes, and the loop bench 67 to 78 minutes a corner against 30, still with the closed run in place of the plan's two-run form. `signoff run` takes about 97 minutes against the 60 it is held to until the mismatch, monitor, noise and flow benches join.
- The mismatch, monitor and noise benches and the logic's flow are not built.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Icarus Verilog, and `signoff`.

| Command | What it does |
|---|---|
| `make loop`, `make ring`, `make model` | run that bench at tt (set `CORNER=ss_hot` or `ff_cold` for another) and print its figures |
| `make loop-duty` | the loop bench with the trims found by the duty loop's algorithm from a transistor duty run, as the plan asks; sign-off takes them from the model because of the bench's time |
| `make loop-two-run` | the loop bench in the plan's two-run form (own state, trims found again at the balance, the fit, the settling run around the fitted behavioural ring, two whole-deck runs); over its 30 minutes a corner, so sign-off makes the closed run |
| `make logic`, `make reset` | run the logic bench around the model and the reset test in Icarus |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make lock-transient` | a fresh loop bench run at tt, then doc/lock_transient.png from its waves (installs matplotlib from `requirements-doc.txt` into `build/venv-doc`) |
| `make ring-start` | every latched and common-mode start through `ring_rst` at both ends of the pump's range |
| `make ring-core`, `make loop-behavioural` | design decks of the ring and of the quadrature loop with behavioural detector and pump |

`.ci/run` installs the missing system packages (make, rsync, Icarus Verilog and python3-venv) from apt and the Python packages into build/venv, then runs `make build` and `make test`. Its latest run, of commit ba2f521 in a clean clone, took 98 minutes of wall time and ended SIGNOFF OPEN (Results). Every earlier CI run, with its wall time, check times, verdict and headline figures, is in the table of the document "CI runs" in `doc/`.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost, the history of CI runs and a note for each design failure |
