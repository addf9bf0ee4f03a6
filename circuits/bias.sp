* Bias references
.subckt bias en vstarve ibias vref vdd vss

* enable
Npen enb en vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter for the enable
Nnen enb en vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter for the enable

* starve reference
Nswst rst enb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ supply switch, drops about 1 mV at 4 uA
Rst rst vstarve {85k*res_scale}  $ sets 4 uA with the diode near 0.35 V
Ndst vstarve vstarve vss vss nmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference diode the skew mirrors
Noffst vstarve enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns every mirror off when disabled
Cst vstarve vss {100f*cap_scale}  $ holds the reference against coupling from the mirrors

* pump reference
Nswpb rpb enb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ supply switch
Rpb rpb ibias {85k*res_scale}  $ sets 4 uA with the diode near 0.35 V
Ndpb ibias ibias vss vss nmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference diode the pump mirrors
Noffpb ibias enb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the pump off when disabled
Cpb ibias vss {100f*cap_scale}  $ holds the reference against pump switching

* mid-rail reference
Rvt vdd vref {250k*res_scale}  $ 1.4 uA divider
Rvb vref vss {250k*res_scale}  $ lower half, equal to the upper
Cvr vref vss {200f*cap_scale}  $ holds vref while the comparator samples it

* wire load
Cw_enb enb vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_rpb rpb vss {0.15f*wire_scale}
.ends bias
