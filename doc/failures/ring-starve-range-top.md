# Starve that stopped limiting at the top range codes

The first both-rail stage had 16-fin inverters, a 12-fin latch and 5 fF of fixed capacitance on each output. At range 7 the starve devices no longer limited the edges. The ring's frequency rose only as the 0.3 to 0.5 power of the current there (a characterisation variant of design/ring_span.sp with ideal currents into the reference diodes, schematic), the ranges spanned 1.80:1 at ss_hot with injection parked, and the starve skew moved I to Q by only 3 to 4 ps at range 7 against 33 to 37 ps at range 0 (design/skew_free.sp, tt and ss_hot, schematic).

The inverters are now 32 fins and the latch 24, and the fixed capacitance is 2.5 fF, so the inverters can carry several times the range-7 current and the band capacitors still set most of the node capacitance. The ranges then span 2.5:1 at ss_hot and 2.9:1 at tt and ff_cold with the same DAC, and the DAC's top was brought down from 86 to 70 units.

The tail also carries the injection source's mean half, so with a tail equal to the head the falling edges were faster than the rising ones, and a starve skew moved the duty of I and Q by 4 to 5% at its reach (design/skew_free.sp, tt, schematic). The tail is now 39 fins against a 48-fin head and the injection source is 0.375 of the head current, so the two rails carry the same mean current. The duty against skew has not been run again on this stage. With a source of 0.29 of the head current, range 7 band 15 at ss_hot lost lock with the clock 4.5% above its centre (design/ring_span.sp, 12 ns go/no-go run, schematic), so the source was raised to 0.375.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
