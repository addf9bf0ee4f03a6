# Pump null that moved with the overlap of up and dn

The earlier pump steered its source and its sink with pairs that compared up with dn. While both were high (or both low) one pair had neither switch closed, so its source was starved, and the null moved with the time both were high or both low. design/qpump_overlap.sp drives the pump from inverter drivers at 8 GHz, holds vq at mid-rail through an ammeter, and runs up and dn at 50% duty each with 0, 5 and 10% of the 125 ps period of overlap. At each overlap it sets the up-minus-dn duty to -1% and +1% and interpolates the duty difference that gives zero net current. The limit is a shift of 0.3% of duty.

| Pump | Corner | Null at 0 / 5 / 10% overlap | Shift at 5 / 10% |
|---|---|---|---|
| earlier pump | tt | +0.19 / +1.21 / +1.19% | +1.02 / +1.00% |
| earlier pump | ss_hot | +0.16 / +0.36 / +0.16% | +0.20 / +0.00% |
| earlier pump | ff_cold | +0.25 / +1.96 / +2.01% | +1.71 / +1.76% |
| now | tt | -0.14 / -0.12 / -0.13% | +0.02 / +0.01% |
| now | ss_hot | -0.48 / -0.47 / -0.47% | +0.01 / +0.01% |
| now | ff_cold | +0.24 / +0.26 / +0.22% | +0.02 / -0.02% |

## Attempts

Every attempt was run at tt first.

1. Each of up and dn steered its own 8 uA source or sink between vq and the dummy node, with the true and complement gate signals made by one cell for both (an inverter for one, a pass gate for the other, and a cross-coupled pair). The null held within -0.12 and -0.20% over the overlaps but sat at +4.57%. Each pair breaks before it makes, so the charge its drain node gathers in the break goes to whichever switch closes next, and the cell's pass-gate path ran about 2.4 ps ahead of its inverter path. The source saw that skew one way and the sink the other: the sink drew 53.7% of its current from vq against a dn duty of 50.6%.
2. dn's cell was given one more inverter, with the pass gate and the inverter exchanged, so both sides closed their vq switch from the same kind of path. The null moved to -1.57%, with shifts of -0.13 and -0.23%. The remaining offset comes from the PMOS and NMOS pairs breaking at different gate levels.
3. A fixed source now feeds vq, and two sinks of the same current drain it, one while dn is high and one while up is low. Both sinks are NMOS pairs driven by the same cell, so every delay in the cell and the switches enters both alike and cancels over a period. The null moved to -0.25%, but the shifts grew to +0.32 and +0.38%. A dummy-node capacitor four times larger left them at +0.32 and +0.42%, so the dummy node's ripple was not the cause.
4. The sink arrays' top devices have their drains on the switched nodes and share the gate line vn, a diode at 2 uA. The switching kicked vn through their gate-drain capacitance, which moved both sinks by an amount that depended on how the two sinks' edges fell against each other. A 40 fF capacitor on vn brought the shifts to +0.02 and +0.01% at tt.

The null left at zero overlap (-0.48 to +0.24% of duty over the corners) is a fixed offset of the pump, about 0.15 ps of centre null at most.

## Loop capacitance

Cq is 20 fF and the dummy node's capacitor is equal to it. design/qpump_vqload.sp ramps vq at 0.1 V/ns with the pump held and the skew connected and reads the capacitance from the current. With Cq subtracted, the gates on vq add VQLOAD. The pump's current, read from the overlap deck's slope, is 7.38 uA at tt, 5.59 uA at ss_hot and 10.38 uA at ff_cold. With T = 250 ps and the skew's centre gain of 30 to 55 ps/V at tt, T Cq / (4 gain I) gives 5.6 to 3.1 ns (4.2 ns at 40 ps/V).

Every run in this note simulates the schematic. Nothing is drawn or extracted.
