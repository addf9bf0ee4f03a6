# Phase order lost at ff_cold with the band the new search picks

The CI run of commit 3527f23 gave phase_order 0 at ff_cold, which the CI runs of fa7f382 and earlier had met. The loop bench there printed duty 41.22 to 58.00% and no quad_error, because Q had two rising edges in one cycle of I. A design run of the loop bench at ff_cold on the same commit (`python3 benches/loop.py --corner ff_cold`, schematic) gave every figure of the CI run to the last digit.

## What changed

The model's calibration at 8 GHz picks the range and band that the loop bench runs at. With the band search of "Band search dropped a locked band" it picked range 2 band 6 at ff_cold, with the trims I 20/13 and Q 29/3, vq 0.3482 V and a time constant of 1.75 ns. The earlier logic, compiled from commit fa7f382 around the same parameter include and run on the same settle case, picked range 2 band 4 with nearly the same trims (I 20/13, Q 29/3, Ib 20/12, Qb 29/4) and vq 0.3528 V. The parameters, from that design run's schematic ring runs, give the ring free-running at 4.159, 4.030, 3.901 and 3.774 GHz in bands 4 to 7, with 5.24% of lock half-range and +1.22% of injection shift, so the model sees bands 4 to 7 all locked at 4 GHz. The search ends on the slowest locked band and keeps the middle one of the three it has counted, band 6. The earlier search ended on band 4.

## Runs

Each run is the loop bench's closed-loop deck at ff_cold from the design run above, changed only as the row says: the vq preset 0.3825 V (+5.96 ps on the ring bench's curve at range 2 band 5), vq released at 25.05 ns and held from 46.81 ns, figures read with the loop bench's own functions. Schematic.

| Run | locked, period ratio | quad_step | quad_error | duty | phase_order |
|---|---|---|---|---|---|
| band 6, as picked (the bench) | 0, +326,269 ppm | 6.65 ps | none, two Q edges in a cycle | 41.22 to 58.00% | 0 |
| band 5 | 0, +304,749 ppm | 6.84 ps | none, two Q edges in a cycle | 40.16 to 58.81% | 0 |
| band 4 | 0, -2,978 ppm | 7.48 ps | 1.75 ps (1.40 ps with vq held at 0.3492 V) | 50.09 to 51.95% | 1 |
| band 6 with the pump and detector of branch qpump-null-loop (6afcfaa) | 0, +218,835 ppm | 6.62 ps | none, no Q edge in one 2.4 ns cycle | 49.66 to 49.92% | 0 |
| band 6 with the earlier pump's Cq and Cd at 12.8 fF, four times drawn | 0, +15,336 ppm | 6.64 ps | 7.59 ps (15.98 ps with vq held at 0.4049 V) | 48.25 to 54.54% | 1 |

In every run vq first swings up after release, to 0.43 to 0.46 V within 2 ns, while the rising edges move from +6.6 ps to about +1 ps. At band 4 the ring slips once near 29 ns, relocks, and vq comes back to 0.35 V with the rising edges 1.4 ps off. At bands 5 and 6 the ring's period grows by 5 to 30% within 4 ns of release and never recovers, and vq walks on between 0.40 and 0.55 V. The ring bench gives the skew -2.43% of frequency at the pump's high end at ff_cold, so a swing of vq upward slows the ring. Band 4 runs 4% fast of the clock's half and has room for it. Bands 5 and 6 run 0.7% fast and 2.5% slow, so the same swing takes them out of lock.

## Cause

Phase order at ff_cold was met in the earlier runs only because the earlier search ended on the fastest band of the locked set. At ff_cold the loop's first swing after the bench's step slows the ring by more than the lock range leaves on the slow side of any band but the fastest. This is the same weakness as lock_every_corner at ff_cold: the skew's gain there (about 200 ps/V of rising edge and 2 to 3% of frequency at the pump's ends) turns the loop's swing into a move of the ring's frequency (design failure "Skew reach in the locked ring").

## Attempts

1. The band. Bands 4, 5 and 6 in the same deck: only band 4 keeps the order. Choosing the fastest locked band in the logic would restore the row at this corner only by the direction of the bench's step. A step of the other sign would swing vq down and favour the slow bands, so the band choice was not changed.
2. The pump and detector of branch qpump-null-loop, whose null does not move with the overlap of up and dn: the ring still loses lock at band 6, and stops for about 2 ns near 38 ns.
3. A slower loop at ff_cold, the earlier pump's Cq and Cd at four times their drawn 3.2 fF, which takes the time constant from the formula's 1.2 ns to about 4.7 ns. vq rose more slowly after release (0.41 V at 29 ns), the ring slipped once near 31 ns and relocked by 34 ns with the rising edges within 1 ps, and the order held through the window. From 36 ns vq climbed again with the rising edges moving later with it, and the ring left lock a second time near 46 ns, so locked stayed 0 with 7.59 ps of quadrature. A Cq four times larger would also move tt's time constant from the model's 7.45 ns to about 30 ns, past the plan's 12 ns, so it was not taken into the product. The climb after relock, vq and the edges moving the same way, is the behaviour the loop shows at tt with its sign reversed (loop-sign).

The row stays open in `signoff/pending` under ourquad:spec:phase_order. Restoring it needs the skew's frequency effect at ff_cold cut, or a loop whose swing after a step stays inside the lock range.
