# Starve that stopped limiting at the top range codes

The first both-rail stage had 16-fin inverters, a 12-fin latch and 5 fF of fixed capacitance on each output. At range 7 the starve devices no longer limited the edges. The ring's frequency rose only as the 0.3 to 0.5 power of the current there (a characterisation variant of design/ring_span.sp with ideal currents into the reference diodes, schematic), the ranges spanned 1.80:1 at ss_hot with injection parked, and the starve skew moved I to Q by only 3 to 4 ps at range 7 against 33 to 37 ps at range 0 (design/skew_free.sp, tt and ss_hot, schematic).

The inverters are now 32 fins and the latch 24, and the fixed capacitance is 2.5 fF, so the inverters can carry several times the range-7 current and the band capacitors still set most of the node capacitance. The ranges then span 2.5:1 at ss_hot and 2.9:1 at tt and ff_cold with the same DAC, and the DAC's top was brought down from 86 to 70 units.

The tail also carries the injection source's mean half, so with a tail equal to the head the falling edges were faster than the rising ones, and a starve skew moved the duty of I and Q by 4 to 5% at its reach (design/skew_free.sp, tt, schematic). The tail is now 39 fins against a 48-fin head and the injection source is 0.375 of the head current, so the two rails carry the same mean current. The duty against skew has not been run again on this stage. With a source of 0.29 of the head current, range 7 band 15 at ss_hot lost lock with the clock 4.5% above its centre (design/ring_span.sp, 12 ns go/no-go run, schematic), so the source was raised to 0.375.

Every run named in this note simulates the schematic; nothing is drawn or extracted.

## Starve authority of the stage with 32-fin inverters

A characterisation deck with ideal currents into 4-fin reference diodes (both rails, the injection pair parked, band 4 unless stated, tt, build/loopfix/starve.py, schematic) measured the frequency's exponent in the range current and the I-to-Q change when stage A's references rise and stage B's fall by the same fraction.

| Range current | Frequency | d ln f / d ln I | I-to-Q at ±10% | at ±25% |
|---|---|---|---|---|
| 2.25 uA (18 units of 0.125 uA) | 1.87 GHz | 0.75 | +32.8 ps | ring stopped |
| 4.9 uA (39 units) | 3.43 GHz | 0.70 | +8.8 ps | +32.8 ps, -17.5% |
| 8.75 uA (70 units) | 5.29 GHz | 0.65 | +3.6 ps | +12.4 ps, -8.9% |

At band 12 with the range-7 current of the bias as built (11.7 uA) the ring ran at 4.56 GHz and a symmetric ±25% moved I to Q by 10.3 ps with the frequency -6.3%. The skew's actual steering at its ends, +44% into one stage and -7% from the other after the compensation current, moved it by only 3.8 ps with +7.7%. The stage answers a cut in current far more than a rise, so the common current the compensation adds takes most of the reach at the top codes. The exponent changes little with the current, so the starve devices still set most of the delay at range 7, and the loss of reach there comes from the stage being nearer its device-limited edge when the current rises.

At 0.67 and 0.5 times the range-7 current (band 12) a symmetric ±25% gave 20.4 and 30.4 ps (6.9% and 8.3% of the period). A range DAC with a lower top would therefore help the reach, but it was not tried, and no change was made to the stage or the DAC, so design/ring_span.sp, design/ring_start.sp and the lock checks were not rerun.
