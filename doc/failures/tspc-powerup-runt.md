# Runt edges after the supply ramp

The first divide-by-16 check at tt measured each stage's output period from its first mid-rail crossing after the supply ramp, and reported a 48% period error on the third stage at 8.8 GHz and 11 GHz. The waveforms showed that the ramp left the floating storage node d of a stage near mid-rail while its clock was low, so the first clock edge gave a runt of about 0.36 V on q and the next stage started with its own d part-way. Every stage toggled on every full clock edge after that, so the divider was right and the check was not. The check now takes input edges at 80% of the supply and samples each output just before the next input edge, and it requires a clean toggle from the first full edge after the ramp.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
