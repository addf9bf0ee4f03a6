# Stalls at fast source edges at ff_cold

At ff_cold the bias start and the loaded bias settling stalled at their 10 ps largest step in every preparation of the model. In the CI run of commit ba2f521 both stopped at 37.3 ps, inside the 50 ps supply ramp ("Timestep too small", trouble with node en_mid), and were made again at 1 ps throughout, which took 553 s and 1,289 s of analysis against 94 s and 138 s at tt. With a 10 ps step the duty detector's deck stalled the same way at ff_cold, at 1.015 ns inside its 25 ps input step (trouble with node drive).

## Cause

The stall comes with a coarse step across a fast source edge at ff_cold and was not traced to one device. These design runs of the bias deck at ff_cold (schematic) narrowed it down:

- Started from the operating point with the supplies at their level and en low, the deck found no operating point. Gmin and source stepping failed, and every node of the bias and skew read NaN at the last iteration. Node en_mid is only the first node ngspice names.
- Without the skew block the operating point converged, and the run stalled at 2.027 ns, just after the enable's 20 ps edge, as the earlier runs with a 200 ps ramp had.
- A lone pair of enable inverters converged, and DC sweeps of drain and gate from -0.1 to 0.8 V at ff_cold, with source and body at ground, gave no NaN for nine of the fourteen transistor sizes in the bias and skew blocks.

The same decks run through at tt and ss_hot with 10 ps, and at ff_cold with 1 ps.

## Fix

The supply ramps, vq's ramp, the enable edge and the duty detector's input step are drawn with a point every picosecond, and the enable and the detector's step keep a point every picosecond for 100 ps after the edge ends. ngspice stops at every point of a source, so the step stays near 1 ps through those edges and at 10 ps everywhere else. The points lie on the straight edge, so the waves are unchanged. At ff_cold the bias start then ran through in 20 s and the loaded settling in 104 s of analysis (design runs of the block functions, schematic), against 219 s and 600 s with the rerun at 1 ps, and the figures matched the 1 ps run's: ring_rst fell 32.046 ns after en against 32.049 ns, and the slowest output settled in 11.712 ns as before. The duty detector's deck ran through in 1.2 s with a time scale of 0.64973, as at 1 ps.

A 20 ps largest step with the same points stalled again at ff_cold at 34.02 ns, as ring_rst falls, in both bias decks, so the bias decks keep 10 ps. A run that stalls is still made again at 1 ps.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
