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

The figures below come from a run of `.ci/run` in a clean clone of commit 9dd605a beside the project, with an empty HOME, on 8 cores. It took 80 minutes of wall time and ended SIGNOFF OPEN with every failure listed in `signoff/pending`, so it exited 0. The spec check passed 11 of 30 items in 4,010 s, and the faults check 1 of 2 in 755 s. The 156 known-answer tests passed. Every figure simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. The ring decks and the loop's whole deck run with a 2 ps largest step, and the bias decks with 10 ps. Against 1 ps these steps moved the figures by at most 0.10 ps, 0.07% of duty and 0.03% of frequency, as the design failure "Sign-off over its time limits" records. Earlier runs are in the table of the document "CI runs".

Against the CI run of commit ba2f521 the same rows are met. The loop bench's whole deck now starts from the operating point of the bias, skew, pump and ring, with bench start clamps on the nodes that the first step throws, and lets the ring go at 1.5 ns instead of 15 to 31 ns (design failure "Closed-loop deck that stalled at its start"). The model's block runs are shorter, with every model figure as before (the document "Simulation cost"). At tt and ss_hot the loop figures moved by at most 0.17 ps of step, 0.02 ps of quadrature and 0.02% of duty, and the fitted time constant moved from 9.61 to 10.43 ns at tt.

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at the range ends and at every band overlap; the start through `ring_rst` from rest in the worst case, the common-mode preset at the pump's low end, at the state picked for 8 GHz with the 8 GHz clock):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start | instance-ns | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 6.834 | 9.067 | 5.96 | +0.59 | 2.98 to 14.61 GHz | oscillates, locked 2.91 ns after `ring_rst` falls | 170,447 | 2,134 s |
| ss_hot | 6.939 | 9.081 | 5.96 | -0.41 | 2.50 to 12.03 GHz | oscillates, locked 1.89 ns after the fall | 180,139 | 2,493 s |
| ff_cold | 6.783 | 9.403 | 7.26 | +1.22 | 4.13 to 18.73 GHz | oscillates, not locked | 202,525 | 2,537 s |
| tt, wire_scale 2 | 6.969 | 9.178 | 6.51 | -0.42 | 2.96 to 13.12 GHz | oscillates, locked 2.64 ns after the fall | 173,924 | 896 s |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant |
|---|---|---|---|---|
| tt | 2.567 | 2 | 0 | 7.45 ns |
| ss_hot | 2.727 | 2 | 0 | 26.8 ns |
| ff_cold | 6, the case limit: the 7.2 GHz start and the retry end in duty fail, and the midway start locks at 2.038 us | 2 | 0 | 1.75 ns |

Loop bench (the whole deck from the bias operating point, the ring let go at 1.5 ns, vq tied to the preset by a bench switch for the 10 ns hold, then three time constants capped at 12 ns, the 64-cycle window and a window with vq held at its settled value):

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | vq settled | phase_order | power_mw | model_settle_error_pct | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 10.06 | 5.35 (5.37) | 48.25 to 51.79% | 0.063 V | 1 | 0.321 | 28.6 | 3,519 s |
| ss_hot | 1 | 0.31 | 0.78 (0.76) | 49.74 to 50.29% | 0.132 V | 1 | 0.307 | 663.5, fitted on a 0.31 ps step | 3,748 s |
| ff_cold | 0 | 6.51 | not measured, Q has two rising edges in one cycle of I | 41.63 to 58.47% | 0.456 V | 0 | 0.334 | not measured, as quad_error | 3,274 s |
| tt, wire_scale 2 | 1 | 9.88 | 10.17 (10.19) | 46.89 to 53.95% | 0.491 V | 1 | 0.359 | not measured, the error grows after release | 2,216 s |

The logic bench gave 46 cases and 0 failures around the model with the tt parameters in tests/cases, and the reset test 0 unknown bits of 84. The lock transient in doc/lock_transient.png comes from the tt loop bench of the CI run of commit 3728823, started from rest; benches/lock_plot.py drew it from that run's own waves (`make lock-transient` makes a fresh run and draws it again). After release the loop drives vq to the pump's low end, about 0.06 V, where the rising edges sit 5.4 ps off quadrature.

The ring itself is in quadrature. With vq held at mid-rail, the pump frozen and the trims found there by the duty loop's algorithm, the whole deck's rising edges sit 0.100 ps off quadrature at tt, 0.071 ps at ss_hot and 0.418 ps at ff_cold, with duty 49.81 to 50.11% (design runs of design/held_midrail.py, schematic; the record "Loop held at mid-rail"). The running loop moves away from that point at every corner. Held 50 mV either side of mid-rail, the outputs' pulse centres move +9.5 ps/V at tt and +15.5 ps/V at ss_hot, the opposite sign to the model's centre gain, which is fitted at the ring's nodes, so the loop's polarity chosen from the model is positive feedback on transistors.

The model ring is two coupled Adler stages, and a watchdog on the clk_ref side kicks a stopped ring. The range search takes 32-cycle trials and the band search 64-cycle trials. An equal count keeps a band, the nearer band of a locked pair is chosen by the pulled counts of the bands beyond it, and the comparator offset is converted against rdac during the band search and subtracted from the duty readings, as Calibration describes. The duty correction and monitor were shortened to keep the cold start within 3 us, as the design failure "Band search windows against the cold-start time" describes.

These rows are not met. Each item has its figure and reason in `signoff/pending`:

- phase_order and lock at ff_cold: the ring holds lock before release and leaves it after. In the same deck band 4 keeps the order and bands 5 and 6 lose lock (design runs at ff_cold, schematic). The skew's gain there (about 200 ps/V against 55 ps/V at tt and 2 ps/V at ss_hot) and its -2.4% of frequency at the pump's high end turn the loop's swing into a move of the ring out of its lock range.
- The skew cannot give the plan's 10 ps rising-edge preset in lock at ss_hot or ff_cold. Its gain spans about two decades over the corners, which puts the loop's time constant outside 3 to 12 ns at ss_hot and ff_cold, and at ff_cold the ring locks at neither end of the pump's range (design failure "Skew reach in the locked ring").
- At tt quadrature and duty miss, and the quadrature loop finds no null inside the pump's range (design failure "Quadrature loop with no null inside the pump's range"). A pump whose null ignores the overlap of up and dn, and a detector that holds 50% duty at every corner, are built on branch qpump-null-loop but kept off the main line: with them vq ran to the pump's high end at tt, and `make loop-duty` found trims there with which the loop settled at the low end, 15.12 ps off (design runs, schematic; loop-sign). The model's agreement is 28.6% at tt and has no meaning at ss_hot, where the skew holds only a 0.31 ps step.
- Cold start at ff_cold reads 6 us, the case limit: the 7.2 GHz start and the retry end in duty fail, because Q's node duty needs more than its trims reach once vq leaves mid-rail. With vq held at mid-rail at the loop bench's ff_cold state the duty loop's trims also end at the top of the rise trim.
- The worst start case locks at tt and ss_hot. At ff_cold it oscillates out of lock.
- The ring bench counts 170,000 to 203,000 instance-ns and takes 15 to 42 minutes a corner in CI against the plan's 120,000 and 15 minutes, and the loop bench 37 to 62 minutes a corner against 30. The plan's two-run form is built (`make loop-two-run`) but over its budget, so sign-off makes the closed run. `signoff run` takes about 79 minutes against the 60 it is held to until the mismatch, monitor, noise and flow benches join.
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
