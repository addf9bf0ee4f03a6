# mon_xor read half of a single phase's skew

The first mon_xor built each pair's XOR from the two phases and the two opposite phases (I with Q used Ib and Qb as the complements), behind a rotation mux. In the mon_symmetry deck at tt, delaying Q alone by 8/2048 of the period moved the I-Q reading by 4.04 steps instead of 8. An XOR that takes its complements from the opposite phases averages the I-Q and Ib-Qb spacings, so pairs 0 and 2 read the same and pair 0 reads the centre spacing that qdet already nulls. The block now inverts each phase locally and runs four symmetric XORs, one per pair, so a pair reads only its own edges (7.99 steps for 8 at tt). Because all four XORs always run, every input also sees the same load whatever the selection.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
