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

## Attempts on the stage with 32-fin inverters and the latch at the head and tail

On this stage the three-pair compensation overshoots at every range code. Free-running runs on the top netlist's ring (ourquad/ring.py's deck, injection parked, 3 ns, figures over the last 1.8 ns with ourquad/measure.py, tt, schematic, scripts and folders under build/loopfix/) gave the I-to-Q rising-edge change and the frequency change at vq of mid-rail -/+ 0.2 V, the pump's ends. The skew's sense is the corrected one (vq speeds stage A).

| Variant, tt | range 0 band 4 | range 4 band 6 | range 7 band 12 |
|---|---|---|---|
| quarter steering, 3 stack pairs | +0.6 / -6.9 ps, +10.8 / +8.9% | -1.5 / +0.7 ps, +8.3 / +8.5% | -2.2 / +2.2 ps, +7.2 / +7.8% |
| quarter steering, no compensation | -11.4 / +59.6 ps, -1.9 / -25.8% | -9.5 / +15.2 ps, -5.2 / -9.7% | -6.6 / +8.6 ps, -4.0 / -5.6% |
| quarter steering, 1 stack pair | -4.8 / +23.1 ps, +3.2 / -9.9% | -6.3 / +8.6 ps, -0.2 / -2.4% | -4.6 / +5.7 ps, +0.1 / -0.6% |
| quarter steering, 2 stack pairs | not run | -3.2 / +3.8 ps, +4.3 / +3.6% | -3.2 / +3.7 ps, +3.8 / +3.8% |
| three eighths steering, 2 stack pairs | -5.0 / +39.2 ps, +3.1 / -16.2% | -9.5 / +14.3 ps, -1.3 / -5.5% | -6.9 / +9.0 ps, -0.4 / -2.0% |

The range 0 figures come from about four cycles, and the ring there sat at 58% duty of I and 17 ps of I-to-Q error at mid-rail, so they are less settled than the others. The duty of I and Q moves by 2 to 10% at the pump's ends with every variant.

The variants with less compensation fail at ff_cold, range 0 band 4. With vq at mid-rail plus 0.2 V, stage B's references fall far enough that the ring drops into the common-mode state (stage A's outputs both near 0.57 V, stage B's near 0.22 V) and stops, with one stack pair and with three eighths steering and two pairs. Three pairs gave -7.1 / +4.7 ps with +13.1 / +2.3% there, and two pairs -11.4 / +22.3 ps with +8.3 / -11.5%. At ss_hot, range 7 band 8 (4.17 GHz), three eighths steering with two pairs moved I to Q by only -2.4 / +3.7 ps.

With three eighths steering and two pairs, skew() at tt, range 4 band 6 (locked at 7.85 GHz) gave +85.3 ps/V on the rising edges and -45.4 ps/V on the pulse centres. Neither end of the pump's span stayed locked in that run, nor in the same run with quarter steering and three pairs.

No variant holds the frequency within 1% over ±13 ps at every code, and the ones that come closer stop the ring at ff_cold. circuits/skew.sp therefore keeps quarter steering and three stack pairs, with only the sense corrected. Two pairs is the nearest candidate, but its lock at the pump's ends and its corners other than ff_cold range 0 were not run.

## One stack pair on the stage with 32-fin inverters, at every corner

With three pairs, the model bench at ss_hot (benches/model.py --corner ss_hot, schematic block and ring runs) measured a skew gain of -5.3 ps/V and a reach of only ±1.07 ps at range 6 band 7, with the ring +6.7 to +7.3% fast at the pump's ends. The 7.2 GHz cold start then failed its band search: once the quadrature loop was released, the detector's residual error drove vq to the pump's end, the ring left lock, the injection check rejected band 3 and then band 4, and band fail rose (the model's own trace of range, band, vq and frequency factor, read at 60 ns steps).

Free-running runs of ring.free_running on the top netlist's ring with one and two pairs (injection parked, vq at mid-rail and mid-rail -/+ 0.2 V, schematic; runs in a design folder outside the project) gave the frequency change at the pump's low and high ends:

| Pairs, corner | r0 b4 | r2 b8 | r4 b6 | r6 b6 | r7 b8 |
|---|---|---|---|---|---|
| 1, tt | +3.48 / -2.16% | +2.29 / -0.78% | +1.69 / +0.04% | +1.32 / +0.19% | +1.32 / +0.05% |
| 1, ss_hot | +2.32 / -0.76% | +1.67 / -0.03% | +1.20 / +0.50% | +0.98 / +0.44% | +1.01 / +0.23% |
| 1, ff_cold | +5.65 / -4.90% | +3.42 / -2.44% | +2.58 / -1.03% | +1.90 / -0.41% | +1.75 / -0.41% |
| 2, tt | +7.36 / +3.75% | +6.13 / +4.37% | +5.27 / +4.79% | +4.68 / +4.47% | +4.56 / +4.09% |
| 2, ss_hot | +5.72 / +4.17% | +5.10 / +4.35% | +4.40 / +4.54% | +3.89 / +4.03% | +3.76 / +3.59% |
| 2, ff_cold | +9.62 / +1.74% | +7.36 / +3.29% | +6.22 / +4.21% | +5.35 / +4.25% | +5.14 / +3.97% |

Each pair adds about 3.5% at the pump's ends. circuits/skew.sp now has one pair, which keeps the ring within 1.7% at the ranges that hold 7.2 to 8.8 GHz at tt and ss_hot, and within 3.4% at ff_cold, inside the lock half-range of 4.3 to 5.7% that the model bench measured. This is not the frequency-neutral skew that the plan asks for: the shift is still above 1% at the pump's ends, the low end runs fast and the high end slow at ff_cold, and the reach is not yet measured on this variant, so the skew-reach row stays pending.

### The one-pair skew at ff_cold, and two pairs

The one-pair skew that rescued ss_hot fails at ff_cold, where the ranges that hold 7.2 to 8.8 GHz are codes 1 to 3 and the ring runs on a small current. The model bench at ff_cold (benches/model.py --corner ff_cold, schematic block and ring runs) measured a rising-edge gain of +187.9 ps/V and a pulse-centre gain of -72.7 ps/V at range 2 band 5, with each phase's duty moving by about 100% per volt, against -5.3 ps/V and 2% per volt at ss_hot. Every cold start there ended with duty fail. A trace of the model at 8.0 GHz (the duty averages, vq and trims read every 20 ns) shows why: before the quadrature loop is released, I's average sits at 52.5% of the supply; once released, the loop settles vq about 16 mV below mid-rail to null the XOR's error, and I's average falls to 45.7% and Q's rises to 53.9%. The duty search then runs the trims to their ends (I at rise 1 and fall 31, Q at rise 29 and fall 4) and still leaves I at 49.4%, so duty fail rises. The ring bench at ff_cold found the ring out of lock 30 mV above mid-rail at range 2 band 5. The skew's gain therefore spans about 400:1 over the corners and range codes, and no number of compensation pairs fixes that; the steering needs to follow the stage's sensitivity, not a fixed fraction of the range current.

Two pairs were tried at all three corners in the model bench. At tt it gave +42.3 ps/V with a reach of +3.68 and -3.14 ps and the ring 4.8 to 5.3% fast at the pump's ends; at ss_hot a parked run (range 4 band 8) stopped with "timestep too small" in ngspice, and at ff_cold the pump block's operating point failed, so two pairs was not pursued. circuits/skew.sp keeps one pair.
