# Trim steps blurred by the time step

The first trim sweep of design/buf_trim.sp used the 1 ps maximum step. At ff_cold it reported steps between 0.35 and 0.48 ps in an irregular pattern, and one code of the falling trim moved the rising edge by 0.046 ps. Rerunning the first six codes with 0.25 ps and 0.5 ps steps gave 0.401 to 0.414 ps, so the spread was integration error in the crossing times and not the capacitor weights. The sweep now runs at 0.5 ps, which resolves a step to about 0.01 ps.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
