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

The figures below come from a run of `.ci/run` in a clean clone of commit 6f41a45 beside the project, with an empty HOME, on 8 cores. It took 49 min 3 s of wall time and ended SIGNOFF OPEN with every failure listed in `signoff/pending`, so it exited 0. The spec check passed 13 of 30 items in 2,493 s, and the faults check 2 of 2 in 420 s. Every figure equals that of the run of commit a614321, which the pending list quotes, and only the bench times differ: every bench took 10 to 20% longer than in the runs of a614321 and 2ecec52 (42 and 41.5 minutes), with the same benches and figures. The 168 known-answer tests passed. Every figure simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors, the model bench on the real-number model with its parameters from schematic block and ring runs at the same corner, and the loop bench on the whole transistor deck. Nothing is drawn or extracted. The ring decks and the loop's whole deck run with a 2 ps largest step, and the bias decks with 10 ps. Against 1 ps these steps moved the figures by at most 0.10 ps, 0.07% of duty and 0.03% of frequency, as the design failure "Sign-off over its time limits" records. Earlier runs are in the table of the document "CI runs".

The quadrature pump now has a null that is equal up and dn duty whatever their overlap, the detector holds 50% duty at exact quadrature at every corner, and up and dn are exchanged at the pump, because on transistors the outputs' pulse centres move later as vq rises at tt and ss_hot (design failure "Loop with up and dn exchanged at the pump"). The loop bench's model preparation takes two ngspice processes a corner, and the ring, logic and model benches run at the lowest priority, so the loop's single-process decks keep whole cores.

