* Monitor XOR of one adjacent phase pair, averaged
.subckt mon_xor i q ib qb s0 s1 out vdd vss

* select complements
Ns0_bar_n s0_bar s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Ns0_bar_p s0_bar s0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Ns1_bar_n s1_bar s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as s0
Ns1_bar_p s1_bar s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as s0

* pair decode, NOR2
Npair0_na pair0 s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Npair0_nb pair0 s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npair0_pa pair0_stack s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two in series are slow but the line is static
Npair0_pb pair0 s0 pair0_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npair0_bar_n pair0_bar pair0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ complement for the PMOS gates
Npair0_bar_p pair0_bar pair0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npair1_na pair1 s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair1_nb pair1 s0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair1_pa pair1_stack s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair1_pb pair1 s0_bar pair1_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair1_bar_n pair1_bar pair1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair1_bar_p pair1_bar pair1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_na pair2 s1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_nb pair2 s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_pa pair2_stack s1_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_pb pair2 s0 pair2_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_bar_n pair2_bar pair2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair2_bar_p pair2_bar pair2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_na pair3 s1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_nb pair3 s0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_pa pair3_stack s1_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_pb pair3 s0_bar pair3_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_bar_n pair3_bar pair3 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0
Npair3_bar_p pair3_bar pair3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair0

* rotation mux
* Pair k puts phase k on first, the next phase on second and the opposite phases on the bars.
* Every phase always drives exactly one role through one switch, whatever the selection.
Nm_first_i_n i pair0 first vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins, about 2.6k at the rails
Nm_first_i_p i pair0_bar first vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins, twice the NMOS, which centres the XOR's rising edges on its falling ones at every corner
Nm_first_q_n q pair1 first vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_q_p q pair1_bar first vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_ib_n ib pair2 first vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_ib_p ib pair2_bar first vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_qb_n qb pair3 first vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_qb_p qb pair3_bar first vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_i_n i pair3 second vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_i_p i pair3_bar second vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_q_n q pair0 second vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_q_p q pair0_bar second vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_ib_n ib pair1 second vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_ib_p ib pair1_bar second vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_qb_n qb pair2 second vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_qb_p qb pair2_bar second vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_i_n i pair2 first_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_i_p i pair2_bar first_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_q_n q pair3 first_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_q_p q pair3_bar first_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_ib_n ib pair0 first_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_ib_p ib pair0_bar first_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_qb_n qb pair1 first_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_first_bar_qb_p qb pair1_bar first_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_i_n i pair1 second_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_i_p i pair1_bar second_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_q_n q pair2 second_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_q_p q pair2_bar second_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_ib_n ib pair3 second_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_ib_p ib pair3_bar second_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_qb_n qb pair0 second_bar vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch
Nm_second_bar_qb_p qb pair0_bar second_bar vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the first mux switch

* symmetric XOR
* Each role is the data of one switch and the gate of one NMOS and one PMOS, and a rising output
* through one switch mirrors a falling output through another.
Nx_first_n first second_bar product vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins, passes first while second is low
Nx_first_p first second product vdd pmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three fins match the NMOS at the rails
Nx_first_bar_n first_bar second product vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes first_bar while second is high
Nx_first_bar_p first_bar second_bar product vdd pmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x_first
Nx_second_n second first_bar product vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes second while first is low
Nx_second_p second first product vdd pmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x_first
Nx_second_bar_n second_bar first product vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes second_bar while first is high
Nx_second_bar_p second_bar first_bar product vdd pmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x_first

* first section
R1 product mid {400k*res_scale}  $ 400k keeps the pass path's drive resistance out of the average
C1 mid vss {20f*cap_scale}  $ 8 ns with R1, and the ripple is at twice the phase frequency

* second section
R2 mid out {400k*res_scale}  $ equal to R1, so C2 adds only 8 ns of interaction
C2 out vss {20f*cap_scale}  $ 8 ns with R2, still several times the comparator input

* wire loads
Cw_s0_bar s0_bar vss {0.15f*wire_scale}
Cw_s1_bar s1_bar vss {0.15f*wire_scale}
Cw_pair0 pair0 vss {0.15f*wire_scale}
Cw_pair0_stack pair0_stack vss {0.15f*wire_scale}
Cw_pair0_bar pair0_bar vss {0.15f*wire_scale}
Cw_pair1 pair1 vss {0.15f*wire_scale}
Cw_pair1_stack pair1_stack vss {0.15f*wire_scale}
Cw_pair1_bar pair1_bar vss {0.15f*wire_scale}
Cw_pair2 pair2 vss {0.15f*wire_scale}
Cw_pair2_stack pair2_stack vss {0.15f*wire_scale}
Cw_pair2_bar pair2_bar vss {0.15f*wire_scale}
Cw_pair3 pair3 vss {0.15f*wire_scale}
Cw_pair3_stack pair3_stack vss {0.15f*wire_scale}
Cw_pair3_bar pair3_bar vss {0.15f*wire_scale}
Cw_first first vss {0.15f*wire_scale}
Cw_second second vss {0.15f*wire_scale}
Cw_first_bar first_bar vss {0.15f*wire_scale}
Cw_second_bar second_bar vss {0.15f*wire_scale}
Cw_product product vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends mon_xor
