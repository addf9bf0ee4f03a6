# Detector duty that held 50% at tt only

The detector's up and dn must each have 50% duty within 0.3% at exact quadrature at every corner. The AOI gates had pull-up branches of two parallel pairs in series, so the shared node between the pairs carried four drains while each pull-down node carried two, and the gates rose about 1.2 ps slower than they fell. A 35 nm PMOS in the output inverters slowed their rising edge to match. Length moves a PMOS differently from a stack over process and temperature, so that fix held at tt only.

The runs below drive the detector from inverter chains at exact quadrature and 4 GHz, load it with the new pump's input inverters, and read the duty of up over 16 pulses. dn read the same to within 0.001% in every run.

| Gates | tt | ss_hot | ff_cold |
|---|---|---|---|
| shared-node pull-up, 35 nm output PMOS (the earlier design) | 49.71% | 48.66% | no operating point |
| shared-node pull-up, 20 nm output PMOS | 50.94% | 50.76% | no operating point |
| shared-node pull-up with two-fin supply-end PMOS, 20 nm output PMOS | 48.24% | 46.60% | not run |
| two-high stacks on both networks, 20 nm output PMOS (now) | 50.19% | 49.75% | 50.21% |

With balanced one-fin inverters, the duty moved by only 0.18% between tt and ss_hot, against 1.05% with the 35 nm PMOS. Each gate now pulls up through two-high stacks on the complement phases (ib and qb low for i.q, i and q low for ib.qb in the up gate), each with its swapped twin, which mirrors the pull-down network. Every stack node carries two drains on both networks, and the gate and the inverter have about equal delays. The rising output then passes the gate's NMOS and the inverter's PMOS, the falling output the gate's PMOS and the inverter's NMOS, so a shift between NMOS and PMOS strength cancels between the two stages. The worst corner is ss_hot at 0.25% below 50%.

The pump now compares the up and dn times, so a duty excess that up and dn share no longer moves the loop's null. The detector's duty still sets the rising edges once the duty loop has made each phase 50%.

The first three rows come from copies of design/qdet_duty.sp cut to the zero-skew case and 3.2 ns, the earlier gates' from a copy that defined them in the deck. The last row comes from design/qdet_duty.sp as committed, run with tools/rundeck at each corner. That deck gives every node a 1 Gohm shunt (`rshunt=1e9`) at every corner, which is what lets the detector's stack nodes that sit between two off devices find an operating point at ff_cold, and it starts from that operating point, not from `uic`. A cut copy started with `uic` at ff_cold gave 50.21% as well. Over the same committed runs the detector drew 10.9, 9.7 and 12.7 uW at tt, ss_hot and ff_cold, against the plan's 0.05 mW for the detector. Every run here simulates the schematic. Nothing is drawn or extracted.
