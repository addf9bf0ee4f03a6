# Closed loop that ran vq to the pump's high end

With the pump of "Pump null that moved with the overlap of up and dn" and the detector of "Detector duty that held 50% at tt only", the loop bench at tt (`python3 benches/loop.py --corner tt`, design run, schematic) kept lock but took vq above the pump's range, and every quadrature and duty figure came out worse than with the earlier pump. The earlier figures are from the CI run of commit 3728823 (loop bench at tt, schematic).

| Figure | Earlier pump | This pump |
|---|---|---|
| locked | 1 | 1 (+11.3 ppm, 0.062 ps of drift) |
| quad_step_ps | 10.17 | 9.29 |
| quad_error_ps | 5.37 | 9.67 |
| quad_error_ps, vq held at its settled value | 5.38 | 9.68 |
| duty | 48.23 to 51.78% | 46.14 to 53.08% |
| phase_order_ok | 1 | 1 |
| power_mw | 0.321 | 0.354 |
| model_settle_error_pct | 22.5 | 183 |
| settled vq | 0.06 V, the pump's low end | 0.612 V over the power window, 0.6154 V held |

The run took range 4 band 5 and the trims I 19/13, Q 21/11, Ib 19/13 and Qb 21/11 from the model's calibration, with the model's balance point at vq 0.3397 V and its time constant 10.09 ns. The model bench read the pump as 7.43 uA, -36.6 nA of offset and 14.6 fF (see "Effective capacitance while the pump runs" in the overlap note). From that balance point the skew's curve holds +7.51 ps at the pump's top, 0.55 V, so the preset went there. Before release the rising edges were +9.29 ps off quadrature. After release vq climbed, about 10 mV/ns at first and still 0.5 mV/ns at 60 to 70 ns (0.606 and 0.612 V), above the 0.15 to 0.55 V that the replica amplifier is drawn for. The running window gave spacings of +9.61, -9.60, +9.65 and -9.67 ps and duty I 53.08%, Q 46.14%, Ib 53.06% and Qb 46.14%. The ripple shifted the quadrature by 0.018 ps. The bench fitted a transistor time constant of 3.56 ns against the model's 10.09 ns. The error hardly moved after release, so that fit does not describe the loop's settling.

The pulse centres, read from the run's saved waves by a one-off script that is not part of the project, explain where vq went. At the preset (vq 0.55 V, 30 to 33 ns) Q's centre sat about 0.95 ps late of quadrature. A late Q drives vq up through this pump, which is the sense the model bench measured and the model settles with. Raising vq from 0.55 to 0.615 V moved Q's centre only from +0.95 to +0.93 ps, so the skew has no centre reach left there and vq runs on to the pump's end. The model bench's ring fit at this state (+6.96 ps of rising edge, I +1.87% and Q -5.39% of duty at +200 mV) puts Q's centre about 2.1 ps early there, while the transistor deck with the buffers had it 0.95 ps late at +210 mV. Two copies of the bench's closed-loop deck, with the pump frozen and vq tied to a fixed level through the bench switch for the whole run (38 ns, the same start, trims and state), read the centres on transistors over 30 to 37 ns with the same one-off script:

| vq | Rising edges, I to Q | Pulse centres, I to Q | Duty I / Q |
|---|---|---|---|
| 0.3397 V, the model's balance point | +0.16 to +0.32 ps | -0.16 ps | 51.08 / 50.83% |
| 0.45 V | +7.81 ps | +0.83 ps | 52.84 / 47.26% |
| 0.55 V, the closed-loop run before release | +9.46 ps | +0.94 ps | 53.14 / 46.32% |

On transistors Q's centre moves later as vq rises, about +9 ps/V between 0.34 and 0.45 V, while the model's fit has it moving earlier at about -10 ps/V. The pump raises vq when Q is late, so on transistors the quadrature loop is positive feedback about its balance point at this state, and vq runs to whichever end it starts towards. The model's loop settles, and its centre gain has the other sign. With the pump frozen at the balance point the rising edges are within 0.32 ps of quadrature, close to the 0.10 ps of design review finding 63.

The earlier pump's null moved by +1.0% of duty with the overlap at tt, and its loop ended at the other end. Neither end gives the rising edges quadrature, because the skew's centre reach is small (design review finding 62) and at either end its duty effect sets the rising edges.

## The other corners

The loop bench with this pump and detector (commit 6afcfaa of this branch, design runs, schematic) gave at ss_hot locked 1, quad_step 0.90 ps, quad_error 1.88 ps (1.86 ps with vq held at 0.1417 V), duty 50.27 to 50.40%, phase_order 1 and 0.332 mW, with vq settled at 0.140 V from the model's balance point of 0.4899 V. The earlier pump had quad_error 0.77 ps there (CI run of commit 3728823), inside the specification's 1.5 ps, so this pump would lose that figure. At tt with wire_scale 2 it gave locked 1, quad_step 7.87 ps, quad_error 8.09 ps, duty 47.76 to 53.34% and 0.394 mW, with vq at 0.113 V. At ff_cold, in the loop bench's closed-loop deck of main at range 2 band 6 with this branch's circuits, the ring left lock within 15 ns of release and phase_order read 0, as it did with the earlier pump (design failure "Phase order lost at ff_cold with the band the new search picks" on the main line).

On the main line's pump, exchanging up and dn at the pump sent vq to the high end at tt (0.643 V, quad_error 10.77 ps) where the unexchanged loop goes to the low end (0.06 V, 5.37 ps), so there the detector's reading keeps one sign over the pump's whole range (design run of the loop bench at tt on a copy, schematic).

## Attempts

None yet. The runs used the circuits exactly as merged. The loop's sign has to be set from the transistor deck's centre gain, by exchanging up and dn at the pump or by the skew's polarity, and the model bench's ring fit has to give the centre gain the transistor deck shows before the model can be compared. Neither was tried here, and the earlier pump's run was not rerun to see whether its loop had the same sign.

Every run in this note simulates the schematic. Nothing is drawn or extracted.
