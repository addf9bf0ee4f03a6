# Receiver bias still settling in the first bench

The first rx_bench run at tt gave a duty cycle of 53.5% on the true leg and 46.9% on the complement, with rise and fall delays of 7.5 ps and 11.8 ps, where the schematic should give near 50% and equal delays. The bench then drove each leg with a pulse that starts at its low or high level, so the operating point charged each coupling capacitor 0.2 V away from the leg's mean, and the self-bias loop (100 kΩ and 60 fF in that cut) was still pulling g back towards the trip point during the 8 ns run. The bench now starts both legs at mid-rail with a repeating PWL source, and the bias is within 4 mV of its final value after 1 ns. The settling itself is measured apart in rx_settle, where a 0.2 V offset comes within 2 mV in 55 ns at ss_hot.
