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

Every block is a hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. `circuits/ourquad.sp` joins them. The logic, the real-number model and the flow are not built yet (see `signoff/pending`).

## Results

These figures come from the schematic (no block is drawn on ASAP7), from the closed-loop bench `loop` (`benches/loop.py`) in the CI sign-off run of commit b0ae907, run with `.ci/run` in a clean clone. The corner and the part of the bench are named beside each figure.

The closed loop holds injection lock at tt, with every wire load as drawn and with every wire load doubled. The band search picks the band with injection on. Two locked runs, held for 10 ns and then released, check the count and give the skew gain and the duty codes, and the closed-loop run starts from those codes with the quadrature preset off and releases the loop after 10 ns. The 10 ps preset would need vq = 0.58 V, which takes the ring out of lock, so the bench clips the preset to 60 mV from mid-rail and the step is 4.4 ps. That row stays unmet in `signoff/pending` with every other unmet row.

| Figure | tt | tt, wire loads doubled | Limit | Part of the loop bench |
|---|---|---|---|---|
| band chosen, with injection on | band 10, +0.14% | band 9, +0.20% | | band runs |
| count in the held locked run, vq | agrees, 0.382 V | agrees, 0.382 V | | prep_bNN_base, 6 to 10 ns |
| duty before trim, loop settled | 50.81 to 50.87% | 50.51 to 50.63% | | prep_bNN_base, 22 to 26 ns |
| skew gain, I to Q rising edge | 39.1 ps/V | 40.2 ps/V | | prep runs, held parts |
| duty codes (I and Ib, Q and Qb) | -4, -7 | -3, -4 | | from the settled prep runs |
| settling time constant | 2.84 ns | 4.91 ns | near 4 ns | closed_loop |
| locked | 1 (+4.3 ppm, 0.048 ps drift) | 1 (+9.6 ppm, 0.020 ps drift) | 1 | closed_loop |
| quad_step_ps | 4.41 (preset clipped) | 3.83 (preset clipped) | at least 9 | closed_loop |
| quad_error_ps | 1.20 | 0.41 | at most 1.5 | closed_loop |
| duty_min_pct, duty_max_pct | 49.31, 50.42 | 49.72, 50.15 | 48.5, 51.5 | closed_loop |
| phase_order_ok | 1 | 1 | 1 | closed_loop |
| power_mw | 0.295 | 0.331 | at most 4 | closed_loop |

The quadrature error at tt depends on how the duty codes round. The skew moves the duty of the two stages in opposite directions (31%/V on I and -33%/V on Q, from the held and settled parts of prep_b10_base), and an odd code moves a pulse centre by half a trim step, which the quadrature loop answers with vq. With codes -5 and -6 the loop at tt settled at 0.343 V with 0.28 ps of error and duty from 49.72 to 50.01% (CI sign-off run of commit 5adcdb5, whose locked runs were both held at a skew, schematic), and with -4 and -7 the run above settled 15 mV higher, at 0.358 V, with 1.20 ps. A starve on both rails, so that the skew moves both edges of a stage together, is the fix.

At ss_hot no band reaches the clock (band 0 runs at 3.66 GHz with injection on), and at ff_cold the slowest band runs 38% fast, because the bias is not yet designed for the extremes. The bench stops at its band search at both. The deck's CPU cost is in `doc/simulation-cost.md`.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and `signoff`.

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt (set `CORNER=ss_hot` or `ff_cold` for another) and prints its figures |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make ring-core`, `make ring-start`, `make loop-behavioural` | design decks of the ring, its start from rest, and the quadrature loop with behavioural detector and pump |

`.ci/run` installs what the project uses and runs `make test`. CI's wall time was about 25 minutes on 8 cores for commit b0ae907 and 23 minutes for f2bcb7c, most of it the loop bench at tt and at tt with doubled wire loads running side by side.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the closed-loop bench and the sampler that loads each output |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
