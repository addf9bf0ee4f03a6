* Quadrature charge pump
.subckt qpump up dn hold rst vq vref ibias vdd vss

* pump current reference
Nref vp ibias vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ an eighth of the range current from the 8-fin bias diode; the output arrays multiply it by four, so the pump gives half the range current
Npdio vp vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ PMOS diode for the copy and the amplifier tails
Npcpy vn vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as Npdio, hands the reference to the NMOS unit array

* NMOS reference array, two high and four wide
Nndio_t1 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_t2 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_t3 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_t4 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_b1 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_b2 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_b3 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array
Nndio_b4 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ unit of the sink array

* dn's sink and up's sink, half the range current each
Nsnka_t1 sna vn snka_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnka_t2 sna vn snka_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnka_t3 sna vn snka_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnka_t4 sna vn snka_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnka_b1 snka_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnka_b2 snka_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnka_b3 snka_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnka_b4 snka_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnkb_t1 snb vn snkb_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnkb_t2 snb vn snkb_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnkb_t3 snb vn snkb_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnkb_t4 snb vn snkb_m vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1; two high for output resistance
Nsnkb_b1 snkb_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnkb_b2 snkb_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnkb_b3 snkb_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1
Nsnkb_b4 snkb_m vn vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four-fin units at the reference's density, so the copy is 4:1

* sources into vq and into the dummy node, half the range current each, gates set by the replica loop
Nsrcq_t1 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t2 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t3 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t4 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t5 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t6 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t7 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t8 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t9 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t10 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t11 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t12 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t13 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t14 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t15 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_t16 srcq_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcq_b1 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b2 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b3 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b4 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b5 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b6 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b7 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b8 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b9 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b10 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b11 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b12 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b13 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b14 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b15 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcq_b16 spq vpg srcq_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_t1 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t2 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t3 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t4 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t5 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t6 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t7 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t8 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t9 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t10 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t11 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t12 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t13 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t14 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t15 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_t16 srcd_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 64 fins keep the knee low for headroom at the top of the range
Nsrcd_b1 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b2 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b3 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b4 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b5 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b6 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b7 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b8 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b9 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b10 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b11 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b12 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b13 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b14 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b15 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Nsrcd_b16 spd vpg srcd_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance

* true and complement of up and dn, the same cell for both
Ngup_an up_a up vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ input inverter, same load on up and dn
Ngup_ap up_a up vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ input inverter, same load on up and dn
Ngup_tn up_t up_a vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ true output
Ngup_tp up_t up_a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ true output
Ngup_cn up_c vdd up_a vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ pass gate, one stage of delay like the true output's inverter
Ngup_cp up_c vss up_a vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ pass gate, one stage of delay like the true output's inverter
Ngup_kcn up_c up_t vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngup_kcp up_c up_t vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngup_ktn up_t up_c vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngup_ktp up_t up_c vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngdn_an dn_a dn vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ input inverter, same load on up and dn
Ngdn_ap dn_a dn vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ input inverter, same load on up and dn
Ngdn_tn dn_t dn_a vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ true output
Ngdn_tp dn_t dn_a vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ true output
Ngdn_cn dn_c vdd dn_a vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ pass gate, one stage of delay like the true output's inverter
Ngdn_cp dn_c vss dn_a vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ pass gate, one stage of delay like the true output's inverter
Ngdn_kcn dn_c dn_t vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngdn_kcp dn_c dn_t vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngdn_ktn dn_t dn_c vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together
Ngdn_ktp dn_t dn_c vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ cross-coupled pair pulls the two crossings together

* A fixed source feeds vq and two sinks of the same current drain it, one while dn is high
* and one while up is low, so the charge a period is I times the up-minus-dn time whatever
* the time both are high or both low. Both sinks are steered by NMOS pairs from the same
* cell, so every delay in the cell and the switches enters both alike.

* source into vq
Ns1 m1 vss spq vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ always on, keeps the drop the replica's one-fin copy sees
Nh1 vq frozen m1 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ opens the vq path in hold and reset
Nb1 vd run spq vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes the source current while frozen
Nk1 vd run m1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds m1 at the dummy level while frozen, so Nh1 leaks nothing and m1 never floats

