# mon_xor duty error at exact quadrature

With one-fin switches throughout, the mon_symmetry deck read the XOR duty 0.51% low at exact quadrature at tt, five times the 0.1% target. Two causes added up. The rising output is pulled mostly through PMOS and the falling output through NMOS, and R1 draws its current through a pass path whose PMOS side is weaker. After the move to local complements the same effect returned as -0.60% with one-fin inverters and switches. Two-fin switches and inverters with a 2:4 NMOS to PMOS ratio bring every corner under 0.06% (0.021% tt, 0.060% ss_hot, 0.025% ff_cold), and R1 of 400k keeps the drive-resistance term small.
