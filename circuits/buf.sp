* Output buffer with edge trim
.subckt buf in out r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd vss

* input stage
Nin_na inb in vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two one-fin fingers average the trip-point mismatch that the slow ring edge turns into delay
Nin_nb inb in vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger, and no more, so the ring node sees under 0.3 fF
Nin_pa inb in vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 1:1 with the NMOS trips within 18 mV of mid-rail at every corner
Nin_pb inb in vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger
Nrestore_n clean inb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ restores the edge that the input stage leaves slow
Nrestore_p clean inb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ restores the edge that the input stage leaves slow

* rising-edge delay line
Nrmid_n rise_mid clean vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, only adds the base lead
Nrmid_p rise_mid clean vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, only adds the base lead
Nrlate_n rise_late rise_mid vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, pulls rise_late down on the edge the gate ignores
Nrlate_p rise_late rise_mid vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one-fin pull-up sets the delay per trim fin

* rising-edge trim capacitors
Ncr0 r0 rise_late r0 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ LSB, one fin of channel while rise_late is low
Ncr1 r1 rise_late r1 vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins, weight 2
Ncr2 r2 rise_late r2 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins, weight 4
Ncr3a r3 rise_late r3 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 8 as two four-fin fingers
Ncr3b r3 rise_late r3 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 8 as two four-fin fingers
Ncr4a r4 rise_late r4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncr4b r4 rise_late r4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncr4c r4 rise_late r4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncr4d r4 rise_late r4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers

* rising-edge gate
Nrcut_na rise_cut rise_late rise_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ late input at the top of the stack for the fastest release, two one-fin fingers for matching
Nrcut_nb rise_cut rise_late rise_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the late input
Nrcut_nc rise_stack clean vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ early input, already on when rise_late arrives
Nrcut_nd rise_stack clean vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the early input
Nrcut_pa rise_cut rise_late vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ parallel pull-up, off before the trimmed edge
Nrcut_pb rise_cut clean vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ untrimmed edge, two fins so it is done before rise_late falls

* falling-edge delay line
Nfmid_n fall_mid rise_cut vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, only adds the base lead
Nfmid_p fall_mid rise_cut vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, only adds the base lead
Nflate_n fall_late fall_mid vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum stage, pulls fall_late down on the edge the gate ignores
Nflate_p fall_late fall_mid vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one-fin pull-up sets the delay per trim fin

* falling-edge trim capacitors
Ncf0 f0 fall_late f0 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ LSB, one fin of channel while fall_late is low
Ncf1 f1 fall_late f1 vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins, weight 2
Ncf2 f2 fall_late f2 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins, weight 4
Ncf3a f3 fall_late f3 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 8 as two four-fin fingers
Ncf3b f3 fall_late f3 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 8 as two four-fin fingers
Ncf4a f4 fall_late f4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncf4b f4 fall_late f4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncf4c f4 fall_late f4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers
Ncf4d f4 fall_late f4 vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ weight 16 as four four-fin fingers

* falling-edge gate
Nfcut_na trimmed fall_late fall_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ late input at the top of the stack for the fastest release, two one-fin fingers for matching
Nfcut_nb trimmed fall_late fall_stack vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the late input
Nfcut_nc fall_stack rise_cut vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ early input, already on when fall_late arrives
Nfcut_nd fall_stack rise_cut vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the early input
Nfcut_pa trimmed fall_late vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ parallel pull-up, off before the trimmed edge
Nfcut_pb trimmed rise_cut vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ untrimmed edge, two fins so it is done before fall_late falls

* output driver
Ndrive_n drive trimmed vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ taper of two into the output stage
Ndrive_p drive trimmed vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ taper of two into the output stage
Nout_n out drive vss vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the five lane loads with 20-80% edges of 6 to 8 ps
Nout_p out drive vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the five lane loads with 20-80% edges of 6 to 8 ps

* wire loads
Cw_inb inb vss {0.15f*wire_scale}
Cw_clean clean vss {0.15f*wire_scale}
Cw_rise_mid rise_mid vss {0.15f*wire_scale}
Cw_rise_late rise_late vss {0.15f*wire_scale}
Cw_rise_stack rise_stack vss {0.15f*wire_scale}
Cw_rise_cut rise_cut vss {0.15f*wire_scale}
Cw_fall_mid fall_mid vss {0.15f*wire_scale}
Cw_fall_late fall_late vss {0.15f*wire_scale}
Cw_fall_stack fall_stack vss {0.15f*wire_scale}
Cw_trimmed trimmed vss {0.15f*wire_scale}
Cw_drive drive vss {0.15f*wire_scale}
.ends buf
