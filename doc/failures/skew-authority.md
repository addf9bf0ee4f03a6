# Skew range short of the 10 ps step

The closed-loop run presets the quadrature 10 ps off, and quad_step must be at least 9 ps. The injection holds the phase centres stiffly, so the starve skew's reach is small. Held ring runs at tt, band 9, 8 GHz (design/loop_behavioural.sp with the pump held) gave these I to Q rising-edge offsets at vq of 0.58 V and 0.15 V:

| Attempt | Skew pair tail | Injection reference | +offset | -offset |
|---|---|---|---|---|
| 1 | 8 uA against 2 uA fixed | 50 kohm | 6.8 ps | 5.8 ps |
| 2 | 16 uA against 2 uA fixed | 50 kohm | 7.8 ps | 6.2 ps |
| 3 | 16 uA against 2 uA fixed | 70 kohm (weaker injection) | 8.9 ps | 8.6 ps |
| 4 | 24 uA against 2 uA fixed | 70 kohm | 8.5 ps | 9.6 ps, barely locked |

The design kept attempt 2's skew, because weaker injection narrows the lock range that the ring rows need, and a fourth of the skew current bought little. The whole deck then showed that the 50 kohm injection could not pull in a band at tt, so the injection reference went to 30 kohm, which shrinks the skew's reach further. In the CI sign-off run at tt (benches/loop.py, schematic) the held I to Q offset moved from +0.38 ps at 0.35 V to +1.56 ps at 0.38 V, 39 ps/V, so the 10 ps preset asks for 0.62 V, beyond the pump's linear range.

The step row stays unmet and pending with its figure. A stage that is starved on both rails, so that the skew moves both edges of a stage together, is the next attempt.
