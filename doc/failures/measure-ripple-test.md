# Ripple test without extra crossings

The first cut of the ripple crossing test added a 2 ps sine ripple to 60 ps edges and expected more crossings with the hysteresis turned off than with it on. In the known-answer run (test_ripple) both gave exactly eight rising crossings, because the ripple never took the waveform back below the level during the 2.6 ps that each ramp spends within the ripple band. The test now adds 30 mV of uniform noise from a fixed seed to 80 ps edges, which keeps the waveform in the band for several samples. The hysteresis of 35 mV exceeds the noise, so one crossing per edge is guaranteed with it, while twelve rising crossings are found without it.
