# Skew compensation tuned against the ring

The skew steers a quarter of each pair current into one stage's starve references and out of the other's, and adds back to both stages a common current that grows with the square of the steering, so the ring's mean delay holds. Stage delay turned out far more convex in the skew than 1/I, so the common current that holds the frequency was found by runs and not by the 1/I rule, and its shape near saturation mattered as much as its size.

Every run below is a schematic run of design/skew_free.sp (injection parked, band 4 unless stated, range code 0 unless stated). Skew variants were placed in the run folder in place of circuits/skew.sp. The frequency shift is taken against the same variant at mid-rail, and the I-to-Q figure is the free-running rising-edge spacing's deviation from a quarter period, averaged over the last 6 to 10 cycles with ourquad/measure.py.

## Attempts on the first cut of the double-starved ring (12-fin heads and tails), tt

| Attempt | Compensation | I-to-Q at the point | Frequency shift |
|---|---|---|---|
| plain differential skew (2-fin references, half the range current steered), band 8 | none | +22.4 / -20.0 ps | -9.7 / -0.9% |
| doublet, 1-fin units, a third of the steering, 2 stack pairs, band 8 | too much | +14.0 ps, saturated at 16 ps | +1.8%, +2.7% at saturation |
| doublet, 1-fin units, half the steering, 1 stack pair | too little | +13.7 ps | -3.8% |
| as above, 3 stack pairs | too much, and the added current cut the reach to 13.7 ps | +13.0 ps | +5.4% |
| as above, 2 stack pairs | close, but the stacks grow faster than needed near saturation | +12.2 ps, +17.6 ps | -1.2%, -0.3% |
| 2 stack pairs and a third pair at twice the length, head share of the skew trimmed | too much, and the trim cut the reach | +8.1 ps | +1.6% |

## Attempts on the ring with 48-fin heads and tails and a 0.125 uA range unit

With 1-fin output diodes at these currents, the references of the two stages sat 1.6 mV apart at mid-rail inside the ring (the stages' kickback rectified on a high-impedance diode), which put 3.8 ps of I-to-Q error there. Output diodes and every mirror unit went to 4 fins, the bias diode's own size, which removed it.

| Attempt, tt | I-to-Q | Frequency shift |
|---|---|---|
| plain differential skew | +19.3 / -18.6 ps at 20 mV, +37.6 ps at 40 mV | -4.5 / -3.5%, -13.2% |
| 4-fin units, a quarter of the steering, 4 stack pairs | +6.4 / -6.4 ps | +0.28 / +0.28% |
| 4-fin units, a quarter of the steering, 2 stack pairs | +12.9 / -13.0 ps | -0.50 / -0.56% |

The two-pair design was then run at the corners (tools/rundeck with design/skew_free.sp). Its compensation fell short at ff_cold:

| Corner, range 0 | I-to-Q at mid -/+ 40 mV | Frequency shift | At -/+ 0.25 V |
|---|---|---|---|
| tt | +17.5 / -16.5 ps | -0.86 / -0.69% | -1.35 / -1.75% |
| ss_hot | +16.7 / -13.1 ps | -0.45 / -0.16% | -0.77 / -0.56% |
| ff_cold | +15.3 / -15.6 ps | -1.69 / -1.82% | -2.74 / -3.60% |

A third stack pair, worth about +0.8% at 13 ps from the runs above, centres the corners, so circuits/skew.sp carries three. Its runs held the ring files at the same version as the two-pair corner runs:

| Corner, range | I-to-Q at mid -/+ 40 mV | Frequency shift | At -/+ 0.25 V |
|---|---|---|---|
| tt, 0 | +16.4 / -15.6 ps | +0.13 / +0.26% | +27.2 / -28.1 ps, +3.4 / +3.5% |
| ss_hot, 0 | +15.7 / -12.2 ps (mid-rail +1.9 ps) | +0.07 / +0.37% | +29.8 / -29.0 ps, +3.9 / +4.5% |
| ff_cold, 0 | +14.5 / -14.8 ps | -0.29 / -0.38% | +21.0 / -22.4 ps, +1.7 / +1.4% |
| tt, 7 | +1.8 / -1.9 ps | +0.73 / +0.71% | +3.1 / -3.5 ps, +4.7 / +5.0% |
| ss_hot, 7 | +1.2 / -1.3 ps | +0.37 / +0.37% | +2.4 / -2.8 ps, +3.7 / +4.1% |
| ff_cold, 7 | +2.2 / -2.2 ps | +0.99 / +0.94% | +3.3 / -3.7 ps, +4.7 / +4.9% |

## What is still unmet

At range 0 the frequency holds within 1% past 13 ps of I-to-Q at every corner. At range 7 it does not, and the reach itself is missing. The ring there gives only 3 to 4 ps of I-to-Q for the full steering, while the compensation, a ratio of the steering, still adds its full share of current. The cause is the stage at the range-7 current, where the starve devices no longer set the edges. The fix belongs to the stage (heads and tails that still limit at range 7, or a range carried more by the bands), and the compensation must then be checked again at range 7.

The duty of I and Q moves by about 0.3% for each ps of I-to-Q with every variant, the plain skew included, and trimming the head's share of the skew left that ratio unchanged. The skew gives the head and tail references the same fractional step, so this follows the ring, where the rising edges take most of the skew. At the 13 ps reach that is 3 to 5% of duty, against the architecture's expectation that the duty stays put.

The skew gain near mid-rail is 350 to 430 ps/V at range 0 and 30 to 55 ps/V at range 7, because the doublet works in weak inversion at these currents. The quadrature loop was sized for 39 ps/V, so its pump current or Cq must be set again from these figures.
