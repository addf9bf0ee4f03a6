* Comparator input mux with chop swap
.subckt sense avg_i avg_q avg_ib avg_qb mon ref dac sel0 sel1 sel2 chop inp inn vdd vss

* sel  inp                           inn  use
* 0-3  avg_i, avg_q, avg_ib, avg_qb  dac  duty loop and duty readings
* 4    mon                           dac  quadrature readings
* 5    ref                           dac  DAC code of the mid-rail target
* 6-7  ref                           ref  zero input for the comparator offset
* chop high swaps inp and inn.

* select and chop complements
Nsel0_bar_n sel0_bar sel0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, the logic line also drives the decoder gates directly
Nsel0_bar_p sel0_bar sel0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ static line, minimum size
Nsel1_bar_n sel1_bar sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as sel0
Nsel1_bar_p sel1_bar sel1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as sel0
Nsel2_bar_n sel2_bar sel2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as sel0
Nsel2_bar_p sel2_bar sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as sel0
Nchop_bar_n chop_bar chop vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as sel0
Nchop_bar_p chop_bar chop vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum, chop toggles only between decisions

* one-hot decode for the inp side, NOR3 of the select lines
Npick_i_na pick_i sel2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ select lines settle long before a decision, so minimum fins
Npick_i_nb pick_i sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_i_nc pick_i sel0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_i_pa pick_i_top sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three in series are slow but the line is static
Npick_i_pb pick_i_mid sel1 pick_i_top vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_i_pc pick_i sel0 pick_i_mid vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_q_na pick_q sel2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_q_nb pick_q sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_q_nc pick_q sel0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_q_pa pick_q_top sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_q_pb pick_q_mid sel1 pick_q_top vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_q_pc pick_q sel0_bar pick_q_mid vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_na pick_ib sel2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_nb pick_ib sel1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_nc pick_ib sel0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_pa pick_ib_top sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_pb pick_ib_mid sel1_bar pick_ib_top vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_ib_pc pick_ib sel0 pick_ib_mid vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_na pick_qb sel2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_nb pick_qb sel1_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_nc pick_qb sel0_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_pa pick_qb_top sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_pb pick_qb_mid sel1_bar pick_qb_top vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_qb_pc pick_qb sel0_bar pick_qb_mid vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_na pick_mon sel2_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_nb pick_mon sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_nc pick_mon sel0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_pa pick_mon_top sel2_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_pb pick_mon_mid sel1 pick_mon_top vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i
Npick_mon_pc pick_mon sel0 pick_mon_mid vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i

* ref on the inp side for 5, 6 and 7, OAI21 of sel2 with sel1 or sel0
Npick_ref_bar_na pick_ref_bar sel2 ref_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum, static line
Npick_ref_bar_nb ref_stack sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_ref_bar_nc ref_stack sel0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_ref_bar_pa pick_ref_bar sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_ref_bar_pb pick_ref_bar sel1 ref_series vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Npick_ref_bar_pc ref_series sel0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum

* ref on the inn side for 6 and 7, NAND2 of sel2 and sel1
Nuse_ref_bar_na use_ref_bar sel2 use_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum, static line
Nuse_ref_bar_nb use_stack sel1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Nuse_ref_bar_pa use_ref_bar sel2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum
Nuse_ref_bar_pb use_ref_bar sel1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum

* complements of the enables
Npick_i_bar_n pick_i_bar pick_i vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives two switch gates
Npick_i_bar_p pick_i_bar pick_i vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives two switch gates
Npick_q_bar_n pick_q_bar pick_q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_q_bar_p pick_q_bar pick_q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_ib_bar_n pick_ib_bar pick_ib vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_ib_bar_p pick_ib_bar pick_ib vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_qb_bar_n pick_qb_bar pick_qb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_qb_bar_p pick_qb_bar pick_qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_mon_bar_n pick_mon_bar pick_mon vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_mon_bar_p pick_mon_bar pick_mon vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_ref_n pick_ref pick_ref_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Npick_ref_p pick_ref pick_ref_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Nuse_ref_n use_ref use_ref_bar vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar
Nuse_ref_p use_ref use_ref_bar vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as pick_i_bar

