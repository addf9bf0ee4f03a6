# Comparator offset from the SR latch load

The first cut drove the NAND SR latch straight from the StrongARM latch nodes. In design/strongarm_offset.sp at tt with dvt_sigma at 0, eight identical comparators reported offsets from -3.2 to +2.6 mV, and with 0.5 mV of input some of them decided low. The NAND input that a latch node drives loads it more or less depending on whether the other output holds its stack node at ground, so the previous decision acts as an offset of a few millivolts. Each latch node now drives a minimum inverter, and a second inverter restores the active-low set for the NAND pair. Both inverters start every decision in the same state, and the rerun gave all eight offsets within the 0.03 mV resolution of the search.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
