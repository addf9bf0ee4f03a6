# One .op per code trips the runner

The first rdac linearity deck ran 256 .op analyses with alter on the code sources. Every op needed gmin or source stepping on the BSIM-CMG devices, and in 6 to 29 of the 256 the stepping printed a singular-matrix warning, which the runner treats as a failure even though each op then converged (INL 0.005 step at tt either way). The deck now counts through the codes in one transient, 0.5 ns a code through logic inverters, and samples each code 20 ps before the next, after rdac_settle showed full settling within 0.3 ns.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
