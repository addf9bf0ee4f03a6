# Detector bench that started with all four phases equal

The first cut of design/qdet_duty.sp started every phase source at 0 V, so at the operating point I, Q, Ib and Qb were all high. At ff_cold the operating point failed with "timestep too small", while tt and ss_hot ran. With all four inputs equal, several series nodes inside both AOI gates sit between two off devices, and at -40 °C their leakage is too small to define them. The bench now starts Ib and Qb as exact complements of I and Q, which is the only state the buffers can present.

Even from a legal state, one stack of each twin pair has its middle node between two off devices. At ff_cold the first Newton step then reports a singular matrix, which gmin stepping recovers but the runner rejects. The detector and pump decks therefore set `rshunt=1e12`, which puts 1 Tohm on every node and moves no figure by a measurable amount. Any deck that includes the detector at ff_cold needs the same option.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
