# Replica loop oscillating at ff_cold

With the mirror-output replica amplifier and a 20 fF Miller capacitor with 100 kohm in series, design/qpump_slope.sp at ff_cold gave residual slopes that changed sign from one vq level to the next (-3.3 mV/ns at 0.35 V, +4.5 mV/ns at 0.45 V). The replica node swung 0.28 V peak to peak and vpg 0.2 V. The 32 array gates put about 10 fF on vpg, so the second pole sat near the unity-gain frequency at -40 °C, and the large series resistor added a zero below crossover and a third pole near it. A 50 fF capacitor with 20 kohm stopped the oscillation (0.5 mV peak to peak on the replica node at ff_cold), but it caused the fault described in "Replica Miller current copied into vq", and the loop is now stabilised by a lower amplifier gm instead.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
