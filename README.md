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

Every figure below is from the CI sign-off run of commit 67a37f0 (`.ci/run` in a clean clone, `signoff run signoff/ourquad.toml`), and every one simulates the schematic: the ring bench on the receivers, injection, bias, skew and stages as transistors; the model bench on the real-number model, with its parameters from schematic block and ring runs at the same corner. Nothing is drawn or extracted.

Ring bench (lock by Adler fits of each kept state, confirmed by locked transistor runs at the range ends and at every band overlap):

| Corner | lock_low_ghz | lock_high_ghz | band_overlap_pct | injection_shift_pct | span (forwarded clock) |
|---|---|---|---|---|---|
| tt | 6.786 | 9.115 | 5.95 | +0.76 | 3.00 to 14.72 GHz |
| ss_hot | 6.679 | 9.103 | 4.95 | -0.34 | 2.52 to 12.11 GHz |
| ff_cold | 6.853 | 9.453 | 7.27 | +1.55 | 4.16 to 18.89 GHz |

Model bench (cold start includes band search, duty trim and the monitor pass; the worst of 7.2, 8.0 and 8.8 GHz, midway between two bands, and a 7.2 GHz start that forces one band retry):

| Corner | cold_start_us | out_of_range_flagged | assertion_failures | model time constant |
|---|---|---|---|---|
| tt | 2.86 | 2 | 0 | 3.29 ns |
| ss_hot | 2.85 | 2 | 0 | 8.37 ns |
| ff_cold | 6 (the case limit: every cold start ends in duty fail) | 2 | 0 | none, no lock at 8 GHz |

The logic bench gave 23 cases and 0 failures around the model with the tt parameters in tests/cases (copied from the model bench's design run at tt with the one-pair skew), and the reset test 0 unknown bits of 83 checked. The planted logic fault (loss of lock one count late) made the logic bench fail, so the faults check passed.

What is not met, each with its figure and reason in `signoff/pending`:

- The closed loop on transistors gave no figure at any corner. At tt the run was made from the 10 ps preset, but vq left its preset at the deck's start and the ring stopped; at ss_hot the skew's gain, -0.46 ps/V, is too small to set the preset; at ff_cold the model does not lock (design failure "Closed-loop preset beyond the pump's range").
- Cold start at ff_cold: the quadrature loop settles where the skew moves the duty of I and Q beyond the trims' reach, so duty fail rises (design failure "Skew compensation tuned against the ring").
- The skew's reach: under 0.5 ps at ss_hot and +6.5 / -5.2 ps at tt, against ±13 ps, and its gain spans about 10:1 over the corners (centre gain -6.6 ps/V at ss_hot, -30.3 at tt, -72.7 at ff_cold).
- The start from rest: the ring ends common-mode in all 8 start cases at every corner (design failure "Ring that does not start from rest").

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, Icarus Verilog, and `signoff`.

| Command | What it does |
|---|---|
| `make loop`, `make ring`, `make model` | run that bench at tt (set `CORNER=ss_hot` or `ff_cold` for another) and print its figures |
| `make logic`, `make reset` | run the logic bench around the model and the reset test in Icarus |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make ring-core`, `make ring-start`, `make loop-behavioural` | design decks of the ring, its start from rest, and the quadrature loop with behavioural detector and pump |

`.ci/run` installs what the project uses (Icarus Verilog and python3-venv from apt when missing) and runs `make test`. The CI run of commit 67a37f0 took 60 min 54 s of wall time on 8 cores (357 min of user CPU), just over the 60-minute aim; `signoff run`'s spec check took 3,428 s and the faults check 216 s. The CI run of commit 507fe45, which changed only documents and the pending list, took 58 min 58 s (342 min of user CPU, spec check 3,322 s, faults check 207 s) and gave the same figures and the same verdict, SIGNOFF OPEN. From the start and end times of each run's log, the ring bench took about 33 to 34 minutes a corner (its own count: 2,000 to 2,050 s of wall time and 2,800 to 3,100 s of CPU), the model bench 18 to 29 minutes, and the loop bench 21 to 23 minutes at ss_hot and ff_cold, where it stops after the model's calibration, and about 44 minutes at tt, where it also made the 43 ns closed-loop run. The tt loop bench is over the 30 minutes a corner after which the plan calls for the two-run form, which is not built (see `signoff/pending`).

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
