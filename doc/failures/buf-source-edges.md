# Ring-like source with slow edges

The first buffer benches fed the input through 1.5k and 14 fF from a four-fin inverter. design/buf_power.sp at tt then showed 89 ps edges between 20 and 80% of the rail and 48% duty at the input, where 40 ps and 50% were intended, because the inverter's own output resistance of about 3k added to the 1.5k. The source now has a 3:4 first inverter, a six-to-eight-fin second inverter and 8.5 fF, which gives 40 ps between 10 and 90% of a 0.57 V swing and 50.1% duty. The trim figures were taken again with this source.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
