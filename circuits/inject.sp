* Tail injection pair
.subckt inject ck ckb injen tail_a tail_b vdd vss

* gate drive, parked high while injen is low
Npga1 ga ckb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two-fin NAND, the load each receiver leg is designed for
Npga2 ga injen vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds ga high when parked
Nnga1 ga ckb nga vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ clock device next to the output, so injen's device shields it from the supply
Nnga2 nga injen vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ series enable
Npgb1 gb ck vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npga1
Npgb2 gb injen vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npga2
Nngb1 gb ck ngb vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nnga1
Nngb2 ngb injen vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nnga2

* steering pair
Nsa tail_a ga src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ wide, so the pair switches fully with the tails only tens of mV up
Nsb tail_b gb src vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsa

* own tail source, so parking moves no mean current
Rref vdd ref {30k*res_scale}  $ about 11 uA into the reference diode; 50k left the lock range too narrow to pull in band 9 at tt
Nref ref ref vss vss nmos_lvt nfin=2 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference diode at the source's length
Nsrc src ref vss vss nmos_lvt nfin=16 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight times the diode, about 90 uA when saturated

* wire load
Cw_ga ga vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_nga nga vss {0.15f*wire_scale}
Cw_ngb ngb vss {0.15f*wire_scale}
Cw_src src vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
.ends inject
