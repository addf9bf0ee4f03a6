* Bias references and starve range DAC
.subckt bias en kick g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vdd vss

* enable
Npen enb en vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter for the enable
Nnen enb en vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter for the enable

* ring reset, high from en's rise for the delay and while kick is high
* Holding both stages passes current through stage A's latch and inverter that no head or tail limits,
* so ring_rst stays low while en is low and the ring is unpowered.
Npdl rcs enb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ feeds the delay only while enabled, so it draws nothing when off
Rdl rcs dly {370k*res_scale}  $ with Cdl, crosses the Schmitt threshold about 50 ns after en rises at tt
Cdl dly vss {120f*cap_scale}  $ delay capacitor
Nndl dly enb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ empties the delay within a nanosecond when en falls
* A slow ramp into a plain inverter would let supply noise toggle ring_rst, so the input is a Schmitt trigger.
Nsp1 sp dly vdd vdd pmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ long, to keep the crowbar current small on the ramp
Nsp2 dlyb dly sp vdd pmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ stacked with Nsp1
Nsn2 dlyb dly sn vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsp2
Nsn1 sn dly vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsp1
Nsfn sn dlyb vdd vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ raises the upper threshold while the output is high
Nsfp sp dlyb vss vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ lowers the lower threshold while the output is low
Nkp1 kx kick vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ AOI of en and the delay, or kick, stacked PMOS at twice the NMOS
Nkp2 rstn en kx vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ en side of the parallel pair
Nkp3 rstn dlyb kx vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ delay side of the parallel pair
Nkn1 rstn kick vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ kick pull-down
Nkn2 rstn en ky vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ stacked with Nkn3, so twice the single pull-down
Nkn3 ky dlyb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ delay side of the stack
Nrop ring_rst rstn vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives both stages' switch gates and complements within tens of ps
Nron ring_rst rstn vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nrop

* range reference
Nswdr rdr enb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ supply switch
Rdr rdr nref {85k*res_scale}  $ sets 4 uA with the diode near 0.3 V
Ndrefa nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 32 fins at 4 uA, so a unit fin carries 0.125 uA
Ndrefb nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndrefc nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndrefd nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndrefe nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndreff nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndrefg nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Ndrefh nref nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Noffdr nref enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the DAC off when disabled
Cdr nref vss {50f*cap_scale}  $ holds the reference while units switch

* range units into the vsp diode, a thermometer of rising steps
Nbasea vsp nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ range 0 current, 18 units
Nbaseb vsp nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nbasec vsp nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nbased vsp nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nbasee vsp nref vss vss nmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw0 d0 g0 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu0 d0 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 4 units, range 1 at 1.222 times range 0
Nsw1 d1 g1 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu1a d1 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 5 units, range 2 at 1.227 times range 1
Nu1b d1 nref vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw2 d2 g2 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu2a d2 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 5 units, range 3 at 1.185 times range 2
Nu2b d2 nref vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw3 d3 g3 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu3a d3 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 7 units, range 4 at 1.219 times range 3
Nu3b d3 nref vss vss nmos_lvt nfin=3 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw4 d4 g4 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu4a d4 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 9 units, range 5 at 1.231 times range 4
Nu4b d4 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nu4c d4 nref vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw5 d5 g5 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu5a d5 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 10 units, range 6 at 1.208 times range 5
Nu5b d5 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nu5c d5 nref vss vss nmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsw6 d6 g6 vsp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit switch, a few mV at most
Nu6a d6 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 12 units, range 7 at 1.207 times range 6
Nu6b d6 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nu6c d6 nref vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger

* starve and injection references
Ndsp vsp vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ PMOS reference, the skew's diodes copy it
Noffsp vsp en vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the heads off when disabled
Nmsn vsn vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies the DAC current into the NMOS reference
Ndsn vsn vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NMOS reference at the tail's length
Noffsn vsn enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the tails off when disabled
Nminj vinj vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies the DAC current for the injection source
Ndinj vinj vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ injection reference at the source's length
Noffinj vinj enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the injection off when disabled
Csp vsp vdd {50f*cap_scale}  $ holds the reference against head ripple
Csn vsn vss {50f*cap_scale}  $ holds the reference against tail ripple
Cinj vinj vss {50f*cap_scale}  $ holds the reference against injection ripple

* pump reference, a copy of the range current
* The cells' gain falls as the range current rises, so a pump current in ratio to it holds the loop's time constant.
Nmpb ibias vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the range current, as the 4-fin PMOS reference carries it
Ndpba ibias ibias vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 8 fins, so a one-fin copy in the pump takes an eighth of the range current
Ndpbb ibias ibias vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ndpb
Noffpb ibias enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the pump off when disabled
Cpb ibias vss {100f*cap_scale}  $ holds the reference against pump switching

* mid-rail reference
Rvt vdd vref {250k*res_scale}  $ 1.4 uA divider
Rvb vref vss {250k*res_scale}  $ lower half, equal to the upper
Cvr vref vss {200f*cap_scale}  $ holds vref while the comparator samples it

* wire load
Cw_enb enb vss {0.15f*wire_scale}
Cw_rcs rcs vss {0.15f*wire_scale}
Cw_dly dly vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_dlyb dlyb vss {0.15f*wire_scale}
Cw_kx kx vss {0.15f*wire_scale}
Cw_ky ky vss {0.15f*wire_scale}
Cw_rstn rstn vss {0.15f*wire_scale}
Cw_rdr rdr vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
.ends bias
