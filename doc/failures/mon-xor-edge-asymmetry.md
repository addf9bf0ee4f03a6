# mon_xor duty error at exact quadrature

With one-fin switches throughout, the mon_symmetry deck read the XOR duty 0.51% low at exact quadrature at tt, five times the 0.1% target. Two causes added up. The XOR rises through a different mix of PMOS and NMOS paths than it falls, and R1 draws its current through a pass path whose PMOS side is weaker. After the move to local complements the error returned as -0.60% with one-fin inverters and switches, and it moved by up to 0.6% for each fin changed. Two-fin switches and local inverters of two NMOS and four PMOS fins bring every corner under 0.06% (0.021% tt, 0.060% ss_hot, 0.025% ff_cold), and R1 of 400k keeps the drive-resistance term small.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
