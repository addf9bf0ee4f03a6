# Loop that rang through the pump's replica

With the qdelay cells after the ring, the closed loop at tt settled from its 10 ps preset with overshoot. In the loop bench's design run at tt at commit 87e61d0 (schematic), vq went from its 0.189 V preset through the balance at about 17 ns, on to 0.406 V at 20 ns, back to 0.318 V at 28 ns and up to 0.367 V at 35 ns, so the I-to-Q spacing swung +3.7, -2.1 and +1.2 ps about its null, a damping ratio near 0.2. The spacing followed the qdelay cells' curve at every cycle (66 ps/V times vq's distance from the balance, within 0.2 ps), so the lag was not in the skew or the cells. I's edge followed cell A's delay against ck, so over the 64-cycle window it drifted 1.216 ps against the 1 ps that the lock rule allows, and the run read locked = 0 with quad_error 0.199 ps and model_settle_error 38.9% (transistors 3.19 ns against the model's 4.43 ns).

## Cause

The pump's source array takes its gate from the replica amplifier, which holds the replica node x at vq. For x to follow a moving vq, the replica's source and sink must differ by the node's capacitance times the slope, so vpg moves, and the array copies four times that difference into vq. With the amplifier's tails at about 0.1 uA it slewed while vq ran at 30 to 40 mV/ns, so x fell behind vq and the amplifier kept charging vpg after the detector had reached its null, which carried vq on. design/qpump_momentum.sp, which drives the detector with a 5 ps skew for 6.7 ns and then in quadrature, showed x 29 mV behind vq when the skew ended and vq running on by 66 mV at tt (44 mV at ss_hot and 43 mV at ff_cold).

## Fix

The amplifier's tails are 400 nm long instead of 1600 nm, so it no longer slews and x follows vq within about 1 to 5 mV in the same deck at every corner (carry-on 14, 13 and 6 mV at tt, ss_hot and ff_cold, most of it the pump's static offset at the low end of its range). The copied charge then reaches vq at once, as a capacitance of about -14 fF, which left about 9 fF effective at tt in the same deck with 20 fF, so Cq and the dummy node's capacitor go from 20 to 30 fF. The loop bench's pump run then reads 15.7 fF effective at tt. A 160 nm tail followed vq no better at tt, and with it and with 400 nm the replica loop showed no oscillation at ff_cold, where an earlier, faster amplifier had oscillated (design failure "Replica loop oscillating at ff_cold").

## Result

In the loop bench's design run at tt with the fix (schematic, 1,809 s on 3 workers), vq rose from the preset to 0.348 V by 40 ns without overshoot, and the run read locked = 1 (-1.4 ppm, 0.102 ps of drift), quad_step 10.52 ps, quad_error 0.055 ps (0.128 ps with vq held), duty 49.76 to 49.78%, power 0.417 mW and model_settle_error 6.4% (transistors 4.60 ns, model 4.89 ns). ss_hot and ff_cold run first in CI.
