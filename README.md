# ourquad

ourquad is receive-clock IP for the die-to-die link of an accelerator chiplet, on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5%, -40 to 125 °C). It takes the forwarded clock at 7.2 to 8.8 GHz and gives the lane samplers four phases at half that rate, I, Q, Ib and Qb, 90 degrees apart with 50% duty cycle. The divider is a two-stage pseudo-differential ring injection-locked at its tails, following the multi-phase injection principle of programmable ring injection-locked dividers (Yu et al., "Sub-mW Multi-GHz CMOS Dual-Modulus Prescalers Based on Programmable Injection-Locked Frequency Dividers", 2008, Section II). An analog loop trims the quadrature after the ring. A delay cell of the ring stage's own topology (qdelay) follows each stage and drives that stage's two buffers, and the quadrature pump steers a copy of the range current between the two cells, so raising vq speeds one cell and slows the other while the ring never sees vq. 5-bit rise and fall trims in the output buffers correct the duty cycle.

The loop acts after the ring because the injection pins each stage's crossings. An earlier design skewed the starve between the two ring stages, and on transistors that moved the outputs' pulse centres by +9.5 ps/V at tt, +15.5 ps/V at ss_hot and -16.9 ps/V at ff_cold, so no wiring of the pump was negative feedback at every corner, and its reach was bounded near 2.8 ps against the 10 ps preset (design failure "Quadrature skew inside the ring"). With vq at mid-rail the symmetric ring is in quadrature by itself within 0.4 ps at every corner (the record "Loop held at mid-rail"), so the qdelay cells only have to trim what mismatch and loads add.

