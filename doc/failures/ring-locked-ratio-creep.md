# Locked ring runs read a positive period ratio

The ring bench judges each go/no-go run by the lock rule over its last 8 ring cycles, after a settle of 28 clock cycles, and makes a run that fails again with a 40-cycle settle. Over 8 ring cycles (about 2 ns) the rule's 100 ppm is 0.2 ps of phase movement against ck.

## Failure

In the design runs with the qdelay cells tied to the bias's references (commits 5aa281a and 9cdcd42, schematic), every locked run read a positive period ratio, +40 to +120 ppm, and at ff_cold 9 of the 20 go/no-go runs read +99 to +120 ppm after the 28-cycle settle and locked only when made again with 40 cycles.

## Cause

Two things move the ring's phase against ck at the end of the settle, both in the same direction.

The receivers start from the operating point with their coupled input (`g`, behind the 100 fF coupling capacitor) at the inverter's trip point. With the clock running it settles a few millivolts higher, through the 150 kohm feedback resistor with a time constant of about 7 ns. In a receiver run at ff_cold, `g` of the ckp leg rose from 0.3594 to 0.3647 V and that of the ckn leg from 0.3621 to 0.3647 V, and was within 0.1 mV after about 20 ns. While it creeps, ck's rising crossings come earlier every cycle, so ck's period read 45 ppm short at 5 ns and 7 ppm short at 14 ns, and the locked ring follows the moving edges. In a locked run of range 2 band 5 at 8.1967 GHz at ff_cold with no preset phase and a 100-cycle settle, the ratio over 8 ring cycles read +61 ppm at 5.5 ns (where the bench's 28-cycle window ends) and was still +16 ppm at 14 ns. With the receivers started at their settled level, the same run read -2 ppm at 5.5 ns and between -1 and +13 ppm after it. The bias and skew references moved by under 0.8 mV in the same run, all within the first 2 ns.

The second part is the ring's own approach to its locked phase after the preset start. It decays by about 0.73 a ring cycle, the pull-in rate that a lock range of ±5.6% gives, and at tt it still reads +30 to +60 ppm at the end of the 28-cycle settle. The first cycles from the preset leave the ring's phase 1.4 ps early against its settled phase, even with the clock placed at the predicted phase, and the run reads the same ratio whether it starts 7 ps early or at the predicted phase. Starting the bias's and the skew's references, the injection bias and the stage tails at their running levels did not change it either (range 4 band 8 at 7.2 GHz at tt: +33.1, +33.1 and +32.6 ppm). Its source was not found. The off band switches' floating capacitor nodes, whose level the ring's swing sets through the switches' junctions, are one candidate.

The locked runs' clock was also placed at the source, while the predicted phase is taken against ck, so every run started the receivers' delay (12 ps) early against its predicted phase.

## Fix

Each bench run now starts with two runs of the receivers alone, at 7.2 and 8.8 GHz, 48 ns each (1,920 instance-ns in all), and every ring deck starts each receiver's `g` by `.ic` at the mean of the last 16 clock cycles of those runs, interpolated in the deck's clock frequency. The two levels differ by 0.34 mV at ff_cold. The locked runs' clock is placed against ck, using the receivers' delay read from each state's parked run. The lock rule, the settle and the window are unchanged.

## Result

In the ring bench's design run at tt at commit 87e61d0 (schematic, 459 s of wall time on 4 workers), all 16 go/no-go runs locked after the 28-cycle settle, reading +26.7 to +57.7 ppm with 0.053 to 0.105 ps of drift against ck, and none was made again with the 40-cycle settle. The ratios still lean positive, so the second part of the cause stands, but every run is now at least 42 ppm inside the rule. The ring bench at ss_hot and ff_cold with this fix runs first in CI.
