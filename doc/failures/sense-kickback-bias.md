# Comparator kickback biases the averages at the sampling edge

In the sense_path deck at tt the comparator swings inp by 88 mV peak to peak each cycle, and avg_qb (a duty_det output behind 16k of mux) follows by 1.4 mV. The node recovers during reset, so at the sampling edge it sits 0.67 mV (about one DAC step) above its period average (0.53 mV at ss_hot, 0.91 mV at ff_cold), while dac, at 18.75k and a few fF, recovers to within 0.04 mV. The average itself is right, so decisions keep their sign, but every reading of a duty_det or mon_xor output comes out about 0.1% of vdd high. mon_xor's output capacitor was raised to the 40 fF of duty_det so that both carry the same bias. The rest belongs to the comparator's kickback and is not fixed here.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