```
ckp ─┤rx├─ ck  ─┐                                ┌► buf ─ I  ─┐
ckn ─┤rx├─ ckb ─┴► inject ─► ilro A ─► qdelay A ─┴► buf ─ Ib ─┤
                             ilro B ─► qdelay B ─┬► buf ─ Q  ─┼─► lane samplers (one each)
  bias (range DAC) ─► vsn, vsp, vinj    ▲        └► buf ─ Qb ─┘   every phase also drives qdet,
            └─► vsp ─► skew ────────────┘ vsna, vspa, vsnb, vspb    a mon_xor input and a TSPC input
                        ▲ vq ◄── qpump ◄── qdet (XOR of I, Q and XNOR of Ib, Qb)
duty_det x4 ─► sense ─► strongarm ─► logic ◄── mon_xor, rdac (monitor)
I ─► tspc /8 ─► clk_ring (logic clock)     ck ─► tspc /16 ─► clk_ref (counted, watchdog)
```

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/ourquad.sp` joins them. The logic is SystemVerilog in `logic/`, and the real-number model in `model/`. The flow is not built yet (see `signoff/pending`).

## Results

The figures below come from a run of `.ci/run` in a clean clone of commit c4d24bd beside the project, with an empty HOME, on 8 cores. It took 65 min 44 s of wall time and 419 min of user CPU and ended SIGNOFF OPEN, with every failure listed in `signoff/pending`, so it exited 0. The spec check passed 17 of 30 items in 3,237 s, and the faults check 2 of 2 in 648 s, so `signoff run` took about 65 minutes against the plan's 60. The 204 known-answer tests passed. Every figure of the ring, model and loop benches equals those of the CI runs of commits 06bc5a9 and 65a1e72, whose circuits and model are the same. Only the wall times differ between those runs, by up to a third on the same instance-ns, with the load of the machine. Every figure simulates the schematic: the ring bench on the receivers, injection, bias, stages and the qdelay cells as their load, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. Earlier runs are in the table of the document "CI runs".

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at 7.2 and 8.8 GHz and at every band overlap; the start through `ring_rst` from the bias operating point in the worst case, the common-mode preset, at the state picked for 8 GHz):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start | instance-ns | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 6.753 | 9.413 | 5.64 | +0.13 | 2.88 to 14.77 GHz | oscillates, locked 1.61 ns after `ring_rst` falls | 124,877 | 1,733 s |
| ss_hot | 6.890 | 9.115 | 5.80 | -0.60 | 2.41 to 12.14 GHz | oscillates, locked 2.74 ns after the fall | 122,290 | 1,661 s |
| ff_cold | 6.883 | 9.243 | 6.16 | +0.20 | 3.99 to 18.97 GHz | oscillates, locked 1.61 ns after the fall | 131,942 | 1,836 s |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry; the actuator's figures come from the bench's own curve of the skew and qdelay cells with their buffers and loads):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant | actuator gain ratio, reach | duty move | actuator time constant | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 2.672, the retry case | 2 | 0 | 4.89 ns | 1.68, -10.93 and +10.65 ps | 0.78% | 6.01 ns | 2,327 s |
| ss_hot | 2.656, the retry case | 2 | 0 | 11.54 ns | 1.81, -5.51 and +4.96 ps | 0.75% | 16.65 ns | 2,394 s |
| ff_cold | 2.758, the retry case | 2 | 0 | 2.77 ns | 2.17, -13.65 and +13.46 ps | 0.81% | 3.20 ns | 991 s |

The actuator's gain has one sign at every corner and its extremes are within 3:1, the loop is negative feedback, and both cells swing at least 0.51 V at both pump ends. The plan asks for ±13 ps of reach, at most ±0.5% of duty move and a time constant of 3 to 12 ns; the actuator's time constant here takes Cq from a 2 ns free run of the pump, where the loop bench's own pump run gives 4.38, 10.01 and 2.71 ns.

Loop bench (the whole deck from the bias operating point; its own state by the band search's rule; trims found on the transistors at the XOR's balance and found again at the settled balance; the curve from one deck with vq stepped by the bench switch; vq tied to the full 10 ps preset for 10 ns, then three time constants, the 64-cycle window and a window with vq held at its settled value):

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | vq settled | curve gain, reach | time constant: expected, transistors, model | model_settle_error_pct | power_mw | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (-1.4 ppm, 0.10 ps drift) | 10.52 | 0.055 (0.128) | 49.76 to 49.78% | 0.3506 V | +66.4 ps/V, -10.95 and +10.63 ps | 4.38, 4.60 and 4.89 ns | 6.4 | 0.417 | 1,963 s |
| ss_hot | 1 (-44.1 ppm, 0.54 ps drift) | 7.59 | 0.183 (0.170) | 49.74 to 49.77% | 0.3289 V | +30.9 ps/V, -5.52 and +4.94 ps | 10.01, 21.77 and 11.70 ns | 46.2 | 0.410 | 2,229 s |
| ff_cold | 1 (+19.7 ppm, 0.08 ps drift) | 10.54 | 0.051 (0.036) | 50.00 to 50.03% | 0.3677 V | +92.5 ps/V, -13.61 and +13.43 ps | 2.71, 2.70 and 2.77 ns | 2.5 | 0.456 | 1,931 s |

Each quad_error figure above is one loop-bench run's, at that run's own state and trims at 8 GHz. At other states and trims the loop settles with a larger static error of the Q and Qb edges, inside the 1.5 ps limit but not always inside the 0.75 ps stretch.

With every wire load doubled (tt, wire_scale 2, stretch rows), the loop locked (-9.3 ppm, 0.11 ps drift) with quad_step 10.00 ps, quad_error 0.101 ps (0.160 held), duty 49.85 to 49.87%, vq settled 0.3515 V, curve +55.3 ps/V with reach -9.36 and +8.82 ps, transistors 4.31 ns against the model's 4.25 ns and power 0.504 mW, in 1,400 s. The ring locked from 6.829 to 9.131 GHz with 7.57% of band overlap and -0.96% of injection shift, 117,054 instance-ns in 559 s. Every wire2 row is met.

The logic bench gave 100 cases and 0 failures around the model with each corner's parameters in tests/cases (written by model bench runs at commit b84713e). Its cold starts every 0.1 GHz from 7.2 to 8.8 GHz chose bands at most 2.18, 2.40 and 1.65% from the clock at tt, ss_hot and ff_cold, against 2.7%. With the quadrature loop disabled in CTRL, the case quad_loop_off settled vq at 0.3628 V during the injection check and held it there (logic bench in this CI run and in its design run at commit 87e61d0, model). The logic bench took 653 s of wall time. The reset test found 0 unknown bits of 84 in each of its four checks, the last with cs_n high and the register port's frame flops set unknown before reset. The planted band-7 capacitor took cold_start to 6 us at every corner in the faults check, and the planted lock slip failed the logic bench.

The loop's actuator is after the ring, so the ring's lock never sees vq, and the loop locked at every corner. The qdelay cells' pulse-centre gain has one sign at every corner, falling as the range current rises, so their reach inside the pump's range is ±10.6 to 10.9 ps at tt, ±13.4 to 13.6 ps at ff_cold, and only -5.5 and +4.9 ps at ss_hot. At ss_hot the full 10 ps preset therefore runs vq to 0.05 V, outside the pump's range, where the step reaches 7.59 ps and the pump's sources leave the preset slowly, so the transistor loop fits 21.8 ns against the model's 11.7 ns.

The closed loop first rang about its null at tt with a damping ratio near 0.2 and drifted 1.2 ps against ck over the window, because the pump's replica amplifier slewed and carried vq on after the detector's null. Its tails are now shorter and Cq is 30 fF (design failure "Loop that rang through the pump's replica").

The lock transient in doc/lock_transient.png comes from the closed run of the loop bench's design run at tt at commit 51a56a6 (schematic), whose circuits equal those of commit 06bc5a9, drawn with benches/lock_plot.py from that run's own waves. The preset holds the I-to-Q spacing 10.5 ps off until vq is released at 11.5 ns, and the spacing settles within 0.1 ps of quadrature by about 30 ns without overshoot.

These rows are not met. Each item has its figure and reason in `signoff/pending`:

- quad_step at ss_hot, 7.59 ps against 9 ps, and model_agreement at ss_hot, 46.2% against 20%: the qdelay cells' reach there is about ±5 ps inside the pump's range (design failure "Quadrature delay cells short of reach with duty held", eleven attempts).
- The qdelay cells reach ±13 ps at ff_cold only, and each output's duty moves 0.4 to 1.4% over the pump's range against ±0.5%. The loop's time constant is 2.7 ns at ff_cold against at least 3 ns. The I-to-Ib and Q-to-Qb spacings over 10 seeds are not measured at every corner.
- `signoff run` took 65 minutes in the latest CI run (80 and 91 minutes in the two before it) against 60. The loop bench takes 32 to 50 minutes a corner against 30, the ring bench 28 to 40 minutes at the lowest priority against 15 (8 to 10 minutes alone) and 122,000 to 132,000 instance-ns against 120,000, and the model and logic benches are over their budgets too.
- quad_error_mismatch and mismatch_seeds fail on the built circuit: with the specification's mismatch, samples at tt already lose an output or need more duty correction than the trims reach, because the bias's vsn reference is a single-device copy.
- The mismatch, monitor and noise benches, the logic's flow, the circuit and layout faults and three bench cases are not built.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Icarus Verilog, and `signoff`.

| Command | What it does |
|---|---|
| `make loop`, `make ring`, `make model` | run that bench at tt (set `CORNER=ss_hot` or `ff_cold` for another) and print its figures |
| `make loop-two-run` | the loop bench in the plan's two-run form (own state, trims found again at the balance, the settling run around a behavioural ring, two whole-deck runs); it cost more than the closed run at tt, so sign-off makes the closed run |
| `make actuator`, `make actuator-crossings` | the quadrature actuator's block run (skew, qdelay cells, buffers with their loads, detector and pump at the loop bench's state) with its mismatch seeds at a corner, or without seeds at each crossing |
| `make logic`, `make reset` | run the logic bench around the model and the reset test in Icarus |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make lock-transient` | a fresh loop bench run at tt, then doc/lock_transient.png from its waves (installs matplotlib from `requirements-doc.txt` into `build/venv-doc`) |
| `make ring-start` | every latched and common-mode start through `ring_rst` at both ends of the pump's range |

`.ci/run` installs the missing system packages (make, rsync, Icarus Verilog and python3-venv) from apt and the Python packages into build/venv, then runs `make build` and `make test`. Its latest run, of commit 06bc5a9 in a clean clone, took 80 min 59 s of wall time and ended SIGNOFF OPEN (Results). Every earlier CI run, with its wall time, check times, verdict and headline figures, is in the table of the document "CI runs" in `doc/`.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running, waveform measurement and the actuator's block run, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the datasheet, the design review, the calibration rules, the actuator's record, the CPU cost, the history of CI runs and a note for each design failure |
