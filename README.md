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

These figures come from the schematic (no block is drawn on ASAP7), from the closed-loop bench `loop` (`benches/loop.py`) in the CI sign-off run at the typical corner. The run is named beside each figure.

The closed loop does not yet hold lock. In the last CI sign-off run the ring locked in every 10 ns locked run at tt, but the closed-loop run's 10 ps quadrature preset pushed the skew past the ring's lock range, so the run never locked. The bench now clips the preset to keep lock; that change has not yet been through CI. A design run of the clipped closed-loop run at tt (`closed_loop` alone, from the CI run's band and trim codes, schematic) stayed near lock and settled quadrature and duty, but the loop was still settling in the last 64 cycles, so I drifted 1.58 ps against ck and the period ratio was 104 ppm off, just outside the lock definition. Every unmet row is in `signoff/pending`.

| Figure | Value at tt | Limit | Run |
|---|---|---|---|
| band chosen, with injection on | band 10, 4.0044 GHz (+0.11%) | | CI sign-off run, loop tt, band runs |
| locked, 10 ns locked run at band 10 | yes | | CI sign-off run, loop tt, prep_b10_base |
| duty before trim, locked run | 50.48 to 51.12% | | CI sign-off run, loop tt, prep_b10_base |
| I to Q offset, locked run, vq at mid-rail | +0.38 ps | | CI sign-off run, loop tt, prep_b10_base |
| skew gain, I to Q rising edge | 39 ps/V | | CI sign-off run, loop tt, prep runs |
| locked, closed-loop run | 0 | 1 | CI sign-off run, loop tt, closed_loop |
| quad_step_ps | 7.22 | at least 9 | CI sign-off run, loop tt, closed_loop |
| quad_error_ps | 9.48 (ring unlocked) | at most 1.5 | CI sign-off run, loop tt, closed_loop |
| duty_min_pct, duty_max_pct | 46.06, 55.87 (ring unlocked) | 48.5, 51.5 | CI sign-off run, loop tt, closed_loop |
| phase_order_ok | 1 | 1 | CI sign-off run, loop tt, closed_loop |
| power_mw | 0.276 | at most 4 | CI sign-off run, loop tt, closed_loop |
| locked, clipped preset | 0 (104 ppm, 1.58 ps drift) | 1 | design run, closed_loop at tt, vq preset 0.41 V |
| quad_step_ps, clipped preset | 1.58 | at least 9 | design run, closed_loop at tt |
| quad_error_ps, clipped preset | 0.52 | at most 1.5 | design run, closed_loop at tt |
| duty_min_pct, duty_max_pct, clipped preset | 49.93, 49.99 | 48.5, 51.5 | design run, closed_loop at tt |
| phase_order_ok, clipped preset | 1 | 1 | design run, closed_loop at tt |
| power_mw, clipped preset | 0.295 | at most 4 | design run, closed_loop at tt |

At ss_hot no band reaches the clock (band 0 runs at 3.66 GHz with injection on), and at ff_cold the slowest band runs 38% fast, because the bias is not yet designed for the extremes. The deck's CPU cost is in `doc/simulation-cost.md`.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine (`signoff help`). `signoff run signoff/ourquad.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line reading SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. The limits in `signoff/ourquad.limits.toml` are a copy of the locked limits and are never edited here.

## Using it

You need ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with NumPy, and `signoff`.

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt (set `CORNER=ss_hot` or `ff_cold` for another) and prints its figures |
| `make test` | runs the measurement code's known-answer tests, then `signoff run signoff/ourquad.toml` whole, then prints `signoff/pending` |
| `make ring-core`, `make ring-start`, `make loop-behavioural` | design decks of the ring, its start from rest, and the quadrature loop with behavioural detector and pump |

`.ci/run` installs what the project uses and runs `make test`. CI's wall time is 50 minutes on 8 cores for the last run, most of it the closed-loop bench at tt and at tt with doubled wire loads running side by side.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, and the top netlist |
| `benches/` | the closed-loop bench and the sampler that loads each output |
| `design/` | design decks, run with `tools/rundeck DECK --corner CORNER` |
| `ourquad/` | deck running and waveform measurement, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review, the calibration rules, the CPU cost and a note for each design failure |
