* Tail injection pair
.subckt inject ck ckb injen vinj tail_a tail_b vdd vss

* enable complement
Npinv injenb injen vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter
Nninv injenb injen vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter

* gate drive, both gates low while injen is low
Npga1 pga injenb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ series enable next to the supply
Npga2 ga ckb pga vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two-fin NOR, the load each receiver leg is designed for
Nnga1 ga ckb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ clock pull-down
Nnga2 ga injenb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds ga low when parked
Npgb1 pgb injenb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npga1
Npgb2 gb ck pgb vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npga2
Nngb1 gb ck vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nnga1
Nngb2 gb injenb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nnga2

* steering pair
Nsaa tail_a ga src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ wide, so the pair switches fully with the tails only tens of mV up
Nsab tail_a ga src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsba tail_b gb src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsaa
Nsbb tail_b gb src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsrca src vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 18 fins against the 4-fin reference, 0.375 of a stage's head current
Nsrcb src vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsrcc src vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsrcd src vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nsrce src vinj vss vss nmos_lvt nfin=2 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger

* parked half currents
* While parked, each tail takes half the source current through its own device, so the
* mean stage currents do not move when injection starts and the tails stay apart.
Npka tail_a injenb pka vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ parking switch of stage A
Nhsaa pka vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half of the source
Nhsab pka vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nhsac pka vinj vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Npkb tail_b injenb pkb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ parking switch of stage B
Nhsba pkb vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half of the source
Nhsbb pkb vinj vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger
Nhsbc pkb vinj vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ next finger

* wire load
Cw_injenb injenb vss {0.15f*wire_scale}
Cw_pga pga vss {0.15f*wire_scale}
Cw_pgb pgb vss {0.15f*wire_scale}
Cw_ga ga vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_src src vss {0.15f*wire_scale}
Cw_pka pka vss {0.15f*wire_scale}
Cw_pkb pkb vss {0.15f*wire_scale}
.ends inject
