# Skew range short of the 10 ps step

The closed-loop run presets the quadrature 10 ps off, and quad_step must be at least 9 ps. The injection holds the phase centres stiffly, so the starve skew's reach is small. Held ring runs at tt, band 9, 8 GHz (design/loop_behavioural.sp with the pump held) gave these I to Q rising-edge offsets at vq of 0.58 V and 0.15 V:

| Attempt | Skew pair tail | Injection reference | +offset | -offset |
|---|---|---|---|---|
| 1 | 8 uA against 2 uA fixed | 50 kohm | 6.8 ps | 5.8 ps |
| 2 | 16 uA against 2 uA fixed | 50 kohm | 7.8 ps | 6.2 ps |
| 3 | 16 uA against 2 uA fixed | 70 kohm (weaker injection) | 8.9 ps | 8.6 ps |
| 4 | 24 uA against 2 uA fixed | 70 kohm | 8.5 ps | 9.6 ps, barely locked |

The design keeps attempt 2, because weaker injection narrows the lock range that the ring rows need, and a fourth of the skew current bought little. The step row stays unmet and pending with its figure. A stage that is starved on both rails, so the skew moves both edges, is the next attempt.
