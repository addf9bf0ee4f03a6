# Quadrature loop with no null inside the pump's range

At tt the loop bench's closed run drives vq to the pump's low end, about 0.06 V, with the rising edges 5.37 ps off quadrature and duty 48.23 to 51.78% (CI runs of commits 3728823 and ba2f521, schematic). Either the loop settles at an end because its null lies outside the skew's reach, or it is positive feedback about a null inside the range.

## Run

A copy of the main line with up and dn exchanged at the pump's instance in circuits/ourquad.sp, and nothing else changed, ran the loop bench at tt (`python3 benches/loop.py --corner tt`, design run, schematic). It took the same state and trims from the model's calibration (range 4 band 5, I 18/14, Q 22/10, balance point 0.3286 V) and the same +10.17 ps step. vq went to the pump's high end, 0.643 V, with locked 1, quad_error 10.77 ps (10.78 ps held), duty 45.67 to 53.47% and model_settle_error 32.2%.

## Cause

With either sign the loop ends at an end of the pump's range, so at these trims the detector's reading keeps one sign over the whole range: the pulse-centre null is outside the skew's reach at tt. The skew's centre reach is about 1.8 ps over the range (the design review, section "Review of the repair work", finding 62). The duty that the model's trims leave on the transistors, and the detector's and pump's own offsets, move the centre null by more than that. On branch qpump-null-loop, whose pump and detector hold their nulls within 0.02% and 0.25% of duty, the null came inside the range near the model's balance point, but Q's centre there moves later as vq rises (about +9 ps/V, pump frozen and vq tied, schematic), against the model's fitted -31 ps/V. That loop is positive feedback and runs to the high end.

## Trims found on the transistors with the redesigned pump

`make loop-duty` at tt on branch qpump-null-loop (commit 910f65e, the pump and detector whose nulls hold within 0.02% and 0.25% of duty; design run, schematic) took range 4 band 5 and the model's trims I 19/13 and Q 21/11 with the balance point 0.3397 V. In the duty run the loop ran vq up to 0.5919 V, where the duty was I 53.08%, Q 46.19%, Ib 53.06% and Qb 46.19% (locked, +45 ppm). The trims found there were I 28/5 and Q 11/21. With them the closed run drove vq down to 0.117 V, where the duty reversed to I 44.73% and Q 55.82%, and the rising edges sat 15.12 ps off quadrature (15.12 ps with vq held at 0.118 V), locked at -7.8 ppm. The run took 4,610 s of wall time. The trims were found at one end of the range and the loop then settled at the other end, so the trims doubled the duty error they were meant to remove. This repeats the design review's run on the earlier pump (finding 47) with a larger swing, because the loop's sign on transistors at tt is positive.

## The loop's sign taken from the outputs

Held 50 mV either side of mid-rail, the outputs' pulse centres move +9.5 ps/V at tt and +15.5 ps/V at ss_hot, the opposite sign to the model's centre gain (the record "Loop held at mid-rail", section "Gains about mid-rail"). A copy of the main line with the pump and detector of branch qpump-null-loop and up and dn exchanged at the pump's instance in circuits/ourquad.sp (branch swap-trial, commit fc00f7f) ran the loop bench at tt (`python3 benches/loop.py --corner tt`, design run, schematic, whole deck from the bias operating point). With the model's trims I 19/13 and Q 21/11 and a +9.17 ps step from the balance point 0.3398 V, the loop settled vq at 0.369 V, inside the pump's range, locked (+0.3 ppm, 0.010 ps), with the rising edges 2.69 ps off quadrature (2.41 ps with vq held at 0.368 V), duty I 51.95% and Q 50.02%, and phase order kept. The settling did not reach 10% of the step in the window (24% at its end), so no time constant was fitted. The bench took 1,882 s of wall time.

This is the first run in which the loop finds a null inside the pump's range at tt. The quadrature left is the model's trims' duty error: I's duty is 1.93% above Q's, and at the centres' null the rising edges then sit about 1.25 ps per % apart (the design review, section "Review of the repair work", finding 50), 2.4 ps. With the trims found on the transistors at mid-rail (23/9 on every phase) the held deck is 0.100 ps off, and the loop's balance now sits 19 mV from mid-rail, where the trims found there should hold. That run, ss_hot and ff_cold with the exchanged sign, and the model's centre gain fitted at the outputs are not yet made.

## Fix

None yet. The loop's sign and the model's centre gain have to come from the transistor deck at each corner, with trims found on the transistors (loop-trims-transistor-duty), and the skew needs the centre reach that finding 62 asks for. The row stays open in `signoff/pending` as loop-sign, with quad_error, duty_low and duty_high.
