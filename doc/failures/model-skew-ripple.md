# Model skew that handed each stage one corner of the pump's ripple

The model's skew turns vq into the change of the I-to-Q spacing and of each ring node's duty, and the ring model reads that change once a quarter cycle as it schedules each stage's edges. Every cold start of the model at ff_cold ended in duty fail. The quadrature loop settled about 16 mV below mid-rail, I's average fell to 45.7% of the supply and Q's rose to 53.9%, and the duty search ran I's trims to their ends.

## Cause

The skew took vq as the pump model left it at its last switching event. The pump moves vq at every edge of the detector's outputs, so vq is a triangle at the ring's second harmonic, 55 mV from peak to peak at ff_cold (2.59 uA into 2.84 fF over a quarter of a 250 ps period). Stage A's edges are scheduled at one corner of the triangle and stage B's at the other. With a print of the vq each stage read, added to a copy of the model for one 8 GHz cold start at ff_cold, stage A read 0.2952 V and stage B 0.3506 V while the pump's mean was 0.3519 V. The skew's duty gain of about 107% per volt at ff_cold then took 7.8% off I's duty, against 1.7% at the mean vq.

The transistor skew cannot follow that triangle. In a block run of the bias, the skew and both stages held still as its load, a 20 mV step of vq reached 63% of its final change on the starve references in the times below (the skew block run of the model bench's design runs of commit 0190eee, schematic).

| Corner | vsna | vspa | vsnb | vspb |
|---|---|---|---|---|
| tt | 430 ps | 993 ps | 418 ps | 959 ps |
| ss_hot | 710 ps | 1,715 ps | 692 ps | 1,665 ps |
| ff_cold | 250 ps | 552 ps | 244 ps | 531 ps |

A 125 ps triangle reaches the stages about ten times smaller than it leaves the pump, and both stages see nearly the same vq.

## Fix

The model's skew now follows the mean of vq between pump events through a single pole at the mean of the four 63% times, which the model bench measures at its own corner (SKEW_RESPONSE_S, 394 ps at ff_cold and 1,196 ps at ss_hot). The skew's table is measured either side of mid-rail (the pump's ends and 30 mV either side), with the clock at twice the lock centre, and a small step whose phase is still moving at the end of its run is run three times longer. An end where the ring left lock holds the last locked point, because extending the small-step slope to the pump's end at ff_cold put stage B's edges past stage A's and raised 2,211 phase-order assertions in the 17.6 GHz case.

## Attempts

Every run below is a design run of the model bench (benches/model.py --corner ff_cold, in build/model-ff_cold), whose parameters come from schematic block and ring runs at ff_cold. Attempt 1 ran the code of commit 50c915c, attempts 3 and 4 ran working versions made between that commit and the next, and attempt 5 ran the code of commit 0190eee.

| Attempt | Change | Result |
|---|---|---|
| 1 | skew as a measured table either side of mid-rail, clock at twice the parked frequency | ring unlocked at -30 mV and at both pump ends; cold_start_us 6, every cold start in duty fail (I 45.7%, Q 53.9% after the loop settled) |
| 2 | attempt 1's parameters with the skew following vq through a 393 ps pole (model runs only, Icarus) | cold starts at 7.2, 8.0, 8.8 and 8.0978 GHz locked at 2.67, 2.44, 2.19 and 2.37 us; I's duty code -7, Q's -22 of the 28 the trims reach |
| 3 | skew table measured at the lock centre | the ring's phase was still moving at the end of the 32-cycle settle at both small steps (about 0.004 cycles each ring cycle), so the bench stopped with no skew gain |
| 4 | small steps rerun three times longer where unsettled | small steps locked; cold starts at 7.2, 8.0 and 8.0978 GHz and the retry case locked at 2.67, 2.44, 2.37 and 2.78 us; 8.8 GHz ended in duty fail with Q's trims at rise 31 and fall 2; 2,211 assertions failed in the 17.6 GHz case, where vq ran to the pump's end |
| 5 | unlocked pump ends hold the last locked point | cold starts at 7.2, 8.0 and 8.0978 GHz and the retry case locked at 2.67, 2.44, 2.37 and 2.78 us; 8.8 GHz still ended in duty fail with Q's trims at rise 31 and fall 2, so cold_start_us read 6; 0 assertions failed, out_of_range_flagged 2 |

## What stays open

At 8.8 GHz the clock period is 227 ps and the trims reach 28 codes of 0.408 ps, 5.0% of duty. Q's node duty at mid-rail was 52.8% at the 8 GHz state, and the skew moves it by about 90% per volt where the loop settles, so Q needs more than the trims reach. The duty the skew adds and the node duty the ring starts from both belong to the skew and stage, which are being redesigned. The model takes one node duty for every state, measured at the 8 GHz state, so the 8.8 GHz state's own node duty is not measured.

The trims' reach in the model was questioned after a buffer deck probing 14 codes gave 0.709 ps a code at ff_cold and 0.813 ps at tt. That figure was a slip in the fit, which kept the 8-code probe's divisor: the same deck with the fit divided by 14 gave 0.404 to 0.406 ps a code at ff_cold (design run, schematic), and 0.405 x 14 / 8 is 0.709.

## Trim bit weights

A design branch gave the model's buffer each trim bit's own weight, measured in one buffer block run that steps the rise and fall trims of all four buffers through the codes 16, 17, 18, 20, 24, 0, 31 and 2. At ff_cold the weights were binary to within the 1 ps time step's error in the crossing times (bit 0 0.381 to 0.465 ps, bit 4 6.44 to 6.60 ps), and their sum matched the measured delay at codes 31 and 2 within 0.14 ps. At the code where Q ran out at 8.8 GHz (rise 31, fall 2) they shorten Q's high time by 11.4 ps, 5.0% of the 227 ps period, as the linear step does, so the 8.8 GHz duty fail is not a trim that the model cuts short. It stays with the node duty and the skew's duty gain described above.

With the weights the model bench gave cold_start_us 2.885 at tt and 2.929 at ss_hot (design runs, schematic block and ring runs), against 2.838 and 2.856 with the linear step, and at ss_hot the falling weights overstated code 31 by about 7%. The branch's ff_cold run stopped in a ring operating point that the rail preset lost (design failure "Ring operating point lost with the outputs preset at the rails"). The weights are not in the product, because they did not change the ff_cold result and took margin from tt and ss_hot.
