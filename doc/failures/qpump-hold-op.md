# Operating point lost with the pump in hold

Once the benches started the pump in hold, the operating point at tt failed with "timestep too small". In hold the series node between Ns1 and Nh1 (and between Ns3 and Nh3) sat between two off devices whenever dn blocked its switch. Clamps (Nk1, Nk3) now tie those nodes to the dummy level while frozen, which also leaves Nh1 and Nh3 with no voltage across them. The operating point then failed again with vq forced to 0.15 V, where the series node of the NOR that decoded hold and rst was floating. The decode is now a pass gate for not(rst) and a pull-down for hold, so no node floats in any combination of hold and rst, and every forced level from 0.15 to 0.55 V converges.

Every run named in this note simulates the schematic; nothing is drawn or extracted.
