# Trims that chase the loop's balance

The loop bench finds the trims by the duty loop's algorithm from the transistor duty at the XOR's balance, then again at the balance those trims give, until no duty code moves by more than one. At tt the codes did not converge in three rounds, and vq walked towards the pump's low end.

Each round runs the whole deck at range 4 band 5 with the loop running from the previous round's balance (mid-rail in the first round), 8 ns of settling after release in the first round and 4 ns in the others, and reads the duty and the mean vq over the last 16 cycles.

| Round | Trims run with | vq at the end | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16) | 0.3178 V, still falling 10 mV between the window's halves | 52.56, 52.35, 52.48, 52.29% | +41 ppm, 0.04 ps | -14, -13, -14, -13 |
| 2 | round 1's codes | 0.2504 V, falling 24 mV | 48.44, 50.56, 48.38, 50.50% | +818 ppm, 3.19 ps, not locked | -6, -16, -6, -16 |
| 3 | round 2's codes | 0.1419 V, falling 32 mV | 48.02, 51.01, 47.93, 50.93% | +234 ppm, 1.03 ps, not locked | +4, -22, +5, -21 |

With every whole-deck run started from the bias operating point, the ring let go at 1.5 ns and vq held only 3 ns for the ring's lock, round 1 took 17.0 ns and each later round 13.0 ns. The rounds gave the same walk (design run of `python3 benches/loop.py --corner tt --two-run --workers 2`, schematic).

| Round | Trims run with | vq at the end | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16) | 0.3246 V, falling 8 mV between the window's halves | 52.59, 52.37, 52.57, 52.37% | +39 ppm, 0.04 ps | -14, -13, -14, -13 |
| 2 | round 1's codes | 0.2773 V, falling 19 mV | 49.25, 50.19, 49.26, 50.20% | +338 ppm, 1.18 ps | -10, -15, -11, -15 |
| 3 | round 2's codes | 0.1899 V, falling 31 mV | 47.77, 50.92, 47.59, 50.93% | +720 ppm, 2.74 ps | +1, -20, +1, -20 |

## Cause

The ring's own duty at mid-rail is about 51% on every phase (fit runs with vq held, below), so round 1's equal codes move I and Q together and leave the detector's null where it was. Every later round changes I's and Q's codes by different amounts, because the skew has by then moved I's and Q's duty in opposite directions, and that difference moves the loop's null (design review finding 51), which takes vq further down, where the skew's duty effect is larger. The fit runs at tt (ring deck, vq held, 8 GHz, schematic) show the size of that effect: from 0.35 V to 0.25 V, I's duty falls from 51.07% to 47.70% and Q's rises from 51.07% to 52.87%, 3.4 and 1.8 points against the trims' 0.19% a code.

The rounds after the first also settle for only 4 ns, well under the loop's time constant at tt, so each round's balance is a point on the way and not a settled value. Longer rounds would cost about 15 minutes of wall time each at the measured 11 ms per instance-ns.

## Rounds with the exchanged pump

With the pump and detector whose null is the detector's and up and dn exchanged at the pump, the rounds converge at tt (design run of `python3 benches/loop.py --corner tt --two-run --workers 3` at commit 2a8c0b6, schematic). The balance stays near 0.365 V and rises by about 1 mV in each round's window, and round 3 moves no code by more than one.

| Round | Trims run with | vq at the end | Duty I, Q, Ib, Qb | Lock over the 16 cycles | Codes found (I, Q, Ib, Qb) |
|---|---|---|---|---|---|
| 1 | every code 0 (16/16) | 0.3621 V, rising 2.2 mV between the window's halves | 52.55, 52.48, 52.53, 52.47% | -29.7 ppm, 0.25 ps | -14, -14, -14, -14 |
| 2 | round 1's codes | 0.3643 V, rising 1.6 mV | 50.31, 49.54, 50.30, 49.55% | +77.3 ppm, 0.20 ps | -16, -12, -16, -12 |
| 3 | round 2's codes | 0.3654 V, rising 1.0 mV | 50.02, 49.81, 50.02, 49.82% | +64.4 ppm, 0.14 ps | -17, -11, -17, -12 |

Round 2 still moves I's and Q's codes by two in opposite directions, but the balance moves only 2.2 mV, so the skew's duty effect no longer carries vq away. The rounds were not run at ss_hot or ff_cold.

## Status

Converged at tt with the exchanged pump, and not run at ss_hot or ff_cold. The bench uses the last round's trims and says so in its log when a code still moves by more than one, and the settling run reckons its step from the nearer end of the locked span when the balance lies outside it. The convergence rests on the pump's null being independent of the outputs' overlap and on the detector's duty (findings 50 and 51), which the merged pump and detector address.

Every run named in this note is a design run of the loop bench's two-run form at tt (3 workers from rest, 2 workers from the bias operating point with the earlier pump, 3 workers with the exchanged pump), schematic. Nothing is drawn or extracted.
