# Replica loop that settled over several nanoseconds

In the first switching run (design/qpump_slope.sp at tt, vq forced to 0.35 V) the net current at exact quadrature was 153 nA, a residual slope of -7.7 mV/ns, equal to 6 ps of skew. A longer run showed the net current decaying with a time constant near 4 ns, so the replica loop was still settling from the static operating point. At mid-rail both input pairs of the two amplifiers were nearly off, because two-fin 40 nm pairs need 0.25 V of gate drive and the 100 nm tails need about 0.1 V more, which leaves almost nothing between the two pairs' ranges at 0.35 V. The pairs are now four-fin devices (0.21 V at 20 nm, 0.22 V at 30 nm), the Miller capacitor is 20 fF, and the bench holds the pump for its first 3 ns as the loop deck does. The residual at 4 to 8 ns fell to -0.035 mV/ns.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
