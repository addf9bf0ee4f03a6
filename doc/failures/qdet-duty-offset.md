# Detector duty 0.9% high with a 1:1 output inverter

The first cut had one-fin, minimum-length devices in the output inverters. Run at tt in design/qdet_duty.sp with the pump switch gates as load, up and dn both showed 50.92% duty at exact quadrature, which is 1.15 ps of edge asymmetry against the 0.125 ps allowed. The AOI gates pull up through two series PMOS and so rise 1.2 ps slower than they fall, while the 1:1 inverter was balanced and did not cancel it. Lengthening the output inverter PMOS to 35 nm slows the rising edge of up and dn by the same amount, giving 50.003% at tt with the pump as load. The fix holds at tt only (see the corner figures in the detector results), because the two stages' rise-fall skews track differently with process and temperature.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
