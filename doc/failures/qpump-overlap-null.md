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

Cq is 20 fF and the dummy node's capacitor is equal to it. design/qpump_vqload.sp holds the pump, connects the skew, ramps vq from 0.15 to 0.55 V at 0.1 V/ns and reads the capacitance from the current. At ff_cold the bias found no operating point (xbias.enb) with the deck's 1 Tohm shunt, so the deck now gives every node 1 Gohm, as the detector's decks do, and all three corners were run again with it.

| Corner | Node total | Gates on vq, Cq subtracted | Cq over the gates |
|---|---|---|---|
| tt | 20.83 to 21.21 fF | 0.83 to 1.21 fF | 16.5 to 24.2 |
| ss_hot | 24.80 to 25.26 fF | 0.80 to 1.26 fF | 19.0 to 29.9 |
| ff_cold | 16.87 to 17.54 fF | 0.87 to 1.54 fF | 10.4 to 18.4 |

The pump's current, read from the overlap deck's slope, is 7.38 uA at tt, 5.59 uA at ss_hot and 10.38 uA at ff_cold. design/qpump_static.sp holds vq at five levels with the detector driven 5 ps late and early at tt, and gives 7.39, 7.51, 7.69, 7.95 and 8.16 uA at 0.33, 0.38, 0.43, 0.48 and 0.53 V, with an offset of -34 to -12 nA.

## Effective capacitance while the pump runs

The model bench's pump measurement (the pump's block runs at tt in the loop bench's run folder) read 7.43 uA, an offset of -36.6 nA and a Cq of 14.6 fF against the 20.8 fF on the node. It reads the right node. Its free run lets vq climb from 0.40 to 0.51 V at about 38 mV/ns and divides the net current of the forced runs at 0.35 V by that slope. The running pump itself lowers the capacitance. The replica amplifier keeps x on vq, so the replica PMOS must also supply the charge of the Miller capacitor Cc (3 fF, through Rz) and of x's own gates as vq moves, and the source array, four times the replica, copies four times that current into vq. The pump thus puts about -4 Cc on vq, a negative capacitance set by a fixed capacitor rather than by vq.

design/qpump_cq.sp and design/qpump_cq_slow.sp sweep vq through an ammeter in both directions at the same speed with the detector driving the pump, and take the capacitance from the difference of the two currents at each level.

| Pump state, sweep speed | Effective capacitance at tt |
|---|---|
| held, 40 mV/ns, 0.33 to 0.53 V | 20.80 to 20.97 fF |
| running, 40 mV/ns, 0.33 to 0.53 V | 15.0 to 24.6 fF |
| running, 10 mV/ns, 0.40 to 0.46 V | 6.4 to 9.3 fF |
| running, 10 mV/ns, 0.40 to 0.46 V, Cc cut to 1.5 fF in a copy | 10.5 to 16.4 fF |

The slow sweep was also run at the other corners, where Cq is 24 fF (ss_hot) and 16 fF (ff_cold) with the corners' capacitor scale. With the pump running it gave 16.4, 16.2 and 27.4 fF at 0.40, 0.43 and 0.46 V at ss_hot, and 5.4, 4.8 and 5.1 fF at ff_cold. At ss_hot the 0.46 V figure is above the node's own 24.8 fF, which the copied charge alone does not explain, so that point is in doubt.

With the pump held the sweep agrees with design/qpump_vqload.sp. At 40 mV/ns less of Cc's charge reaches vq and the figure depends on vq. The likely reason is that the amplifier's 0.1 uA tails can move Cc by only about 33 mV/ns, so the replica slews. At 10 mV/ns the replica follows and the effective capacitance is 6 to 9 fF. Halving Cc in a copy of the netlist gave back 4.0 to 7.0 fF, around the 6 fF that four times the removed 1.5 fF predicts, which supports that path. The model bench's 14.6 fF is therefore the running pump's capacitance at its free run's speed, which is close to the 40 mV/ns sweep's 15.0 to 16.1 fF at 0.38 to 0.43 V, plus just under 1 fF that comes from the pump's net current rising by about 6% between the forced runs' 0.35 V and the free run's levels. The small-signal figure that sets the loop's settling near its end is smaller. With 7.5 fF, T Cq / (4 gain I) at the centre gain the model bench uses at tt (about 31 ps/V) gives 2.0 ns instead of 4.0 ns, below the plan's 3 ns. This is reckoned from the figures above and was not run. Neither the circuit nor the measurement was changed here, because the loop bench's run at tt (see "Closed loop that ran vq to the pump's high end") used both as they are. A replica branch at the full source current, or Cc moved off x, would shrink the copied charge. Neither was tried.

## Power

The overlap deck at tt gives the pump's own supply 37.6 to 37.7 uW over the 16 measured periods of each of its six runs (up and dn at 8 GHz with vq held at mid-rail, the input inverters included and the bias block not). The plan's budget for the pump is 0.05 mW, so the pump uses 75% of it. The drawn static currents (the two 8 uA sources, the references, the replica, the follower and the reset divider) add to about 28 uA, or 20 uW, which leaves roughly the rest to the input cells switching at 8 GHz. That split is reckoned from the drawn currents, not measured. The same run reproduced the null figures of the table above at tt (-0.14, -0.12 and -0.13%, shifts +0.02 and +0.01%, 7.38 uA).

Every run in this note simulates the schematic. Nothing is drawn or extracted.
