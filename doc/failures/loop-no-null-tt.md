# Quadrature loop with no null inside the pump's range

At tt the loop bench's closed run drives vq to the pump's low end, about 0.06 V, with the rising edges 5.37 ps off quadrature and duty 48.23 to 51.78% (CI runs of commits 3728823 and ba2f521, schematic). Either the loop settles at an end because its null lies outside the skew's reach, or it is positive feedback about a null inside the range.

## Run

A copy of the main line with up and dn exchanged at the pump's instance in circuits/ourquad.sp, and nothing else changed, ran the loop bench at tt (`python3 benches/loop.py --corner tt`, design run, schematic). It took the same state and trims from the model's calibration (range 4 band 5, I 18/14, Q 22/10, balance point 0.3286 V) and the same +10.17 ps step. vq went to the pump's high end, 0.643 V, with locked 1, quad_error 10.77 ps (10.78 ps held), duty 45.67 to 53.47% and model_settle_error 32.2%.

## Cause

With either sign the loop ends at an end of the pump's range, so at these trims the detector's reading keeps one sign over the whole range: the pulse-centre null is outside the skew's reach at tt. The skew's centre reach is about 1.8 ps over the range (the design review, section "Review of the repair work", finding 62). The duty that the model's trims leave on the transistors, and the detector's and pump's own offsets, move the centre null by more than that. On branch qpump-null-loop, whose pump and detector hold their nulls within 0.02% and 0.25% of duty, the null came inside the range near the model's balance point, but Q's centre there moves later as vq rises (about +9 ps/V, pump frozen and vq tied, schematic), against the model's fitted -31 ps/V. That loop is positive feedback and runs to the high end.

## Fix

None yet. The loop's sign and the model's centre gain have to come from the transistor deck at each corner, with trims found on the transistors (loop-trims-transistor-duty), and the skew needs the centre reach that finding 62 asks for. The row stays open in `signoff/pending` as loop-sign, with quad_error, duty_low and duty_high.