Ring bench (lock by Adler fits of each kept state, confirmed by locked runs at the range ends and at every band overlap; the start through `ring_rst` from the bias operating point in the worst case, the common-mode preset at the pump's low end, at the state picked for 8 GHz with the 8 GHz clock):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) | start | instance-ns | wall time |
|---|---|---|---|---|---|---|---|---|
| tt | 6.834 | 9.067 | 5.96 | +0.59 | 2.98 to 14.61 GHz | oscillates, locked 3.11 ns after `ring_rst` falls | 130,485 | 988 s |
| ss_hot | 6.939 | 9.081 | 5.96 | -0.41 | 2.50 to 12.03 GHz | oscillates, locked 2.24 ns after the fall | 125,837 | 1,286 s |
| ff_cold | 6.783 | 9.403 | 7.26 | +1.22 | 4.13 to 18.73 GHz | oscillates, not locked | 174,599 | 1,432 s |
| tt, wire_scale 2 | 6.969 | 9.178 | 6.51 | -0.42 | 2.96 to 13.12 GHz | oscillates, locked 2.74 ns after the fall | 133,350 | 425 s |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant | wall time |
|---|---|---|---|---|---|
| tt | 2.501, the retry case | 2 | 0 | 10.11 ns | 774 s |
| ss_hot | 2.736, the retry case | 2 | 0 | 22.52 ns | 773 s |
| ff_cold | 2.423, the retry case | 2 | 0 | 1.74 ns | 754 s |

Loop bench (the whole deck from the bias operating point, the ring let go at 1.5 ns, vq tied to the preset by a bench switch for the 10 ns hold, then three time constants capped at 12 ns, the 64-cycle window and a window with vq held at its settled value; trims and balance point from the model's calibration):

| Corner | locked | quad_step_ps | quad_error_ps (vq held) | duty | vq settled | phase_order | power_mw | model_settle_error_pct | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 9.17 | 2.69 (2.41) | 50.01 to 51.95% | 0.369 V | 1 | 0.351 | not measured, the error ends at 24.3% of the step | 1,468 s |
| ss_hot | 1 | 0.86 | 0.72 (0.21) | 50.22 to 51.14% | 0.359 V | 1 | 0.332 | not measured, the error ends at 508% of the step | 1,530 s |
| ff_cold | 0 | 6.17 | 26.08, the ring out of lock | 38.60 to 57.59% | 0.582 V | 1 | 0.385 | not measured, the error ends at 100.2% of the step | 1,151 s |
| tt, wire_scale 2 | 0 | 7.64 | 0.32 (0.03) | 51.33 to 51.88% | 0.357 V | 1 | 0.393 | 84.0, transistors 99.0 ns against the model's 15.8 ns | 1,504 s |

At tt with doubled wire loads the loop settles with the rising edges 0.32 ps off quadrature, but I drifts 1.38 ps against ck over the window (-58.9 ppm), over the 1 ps that the lock rule allows, and the highest duty is 0.38% over its limit (stretch rows). The logic bench gave 46 cases and 0 failures around the model with the tt parameters in tests/cases, and the reset test 0 unknown bits of 84. The planted band-7 capacitor took cold_start from 2.501 to 6 us at tt in the faults check, and the planted lock slip failed the logic bench.

The lock transient in doc/lock_transient.png comes from a design run of `make lock-transient` at tt at commit d4901c1 (schematic), which made the loop bench's closed run afresh and drew its own waves with benches/lock_plot.py; every loop figure of that run equals the CI run's at tt. The preset holds the I-to-Q spacing about 9 ps off until vq is released at 11.5 ns, the pump then slews vq from 0.55 V down to about 0.37 V, and the spacing settles about 2.5 ps off quadrature by 45 ns.

The ring itself is in quadrature. With vq held at mid-rail, the pump frozen and the trims found there by the duty loop's algorithm, the whole deck's rising edges sit 0.100 ps off quadrature at tt, 0.071 ps at ss_hot and 0.418 ps at ff_cold, with duty 49.81 to 50.11% (design runs of design/held_midrail.py, schematic; the record "Loop held at mid-rail"). Held either side of mid-rail, the outputs' pulse centres move +9.5 ps/V at tt and +15.5 ps/V at ss_hot, and -16.9 ps/V at ff_cold (held deck at ff_cold, design run at commit d892aef, schematic; design failure "Loop with up and dn exchanged at the pump"), so the exchanged loop is negative feedback at tt and ss_hot and positive feedback at ff_cold, where it runs vq up and the ring leaves lock.

The model ring is two coupled Adler stages, and a watchdog on the clk_ref side kicks a stopped ring. The range search takes 32-cycle trials and the band search 64-cycle trials. An equal count keeps a band, the nearer band of a locked pair is chosen by the pulled counts of the bands beyond it, and the comparator offset is converted against rdac during the band search and subtracted from the duty readings, as Calibration describes. The duty correction and monitor were shortened to keep the cold start within 3 us, as the design failure "Band search windows against the cold-start time" describes.

These rows are not met. Each item has its figure and reason in `signoff/pending`:

- Lock at ff_cold: the outputs' centre gain there has the other sign from tt and ss_hot, so no fixed wiring of up and dn is negative feedback at every corner. That sign, and the skew's reach, wait for the skew's redesign.
- The skew cannot give the plan's 10 ps rising-edge preset in lock at ss_hot or ff_cold. Its gain spans about two decades over the corners, and at ff_cold the ring locks at neither end of the pump's range (design failure "Skew reach in the locked ring").
- At tt the quadrature is 2.69 ps and the highest duty 51.95% with the model's trims. With the trims found on the transistors (`make loop-duty`, design run, schematic) the duty is 48.90 to 51.08% and the quadrature 2.56 ps (1.49 ps held), but the ring drifts 2.39 ps over the window.
- The model does not describe the exchanged wiring: its pump and its centre gain each keep the earlier sign, which cancel at tt and ss_hot. The loop bench fits no transistor time constant at any corner, so model_agreement has no figure.
- The worst start case locks at tt and ss_hot. At ff_cold it oscillates out of lock.
- The ring bench counts 126,000 to 175,000 instance-ns a corner against the plan's 120,000, and takes 21 and 24 minutes at ss_hot and ff_cold against 15. The plan's two-run form of the loop bench is built (`make loop-two-run`) but over its budget, so sign-off makes the closed run, which now takes 16 to 26 minutes a corner.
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

`.ci/run` installs the missing system packages (make, rsync, Icarus Verilog and python3-venv) from apt and the Python packages into build/venv, then runs `make build` and `make test`. Its latest run, of commit 6f41a45 in a clean clone, took 49 min 3 s of wall time and ended SIGNOFF OPEN (Results). Every earlier CI run, with its wall time, check times, verdict and headline figures, is in the table of the document "CI runs" in `doc/`.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost, the history of CI runs and a note for each design failure |
