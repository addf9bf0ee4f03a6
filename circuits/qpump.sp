* Quadrature charge pump
.subckt qpump up dn hold rst vq ibias vdd vss

* pump current reference
Nref vp ibias vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ sets the pump current, 2 uA a fin against the 4 uA bias diode
Npdio vp vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ PMOS diode for the copy and the amplifier tails
Npcpy vn vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as Npdio, hands the reference to the NMOS unit array

* NMOS unit array, two high and four wide
Nndio_t1 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_t2 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_t3 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_t4 vn vn ndio_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_b1 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_b2 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_b3 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1
Nndio_b4 ndio_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same unit array as the sink, so the copy is 1:1

* sink
Nnsnk_t1 sn vn nsnk_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_t2 sn vn nsnk_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_t3 sn vn nsnk_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_t4 sn vn nsnk_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_b1 nsnk_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_b2 nsnk_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_b3 nsnk_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets
Nnsnk_b4 nsnk_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance, eight units of 0.5 uA for a low knee and averaged offsets

* source, gate set by the replica loop
Npsrc_t1 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t2 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t3 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t4 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t5 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t6 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t7 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_t8 psrc_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight wide at 0.25 uA a unit keeps the knee low for headroom at the top of the range
Npsrc_b1 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b2 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b3 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b4 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b5 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b6 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b7 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance
Npsrc_b8 sp vpg psrc_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two high for output resistance

* source steering
Ns1 m1 dn sp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin keeps the charge on sp small, and with Ns2 it steers at the up-dn crossing
Nh1 vq frozen m1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ opens the vq path in hold and reset, and shields vq from the dn edge
Ns2 m2 up sp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of Ns1 into the dummy node
Nh2 vd vss m2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ always on, matches the drop of Nh1
Nb1 vd run sp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes the source current while frozen
Nk1 vd run m1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds m1 at the dummy level while frozen, so Nh1 leaks nothing and m1 never floats

* sink steering
Ns3 m3 dn sn vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin keeps the charge on sn small, and with Ns4 it steers at the up-dn crossing
Nh3 vq run m3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ opens the vq path in hold and reset, and shields vq from the dn edge
Ns4 m4 up sn vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of Ns3 from the dummy node
Nh4 vd vdd m4 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ always on, matches the drop of Nh3
Nb2 vd frozen sn vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes the sink current while frozen
Nk3 vd frozen m3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds m3 at the dummy level while frozen, so Nh3 leaks nothing and m3 never floats

* loop capacitor and dummy node
Cq vq vss {3.2f*cap_scale}  $ 2 uA into 3.2 fF at 25 ps/V of pulse-centre skew gain (tt, the 8 GHz state) gives a time constant near 4 ns
Cd vd vss {3.2f*cap_scale}  $ equal to Cq, so the dummy node rides the switching ripple as vq does

* replica branch, the output stage of the replica loop
Nprep_t1 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t2 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t3 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t4 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t5 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t6 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t7 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_t8 prep_m vpg vdd vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b1 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b2 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b3 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b4 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b5 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b6 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b7 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nprep_b8 srp vpg prep_m vdd pmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the source array
Nrs1 mr1 vss srp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state copy of Ns1
Nrh1 x vss mr1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state copy of Nh1
Nrh3 x vdd mr3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state copy of Nh3
Nrs3 mr3 vdd snr vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ on-state copy of Ns3
Nnrep_t1 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_t2 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_t3 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_t4 snr vn nrep_m vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_b1 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_b2 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_b3 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array
Nnrep_b4 nrep_m vn vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of the sink array

* replica amplifier, x against vq, both input pairs so it works from 0.15 to 0.55 V
* Every pair drain sees a diode and the output is formed by mirrors only, so vpg can sit
* near 0.4 V whichever pair is conducting.
Nra_np ra_na x ra_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_nm ra_nb vq ra_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_nt ra_tn ibias vss vss nmos_lvt nfin=1 l=1600n delvtrand={dvt_sigma*agauss(0,1,1)}  $ long tail for about 0.1 uA, which keeps the amplifier's gm near 3 uS
Nra_pp ra_pa x ra_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_pm ra_pb vq ra_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nra_pt ra_tp vp vdd vdd pmos_lvt nfin=1 l=1600n delvtrand={dvt_sigma*agauss(0,1,1)}  $ long tail for about 0.1 uA, which keeps the amplifier's gm near 3 uS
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
Cc vpg cz {3f*cap_scale}  $ small Miller capacitor, because the replica PMOS must supply its charge as x follows vq and Npsrc copies that current into vq
Rz cz x {20k*res_scale}  $ near 1/gm of the replica PMOS, which moves the Miller zero far out

* dummy follower, vd tracks vq, both input pairs for the full range
Nfa_np fa_a vq fa_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_nm vd vd fa_tn vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_nt fa_tn ibias vss vss nmos_lvt nfin=1 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 2 uA tail from the bias diode
Nfa_pd fa_a fa_a vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail
Nfa_po vd fa_a vdd vdd pmos_lvt nfin=4 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four long fins keep the mirror out of its knee with the output 0.15 V from a rail
Nfa_pp fa_b vq fa_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_pm vd vd fa_tp vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins near 0.22 V of gate drive, so the pair still conducts at mid-rail
Nfa_pt fa_tp vp vdd vdd pmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 2 uA tail, a copy of Npdio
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
Rmid_t vdd vmid {200k*res_scale}  $ 1.75 uA divider, 100k source for a 2 ns reset of Cq
Rmid_b vmid vss {200k*res_scale}  $ equal to Rmid_t for mid-rail
Nrst_n vq rst vmid vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twice minimum length cuts the off leakage that droops vq in hold
Nrst_p vq rstb vmid vdd pmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twice minimum length cuts the off leakage that droops vq in hold

* wire loads
Cw_vp vp vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
Cw_ndio_m ndio_m vss {0.15f*wire_scale}
Cw_nsnk_m nsnk_m vss {0.15f*wire_scale}
Cw_psrc_m psrc_m vss {0.15f*wire_scale}
Cw_vpg vpg vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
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
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_frozen frozen vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_vmid vmid vss {0.15f*wire_scale}
.ends qpump