* inp-side selection
Ntp_i_n avg_i pick_i bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin each way gives about 8k at mid-rail, and the comparator input settles in well under 1 ns
Ntp_i_p avg_i pick_i_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ equal to the NMOS, so their charge injection roughly cancels
Ntp_q_n avg_q pick_q bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_q_p avg_q pick_q_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_ib_n avg_ib pick_ib bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_ib_p avg_ib pick_ib_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_qb_n avg_qb pick_qb bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_qb_p avg_qb pick_qb_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_mon_n mon pick_mon bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_mon_p mon pick_mon_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_ref_n ref pick_ref bus_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntp_ref_p ref pick_ref_bar bus_p vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch

* inn-side selection
Ntn_dac_n dac use_ref_bar bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch, so both sides pass the same devices
Ntn_dac_p dac use_ref bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntn_ref_n ref use_ref bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch
Ntn_ref_p ref use_ref_bar bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the avg_i switch

* inn-side dummies
* Four switches held off give bus_n the same six switch loads as bus_p, so the chop swap sees equal buses.
Ntn_dummy0_n ref vss bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy0_p ref vdd bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy1_n ref vss bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy1_p ref vdd bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy2_n ref vss bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy2_p ref vdd bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy3_n ref vss bus_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off
Ntn_dummy3_p ref vdd bus_n vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a selection switch, held off

* chop swap, one switch on each of the four paths
Nstraight_p_n bus_p chop_bar inp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the selection switches, so every path passes two equal switches
Nstraight_p_p bus_p chop inp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the selection switches
Nstraight_n_n bus_n chop_bar inn vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p
Nstraight_n_p bus_n chop inn vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p
Ncross_p_n bus_p chop inn vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p
Ncross_p_p bus_p chop_bar inn vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p
Ncross_n_n bus_n chop inp vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p
Ncross_n_p bus_n chop_bar inp vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as straight_p

* wire loads
Cw_sel0_bar sel0_bar vss {0.15f*wire_scale}
Cw_sel1_bar sel1_bar vss {0.15f*wire_scale}
Cw_sel2_bar sel2_bar vss {0.15f*wire_scale}
Cw_chop_bar chop_bar vss {0.15f*wire_scale}
Cw_pick_i pick_i vss {0.15f*wire_scale}
Cw_pick_i_top pick_i_top vss {0.15f*wire_scale}
Cw_pick_i_mid pick_i_mid vss {0.15f*wire_scale}
Cw_pick_q pick_q vss {0.15f*wire_scale}
Cw_pick_q_top pick_q_top vss {0.15f*wire_scale}
Cw_pick_q_mid pick_q_mid vss {0.15f*wire_scale}
Cw_pick_ib pick_ib vss {0.15f*wire_scale}
Cw_pick_ib_top pick_ib_top vss {0.15f*wire_scale}
Cw_pick_ib_mid pick_ib_mid vss {0.15f*wire_scale}
Cw_pick_qb pick_qb vss {0.15f*wire_scale}
Cw_pick_qb_top pick_qb_top vss {0.15f*wire_scale}
Cw_pick_qb_mid pick_qb_mid vss {0.15f*wire_scale}
Cw_pick_mon pick_mon vss {0.15f*wire_scale}
Cw_pick_mon_top pick_mon_top vss {0.15f*wire_scale}
Cw_pick_mon_mid pick_mon_mid vss {0.15f*wire_scale}
Cw_pick_ref_bar pick_ref_bar vss {0.15f*wire_scale}
Cw_ref_stack ref_stack vss {0.15f*wire_scale}
Cw_ref_series ref_series vss {0.15f*wire_scale}
Cw_use_ref_bar use_ref_bar vss {0.15f*wire_scale}
Cw_use_stack use_stack vss {0.15f*wire_scale}
Cw_pick_i_bar pick_i_bar vss {0.15f*wire_scale}
Cw_pick_q_bar pick_q_bar vss {0.15f*wire_scale}
Cw_pick_ib_bar pick_ib_bar vss {0.15f*wire_scale}
Cw_pick_qb_bar pick_qb_bar vss {0.15f*wire_scale}
Cw_pick_mon_bar pick_mon_bar vss {0.15f*wire_scale}
Cw_pick_ref pick_ref vss {0.15f*wire_scale}
Cw_use_ref use_ref vss {0.15f*wire_scale}
Cw_bus_p bus_p vss {0.15f*wire_scale}
Cw_bus_n bus_n vss {0.15f*wire_scale}
.ends sense
