# Rail latch against a ring starved at both rails

Once the PMOS head joined the NMOS tail, the ring stage kept its cross-coupled latch at the rails. With ideal currents into the starve reference diodes (a characterisation variant of design/ring_span.sp, band 0, schematic), the ring had two ways to fail. With the latch at half the inverter (2 of 4 fins) it stopped at ff_cold below about 30 uA of head current, because the unstarved latch held the state against the starved inverter. With the latch at a quarter or an eighth of an 8-fin inverter it settled into a common-mode state at tt from 120 uA up, with both outputs of stage A near 0.6 V and both of stage B near 0.06 V, even when started from a differential preset.

The cause is that the two conditions pull against each other. A flip needs the starved inverter to overcome the rail latch, while leaving a common-mode state needs the latch to overcome the inverter on the opposite rail, and with both rails starved the same current sets both.

The latch is now sourced at the head and tail, so the range scales it with the inverters, and it is three quarters of the inverter. A latch of half the inverter at the head and tail stayed in the common-mode state that the operating point of design/ring_core.sp starts from. At three quarters, runs at every corner from 15 to 480 uA started from a common-mode preset with a 1 mV imbalance (schematic).

Every run named in this note simulates the schematic; nothing is drawn or extracted.
