# Quadrature-limit cases that assumed the old model's residual

With the model rewritten for the qdelay cells (parameters from the model bench at commit b84713e, schematic block and ring runs), the logic bench on main failed monitor_fail, limit_quad_monitor_on and limit_quad_monitor_off. The logic and the model behaved as specified in all three. The stimulus had been sized against the old model.

## Cause

monitor_fail wrote LIMIT_QUAD = 8 before enable, which lay under the old model's quadrature error of about 1.2 ps. The new model settles at tt with readings of 3 -6 6 -5 (0.61 ps of centre error, about what the pump's offset current of 36 nA against 3.3 uA leaves through the detector), so no reading exceeded 8 and lock rose.

The limit_quad cases cleared the quadrature loop enable and stepped vq by 3 ps over the qdelay cells' centre gain (67.6 ps/V at tt) from where qhold froze it. Two things add to that step. The pump's offset leaves 0.61 ps of centre error in the same direction, and qhold rises at a fixed phase of the pump's ripple, at the top corner of the swing (0.3700 V against a mean of 0.3628 V), which adds 0.5 ps more. The first pass after the step read 3 -6 27 -34, the -34 exceeded the default limit of 32 and lock fell, as it must. The restart then reset vq and the loop settled again, so the readings printed after the two passes (6 -10 11 -9) showed almost none of the step.

## Fix

- monitor_fail writes a limit of 1, under every reading, and fails if no stored reading exceeds it.
- The limit_quad cases wait for qhold and for two monitor passes at the held vq, then step vq from the centre error those readings show to 3 ps of centre error. At tt the held readings were 7 -10 11 -9 (1.13 ps), vq was stepped 27.7 mV, and the two passes after it read 23 -26 25 -25 (3.02 ps), under the default limit.
- quad_loop_off compared the held vq with the swing of the completed cycles exactly. At the ss_hot parameters the frozen corner, from the cycle in progress, lay a fraction of a microvolt above that swing, so the check now allows 0.1 mV.

These were measured by design runs of benches/logic.py at commit 0e12b80 (model, tt parameters, and the ss_hot and ff_cold parameters for quad_loop_off).

## What is left

With the quadrature loop disabled, vq is held at the top of its ripple at every corner: 7.2 mV above the mean at tt, 6.5 mV at ss_hot and 9.2 mV at ff_cold, about 0.5 ps of centre error at tt. The held readings were 7 -10 11 -9 at tt, -1 -1 3 -2 at ss_hot and 13 -13 13 -15 at ff_cold (1.7 ps). Holding on an edge at the ripple's mean, or filtering vq before the cells, would remove it. Whether the transistor pump holds at the same corner has not been run.
