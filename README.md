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

The ring was redesigned for the corners. A thermometer range DAC in bias (range codes 0 to 7) sets the starve of both rails of each stage and the injection tail together, and the stages are starved at both rails. In design runs of `design/ring_span.sp` (schematic, receivers from 50 ohm, injection on) the tuning span in ring frequency is:

| Corner | range 0 band 15 | range 0 band 0 | range 7 band 15 | range 7 band 0 | mean band step |
|---|---|---|---|---|---|
| tt | 1.513 GHz | 3.002 GHz | 3.935 GHz | 7.502 GHz | 4.4 to 4.7% |
| ss_hot | 1.276 GHz | 2.770 GHz | 2.954 GHz | 6.166 GHz | 5.0 to 5.3% |
| ff_cold | 2.108 GHz | 3.699 GHz | 5.680 GHz | 9.637 GHz | 3.6 to 3.8% |

Lock held at 4.5% either side of the centre at range 0 band 0 and range 7 band 15 at every corner (14 ns go/no-go runs, schematic), and the injection shift was at most -0.83%.

The logic, the real-number model and their benches are built. On the model at tt (model bench run with the skew's sign fixed, parameters from schematic block runs at tt) cold start takes 2.44 us at 8.0 GHz, 2.71 us at 7.2 GHz, 2.24 us at 8.8 GHz, 2.41 us midway between two bands and 2.85 us at 7.2 GHz with one band retry, against 3 us. Both clocks 10% beyond the span raised band fail, and no assertion failed. The logic bench gave 23 cases and no failure, and the reset test 0 unknown bits of 83, both run outside CI on this commit.

The closed loop on transistors has not been run on the new ring. The skew's loop sign is corrected, but its compensation runs the ring 7 to 11% fast at the pump's ends and its gain spreads 17:1 over the corners, so the quadrature rows stay open in `signoff/pending`. The first ring's figures at tt are in the history of this file (CI run of commit b0ae907).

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

`.ci/run` installs what the project uses (Icarus Verilog and python3-venv from apt when missing) and runs `make test`. CI took 23 to 25 minutes on 8 cores with the first ring, when only the loop bench ran. The ring, model, logic and reset benches are new, and a CI run with them has not finished yet, so its time is not recorded.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the loop, ring, model, logic and reset benches, and the loads they use |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
