# Static current match that the dummy follower could not hold

The first matching bench (design/qpump_match.sp at tt) forced vq and held up or dn static, expecting the source and sink currents straight from the ammeter. With up held high the whole sink current goes to the dummy node, and with dn held high the whole source current does. The follower's tails are 2 uA, so it cannot hold the dummy node against that and vd moved 50 mV from vq, which took the replica with it. The currents then differed by 5 to 9% at the ends of the range for a reason that never occurs in operation, where the dummy node's mean current is near zero. Matching is now measured as the net current into a forced vq while the detector switches at exact quadrature (design/qpump_slope.sp), and the static deck is kept only for the leakage in hold.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