* source into the dummy node, the twin of the vq path
Ns2 m2 vss spd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of Ns1
Nh2 vd vss m2 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ always on, matches the drop of Nh1

* dn's sink, from vq while dn is high
Ns3 m3 dn_t sna vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins at the density of the replica's one-fin copy
Nh3 vq run m3 vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ opens the vq path in hold and reset
Ns4 m4 dn_c sna vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of Ns3 from the dummy node
Nh4 vd vdd m4 vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ always on, matches the drop of Nh3
Nb2 vd frozen sna vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes the sink current while frozen
Nk3 vd frozen m3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds m3 at the dummy level while frozen, so Nh3 leaks nothing and m3 never floats

* up's sink, from vq while up is low
Ns5 m5 up_c snb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Ns3
Nh5 vq run m5 vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nh3
Ns6 m6 up_t snb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Ns4
Nh6 vd vdd m6 vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nh4
Nb3 vd frozen snb vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nb2
Nk5 vd frozen m5 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nk3

* loop capacitor and dummy node
Cq vq vss {30f*cap_scale}  $ the replica's node charge reaches vq through the source array at once, which leaves 15.7 fF effective at tt in the loop bench's pump run, so 30 fF holds the time constant near 4.4 ns
Cd vd vss {30f*cap_scale}  $ equal to Cq, so the dummy node rides the switching ripple as vq does
Cvn vn vss {40f*cap_scale}  $ holds the sink gates against the kicks of their switching drains, which otherwise move both sinks with the overlap of up and dn

* replica branch at a quarter of the pump current, the output stage of the replica loop
Nprep_t1 prep_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_t2 prep_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_t3 prep_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_t4 prep_m vpg vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_b1 srp vpg prep_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_b2 srp vpg prep_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_b3 srp vpg prep_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nprep_b4 srp vpg prep_m vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the source array
Nrs1 mr1 vss srp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state quarter of Ns1
Nrh1 x vss mr1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state quarter of Nh1
Nrh3 x vdd mr3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state quarter of Nh3
Nrs3 mr3 vdd snr vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state quarter of Ns3
Nnrep_t1 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_t2 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_t3 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_t4 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_b1 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_b2 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_b3 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array
Nnrep_b4 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the sink array

* replica amplifier, x against vq, both input pairs so it works from 0.15 to 0.55 V
* Every pair drain sees a diode and the output is formed by mirrors only, so vpg can sit
* near 0.4 V whichever pair is conducting.
Nra_np ra_na x ra_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_nm ra_nb vq ra_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_nt ra_tn ibias vss vss nmos_lvt nfin=3 l=400n delvtrand={dvt_sigma*agauss(0,1,1)}  $ a quarter of the earlier 1600 nm, so the amplifier no longer slews and the replica follows vq while the loop settles
Nra_pp ra_pa x ra_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_pm ra_pb vq ra_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_pt ra_tp vp vdd vdd pmos_lvt nfin=3 l=400n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nra_nt
Nra_dna ra_na ra_na vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode load, one fin keeps its pole well above the loop's unity gain
Nra_dnb ra_nb ra_nb vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode load, one fin keeps its pole well above the loop's unity gain
Nra_dpa ra_pa ra_pa vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode load, one fin keeps its pole well above the loop's unity gain
Nra_dpb ra_pb ra_pb vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode load, one fin keeps its pole well above the loop's unity gain
Nra_fn ra_fn ra_nb vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the current of Nra_nm into a sink
Nra_fnd ra_fn ra_fn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the current of Nra_nm into a sink
Nra_fp ra_fp ra_pb vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the current of Nra_pm into a source
Nra_fpd ra_fp ra_fp vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ turns the current of Nra_pm into a source
Nra_on vpg ra_na vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ sources the current of Nra_np
Nra_ofp vpg ra_fp vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ sources the current of Nra_pm
Nra_op vpg ra_pa vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ sinks the current of Nra_pp
Nra_ofn vpg ra_fn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ sinks the current of Nra_nm
Cc vpg cz {3f*cap_scale}  $ small Miller capacitor, because the replica PMOS must supply its charge as x follows vq and the source array copies four times that current into vq, about -4 Cc on vq
Rz cz x {20k*res_scale}  $ near 1/gm of the replica PMOS, which moves the Miller zero far out

