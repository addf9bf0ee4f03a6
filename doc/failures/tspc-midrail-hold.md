# Storage node held at mid-rail after power-up

With single-fin devices, tspc_div16 at ff_cold and 11 GHz found one bad toggle on the fourth stage: after the supply ramp its q sat at 0.13 V for a whole input cycle. The third stage's q was still at mid-level when the ramp ended, so the fourth stage's y never precharged, and its storage node d then floated at 0.36 V through the following low phase with nothing to pull it either way. The fix is Nn8, one NMOS fin gated by q in parallel with Nn4. While y is precharged it holds a low d, so a d near mid-rail is pulled to ground within the phase, and it adds no clk load. It conducts against Np4 only during the short overlap, as y falls, that Nn4 already has, and the clk-to-q delay grew by 1 ps.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
