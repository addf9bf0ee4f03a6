# Replica Miller current copied into vq

With the 50 fF Miller capacitor, design/qpump_hold.sp at tt drove vq up at 75 mV/ns with a 20 ps skew, where the forced-vq gain of 1.51 mV/ns per ps predicts 30 mV/ns, and vq ran on to 0.65 V. The replica node follows vq, so the Miller capacitor needs a current of Cc times the slope of vq, and only the replica PMOS can supply it. Npsrc shares its gate and copies that current into vq for half of each cycle, which lowers the effective Cq by Cc/2, below zero with 50 fF against 20 fF.

The replica amplifier now runs from tails of about 0.1 uA (1600 nm devices) with one-fin loads, so its gm is near 3 uS, and the Miller capacitor is 3 fF. The same run then gives +30.4 and -28.4 mV/ns, within 6% of the forced-vq gain. Note that the 3 fF on the replica node still adds this effect, which raises the free-running gain by a few percent over the forced-vq figure.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