* dummy follower, vd tracks vq, both input pairs for the full range
Nfa_np fa_a vq fa_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_nm vd vd fa_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_nt fa_tn ibias vss vss nmos_lvt nfin=3 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three eighths of the range current, about 2.5 uA at tt
Nfa_pd fa_a fa_a vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail
Nfa_po vd fa_a vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail
Nfa_pp fa_b vq fa_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_pm vd vd fa_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_pta fa_tp vp vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 6 fins against Npdio's 2, matched to Nfa_nt's current
Nfa_ptb fa_tp vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nfa_pt
Nfa_nd fa_b fa_b vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail
Nfa_no vd fa_b vss vss nmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail

* hold and reset decode, run = not(hold or rst) as a mux so no stack node floats
Nholdb_p holdb hold vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size
Nholdb_n holdb hold vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size
Nrstb_p rstb rst vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size
Nrstb_n rstb rst vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size
Npass_n run holdb rstb vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes not(rst) while hold is low
Npass_p run hold rstb vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes not(rst) while hold is low
Nrun_off run hold vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ pulls run low while hold is high
Nfrz_p frozen run vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size
Nfrz_n frozen run vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static control, minimum size

* reset to mid-rail
Nrst_n vq rst vref vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twice minimum length cuts the off leakage that droops vq in hold
Nrst_p vq rstb vref vdd pmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twice minimum length cuts the off leakage that droops vq in hold

* wire loads
Cw_vp vp vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_ndio_m ndio_m vss {0.15f*wire_scale}
Cw_vpg vpg vss {0.15f*wire_scale}
Cw_snka_m snka_m vss {0.15f*wire_scale}
Cw_snkb_m snkb_m vss {0.15f*wire_scale}
Cw_srcq_m srcq_m vss {0.15f*wire_scale}
Cw_srcd_m srcd_m vss {0.15f*wire_scale}
Cw_spq spq vss {0.15f*wire_scale}
Cw_spd spd vss {0.15f*wire_scale}
Cw_sna sna vss {0.15f*wire_scale}
Cw_snb snb vss {0.15f*wire_scale}
Cw_m5 m5 vss {0.15f*wire_scale}
Cw_m6 m6 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_m4 m4 vss {0.15f*wire_scale}
Cw_vd vd vss {0.15f*wire_scale}
Cw_prep_m prep_m vss {0.15f*wire_scale}
Cw_srp srp vss {0.15f*wire_scale}
Cw_mr1 mr1 vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_mr3 mr3 vss {0.15f*wire_scale}
Cw_snr snr vss {0.15f*wire_scale}
Cw_nrep_m nrep_m vss {0.15f*wire_scale}
Cw_ra_na ra_na vss {0.15f*wire_scale}
Cw_ra_nb ra_nb vss {0.15f*wire_scale}
Cw_ra_pa ra_pa vss {0.15f*wire_scale}
Cw_ra_pb ra_pb vss {0.15f*wire_scale}
Cw_ra_fn ra_fn vss {0.15f*wire_scale}
Cw_ra_fp ra_fp vss {0.15f*wire_scale}
Cw_ra_tn ra_tn vss {0.15f*wire_scale}
Cw_ra_tp ra_tp vss {0.15f*wire_scale}
Cw_cz cz vss {0.15f*wire_scale}
Cw_fa_a fa_a vss {0.15f*wire_scale}
Cw_fa_b fa_b vss {0.15f*wire_scale}
Cw_fa_tn fa_tn vss {0.15f*wire_scale}
Cw_fa_tp fa_tp vss {0.15f*wire_scale}
Cw_up_a up_a vss {0.15f*wire_scale}
Cw_up_t up_t vss {0.15f*wire_scale}
Cw_up_c up_c vss {0.15f*wire_scale}
Cw_dn_a dn_a vss {0.15f*wire_scale}
Cw_dn_t dn_t vss {0.15f*wire_scale}
Cw_dn_c dn_c vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_frozen frozen vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}
.ends qpump
