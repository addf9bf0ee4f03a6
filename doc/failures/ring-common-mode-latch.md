# Ring held in a common-mode state

The first ring stage had its cross-coupled latch NMOS sourced at the shared tail, two fins against four-fin inverters. With the injection pair on the tails, the ring core run at tt (design/ring_core.sp, band 8) settled with both outputs of stage A at 0.18 V and both of stage B at 0.58 V and never oscillated.

The cause is the common-mode loop of a two-stage pseudo-differential ring, which has two inversions and so is itself a latch. The injection pair's extra pull-down put the inverter NMOS into triode at that state, so the latch's differential gain fell below one and the common-mode state was stable.

The fix sources the latch NMOS at vss, so the latch stays strong at either common-mode extreme and the differential mode always grows. Runs of design/ring_start.sp at tt then started from both latched states and from both common-mode states (with a 1 mV imbalance), at vq of 0.15 V and 0.55 V.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
