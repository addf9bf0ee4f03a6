* Monitor XOR of one adjacent phase pair, averaged
.subckt mon_xor i q ib qb s0 s1 out vdd vss

* local complements
* Each XOR inverts its own phases rather than take the opposite phases, so a pair reads only its own two edges.
Ni_bar_n i_bar i vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins drive the six switch terminals of two XORs
Ni_bar_p i_bar i vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins, twice the NMOS, which centres the XOR's rising edges on its falling ones at every corner
Nq_bar_n q_bar q vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar
Nq_bar_p q_bar q vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar
Nib_bar_n ib_bar ib vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar
Nib_bar_p ib_bar ib vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar
Nqb_bar_n qb_bar qb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar
Nqb_bar_p qb_bar qb vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as i_bar

* symmetric XORs, one for each adjacent pair
* All four run whatever the selection, so every phase always sees the same load.
* Each input is the data of one switch and the gate of one NMOS and one PMOS.
* i with q
Nx0_a_n i q_bar pair0_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins, passes i while q is low, and stronger switches keep the corner spread small
Nx0_a_p i q pair0_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ equal to the NMOS, so the switch passes rising and falling edges alike
Nx0_ab_n i_bar q pair0_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes i_bar while q is high
Nx0_ab_p i_bar q_bar pair0_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x0_a_p
Nx0_b_n q i_bar pair0_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes q while i is low
Nx0_b_p q i pair0_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x0_a_p
Nx0_bb_n q_bar i pair0_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ passes q_bar while i is high
Nx0_bb_p q_bar i_bar pair0_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as x0_a_p
* q with ib
Nx1_a_n q ib_bar pair1_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_a_p q ib pair1_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_ab_n q_bar ib pair1_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_ab_p q_bar ib_bar pair1_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_b_n ib q_bar pair1_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_b_p ib q pair1_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_bb_n ib_bar q pair1_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx1_bb_p ib_bar q_bar pair1_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
* ib with qb
Nx2_a_n ib qb_bar pair2_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_a_p ib qb pair2_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_ab_n ib_bar qb pair2_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_ab_p ib_bar qb_bar pair2_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_b_n qb ib_bar pair2_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_b_p qb ib pair2_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_bb_n qb_bar ib pair2_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx2_bb_p qb_bar ib_bar pair2_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
* qb with i
Nx3_a_n qb i_bar pair3_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_a_p qb i pair3_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_ab_n qb_bar i pair3_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_ab_p qb_bar i_bar pair3_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_b_n i qb_bar pair3_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_b_p i qb pair3_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_bb_n i_bar qb pair3_xor vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0
Nx3_bb_p i_bar qb_bar pair3_xor vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pair 0

* first sections, one for each XOR
R1_0 pair0_xor pair0_mid {400k*res_scale}  $ 400k keeps the pass path's drive resistance out of the average
C1_0 pair0_mid vss {20f*cap_scale}  $ 8 ns with R1, the ripple is at twice the phase frequency
R1_1 pair1_xor pair1_mid {400k*res_scale}  $ as R1_0
C1_1 pair1_mid vss {20f*cap_scale}  $ as C1_0
R1_2 pair2_xor pair2_mid {400k*res_scale}  $ as R1_0
C1_2 pair2_mid vss {20f*cap_scale}  $ as C1_0
R1_3 pair3_xor pair3_mid {400k*res_scale}  $ as R1_0
C1_3 pair3_mid vss {20f*cap_scale}  $ as C1_0

* select complements
Ns0_bar_n s0_bar s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Ns0_bar_p s0_bar s0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Ns1_bar_n s1_bar s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as s0
Ns1_bar_p s1_bar s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as s0

* pair decode, NOR2
Nuse0_na use0 s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static select, minimum size
Nuse0_nb use0 s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Nuse0_pa use0_stack s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two in series are slow but the line is static
Nuse0_pb use0 s0 use0_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Nuse0_bar_n use0_bar use0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ complement for the PMOS gate
Nuse0_bar_p use0_bar use0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Nuse1_na use1 s1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse1_nb use1 s0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse1_pa use1_stack s1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse1_pb use1 s0_bar use1_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse1_bar_n use1_bar use1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse1_bar_p use1_bar use1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_na use2 s1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_nb use2 s0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_pa use2_stack s1_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_pb use2 s0 use2_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_bar_n use2_bar use2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse2_bar_p use2_bar use2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_na use3 s1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_nb use3 s0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_pa use3_stack s1_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_pb use3 s0_bar use3_stack vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_bar_n use3_bar use3 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0
Nuse3_bar_p use3_bar use3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as use0

* selection after the first sections
* Every node here sits near mid-rail and carries no switching current, so the switch adds no error.
Npick0_n pair0_mid use0 chosen vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, its 8k at mid-rail is small against R2
Npick0_p pair0_mid use0_bar chosen vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ equal to the NMOS for a full gate near mid-rail
Npick1_n pair1_mid use1 chosen vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0
Npick1_p pair1_mid use1_bar chosen vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0
Npick2_n pair2_mid use2 chosen vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0
Npick2_p pair2_mid use2_bar chosen vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0
Npick3_n pair3_mid use3 chosen vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0
Npick3_p pair3_mid use3_bar chosen vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick0

* second section
R2 chosen out {200k*res_scale}  $ 8 ns with C2
C2 out vss {40f*cap_scale}  $ as duty_det, so the comparator's kickback moves mon as much as an average

* wire loads
Cw_i_bar i_bar vss {0.15f*wire_scale}
Cw_q_bar q_bar vss {0.15f*wire_scale}
Cw_ib_bar ib_bar vss {0.15f*wire_scale}
Cw_qb_bar qb_bar vss {0.15f*wire_scale}
Cw_pair0_xor pair0_xor vss {0.15f*wire_scale}
Cw_pair1_xor pair1_xor vss {0.15f*wire_scale}
Cw_pair2_xor pair2_xor vss {0.15f*wire_scale}
Cw_pair3_xor pair3_xor vss {0.15f*wire_scale}
Cw_pair0_mid pair0_mid vss {0.15f*wire_scale}
Cw_pair1_mid pair1_mid vss {0.15f*wire_scale}
Cw_pair2_mid pair2_mid vss {0.15f*wire_scale}
Cw_pair3_mid pair3_mid vss {0.15f*wire_scale}
Cw_s0_bar s0_bar vss {0.15f*wire_scale}
Cw_s1_bar s1_bar vss {0.15f*wire_scale}
Cw_use0 use0 vss {0.15f*wire_scale}
Cw_use0_stack use0_stack vss {0.15f*wire_scale}
Cw_use0_bar use0_bar vss {0.15f*wire_scale}
Cw_use1 use1 vss {0.15f*wire_scale}
Cw_use1_stack use1_stack vss {0.15f*wire_scale}
Cw_use1_bar use1_bar vss {0.15f*wire_scale}
Cw_use2 use2 vss {0.15f*wire_scale}
Cw_use2_stack use2_stack vss {0.15f*wire_scale}
Cw_use2_bar use2_bar vss {0.15f*wire_scale}
Cw_use3 use3 vss {0.15f*wire_scale}
Cw_use3_stack use3_stack vss {0.15f*wire_scale}
Cw_use3_bar use3_bar vss {0.15f*wire_scale}
Cw_chosen chosen vss {0.15f*wire_scale}
.ends mon_xor
