# Operating point lost with the trim capacitors

The first trim sweep at tt started each code from an operating point. ngspice printed "singular matrix" on the internal drain and thermal nodes of the trim capacitors, first while plain Newton failed and again during gmin stepping, and at one code the operating point failed altogether. The trim capacitors are PMOS devices whose source and drain both sit on a static code input, so they carry no DC current, and once the first Newton iterations on the buffer go far off, their internal nodes lose all conductance. A buffer without the capacitors needed gmin stepping too but printed no such warning. The buffer decks now start every run from a 50 ps supply ramp with `uic` and the averaging filters preset to mid-rail, so no operating point is taken. Note that a deck which takes an operating point with the buffer inside can still meet the warning whenever its plain Newton fails.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
