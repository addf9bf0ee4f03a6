# Quadrature delay cells short of reach with duty held

The qdelay cells must reach ±13 ps of I-to-Q pulse-centre spacing inside the pump's range while each output's duty moves by at most ±0.5%. At tt neither is met together. This note records the attempts.

Every run here is a design run of the actuator deck (ourquad/actuator.py: the ring at tt, range 4 band 5, locked to the 8 GHz clock, the skew, both cells, the buffers with their loads, the detector and the pump, vq forced at each level), schematic. Variants were made by editing the leaf cells' text in a run folder outside the committed tree (build/try/). The trims are 16/16 on every phase. "Reach" is the spacing at 0.15 and 0.55 V against that at 0.35 V. "Duty move" is the largest change of any phase's duty from its value at 0.35 V.

| Attempt | Cell | Skew | Reach low / high | Duty move | Cell A delay at 0.35 V |
|---|---|---|---|---|---|
| 1 | 8-fin head and tail against the skew's 8-fin reference (three times the range current), no output capacitor | NMOS pair only, 60 kohm | -4.1 / +2.7 ps | 0.3% | about 30 ps |
| 2 | 4-fin head and tail (2.5 times the range current), 1 fF on each output | NMOS and PMOS pairs, 60 kohm, unsteered share 3 range currents | -7.5 / +7.0 ps | 0.6% | 54 ps |
| 3 | 2-fin head and tail, no output capacitor | as 2 | -5.8 / +5.4 ps | 0.1% | 39 ps |
| 4 | as 2 | 30 kohm, unsteered share 2 range currents | -15.0 / +14.6 ps | 3.6%; the slowed cell's outputs no longer swing 80% of vdd at the ends | 56 ps |
| 5, committed | as 2 | 20 kohm, unsteered share 3 range currents | -10.9 / +10.6 ps | 0.78% | 53 ps |
| 6 | as 5, one NMOS inverter finger off | as 5 | -9.8 ps at the low end | 0.61% | 57 ps |
| 7 | as 5, 3-fin tail | as 5 | -18.5 ps at the low end | 18% | |
| 8 | as 5, 2-fin head and tail | as 5 | -13.5 ps at the low end | 6.2% | 66 ps |
| 9 | as 5, 2 fF on each output | as 5 | -11.6 ps at the low end | 4.8% | 66 ps |
| 10 | as 5, NMOS references at seven eighths of the PMOS ones | as 5 | -12.5 ps at the low end | 2.7%, the other way | 51 ps |

## Cause

The ring's nodes slew at about 4 mV/ps, so a cell that keeps its delay near T/6 is limited mostly by its input edge, and only about a third of its delay follows the starve current. At the skew's full 40% the cells then reach about ±11 ps. Slower cells (attempts 8 and 9) have more delay that follows the current, but their outputs' common mode then follows the balance of head and tail. The two share one head node and one tail node, so the weaker source sets its own edge and the other edge runs faster. As the current falls, the slowed cell's two outputs (I and Ib, or Q and Qb) shift together, and the buffers' fixed threshold turns the shift into duty. Attempt 10 shows that the duty move changes sign between a head/tail ratio of 1 and 7/8, so a balance found at tt would not hold over the corners and the 15 mV device mismatch.

## Open

A cell whose output common mode does not follow the head/tail balance (for example a latch at the rails with only the inverters starved, or separate head and tail sources per output) was not built.
