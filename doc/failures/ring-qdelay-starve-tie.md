# Ring deck with the qdelay cells on the ring's own references

The ring bench's deck holds the receivers, the injection, the bias, both stages and the two qdelay cells, each ring node loaded by the qdelay input it drives in the top and each qdelay output by one buffer input. The skew that sets the cells' starve in the top is not in the deck, so each cell's vsn and vsp are tied to the bias's vsn and vsp, the references that the stages also take.

## Failure

At tt, 6 of the 7 states that calibration keeps gave no Adler fit at 2% of detuning. The ring's phase against the clock still crept by about 0.0003 cycles a block at the end of the step, so it did not converge, and each fit was made again at 1% with windows half as long again. The 6 runs cost about 25,000 instance-ns, and the bench counted 122,074 against the plan's 120,000 (design run of `python3 benches/ring.py --corner tt --workers 1` at commit 5aa281a, schematic). At ff_cold 2 of the 10 Adler fits were made again in the same way (design run at commit 9cdcd42), and the bench counted 178,413, most of it in go/no-go runs made again with the 40-cycle settle, which the cells' tie does not explain (see the document "Simulation cost").

## Cause

The cells' heads and tails switch with the ring and kick the bias's references, which the stages share, so the ring's frequency settles slowly after each step of the clock. In the top the cells hang on the skew's own diode nodes, and the bias's references see only the skew's mirror gates. The tie also runs each cell at the range current, where the skew gives it about two and a half times that at balance.

Design runs of range 4 band 5 at tt (the state for 8 GHz, schematic), a parked run and one Adler run each with the centre held at -0.12%, compare the tie with the top's wiring:

| Cells' starve | Parked ring | Adler fit at 2% | Half range |
|---|---|---|---|
| bias's vsn and vsp (the bench) | 4.0535 GHz | does not converge, fitted at 1% | 5.25% |
| the skew as in the top, vq on the bias's vref | 4.0395 GHz | converges | 5.31% |
| heads and tails fully on (vsp at vss, vsn at vdd) | 4.0113 GHz | converges | 5.33% |

## Fix

None is in the bench. The skew as in the top is the faithful load, but the ring bench is kept free of the skew and vq, so that its figures do not depend on the quadrature actuator. Cells fully on take the coupling away, but they load the ring nodes with more Miller charge and slow the ring by 0.70% against the top's wiring, twice the tie's 0.35% the other way. The tie moves the half range by 0.06% of the centre, well inside the figures' margins, and the reruns stay in the count.

At ff_cold the same comparison could not be completed: with the skew as in the top the parked run of range 2 band 5 lost its operating point at every preset margin, and that case was not pursued.
