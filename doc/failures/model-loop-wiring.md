# Model loop with the earlier pump wiring

The model's quadrature loop settled at every corner, while on transistors the loop with up and dn exchanged at the pump ran vq to 0.58 V at ff_cold and the ring left lock there. The model's met cold start at ff_cold (2.423 us in the CI run of commit a614321) therefore came from a loop that the transistors do not have.

## Cause

Two signs in the model disagreed with the chip. The pump's block run wired the detector's up to the pump's up, as the design before the exchange did, so the model's pump raised vq while I and Q's XOR was high, where the top now lowers it. The model's skew gain came from the ring's stage nodes (-31.0 ps/V at tt in that CI run), while the outputs' pulse centres moved +9.5 ps/V. At tt and ss_hot the two errors cancelled, so the model settled where the transistors did. At ff_cold the outputs' gain changed sign (-16.9 ps/V) and only the transistor loop ran away.

## Fix

The quadrature actuator left the ring, so the model's ring no longer sees vq. The model puts a qdelay block between the ring and the buffers. It adds each cell's delay against vq from the actuator's block run at the state an 8 GHz clock picks, buffers and lane loads included (cell A to I and Ib, cell B to Q and Qb), and each output's duty at that vq. The pump's block run now takes the bias, skew, detector and pump instances of circuits/ourquad.sp with their own nets, so the detector reaches the pump as it does in the chip and the pump's current is fitted with the top's sign. The bench prints whether the model's loop is negative feedback and whether that agrees with the pump current's slope against vq in the actuator run, which covers the whole loop as the top wires it.

These are design runs of `python3 benches/model.py --corner CORNER --workers 1 --write-case` at commit b84713e (schematic block, ring and actuator runs, model cases).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| State of the actuator and pump runs | range 4 band 5 | range 6 band 6 | range 2 band 5 |
| Pump current per unit of up less dn, top's wiring | -3.343 uA | -4.192 uA | -2.951 uA |
| Cq | 14.14 fF | 19.79 fF | 9.81 fF |
| Cells' I-to-Q centre gain at the pump's reset level | +67.6 ps/V | +33.8 ps/V | +92.1 ps/V |
| Centre spacing over the actuator run's levels | -10.97 to +10.61 ps | -5.66 to +4.95 ps | -13.64 to +13.47 ps |
| Model loop negative feedback, and agrees with the actuator run | yes, yes | yes, yes | yes, yes |
| Settling time constant, model and T Cq / (4 G I) | 4.42 and 3.91 ns | 10.96 and 8.72 ns | 2.26 and 2.26 ns |
| cold_start_us, worst case | 2.547, the forced band retry | 2.525, the forced band retry | 2.625, the forced band retry |

Every corner also printed out_of_range_flagged = 2 and assertion_failures = 0. The model's settling step at ss_hot was 5.60 ps rather than 10 ps, because the cells reach only -5.66 to +4.95 ps inside the pump's range there, so the preset stopped at the table's end. The bench took 1,038 s, 1,236 s and 1,626 s of wall time at tt, ss_hot and ff_cold with one ngspice or Icarus process at a time on a shared machine. The actuator run (five decks, 54,776 instance-ns a corner) was 502, 595 and 898 s of that analysis, and the ring runs 22,607, 24,151 and 21,235 instance-ns.
