* Reference DAC, 8-bit R-2R over a mid-rail window
.subckt rdac d0 d1 d2 d3 d4 d5 d6 d7 out vdd vss

* code buffers
Ngate0_n gate0 d0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, the code line sees a single small gate
Ngate0_p gate0 d0 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the NMOS, the edge only has to settle well inside a logic cycle
Ngate1_n gate1 d1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate1_p gate1 d1 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate2_n gate2 d2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate2_p gate2 d2 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate3_n gate3 d3 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate3_p gate3 d3 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate4_n gate4 d4 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate4_p gate4 d4 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate5_n gate5 d5 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate5_p gate5 d5 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate6_n gate6 d6 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate6_p gate6 d6 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as d0
Ngate7_n gate7 d7 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin still turns the MSB switch over in tens of ps
Ngate7_p gate7 d7 vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as the NMOS

* leg switches
Ndrive0_n drive0 gate0 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three fins, 1.8k, equal to the PMOS so the leg does not change with the bit
Ndrive0_p drive0 gate0 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins, since a PMOS fin is about 35% weaker
Ndrive1_n drive1 gate1 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive1_p drive1 gate1 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive2_n drive2 gate2 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive2_p drive2 gate2 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive3_n drive3 gate3 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive3_p drive3 gate3 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive4_n drive4 gate4 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive4_p drive4 gate4 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive5_n drive5 gate5 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive5_p drive5 gate5 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive6_n drive6 gate6 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive6_p drive6 gate6 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as bit 0
Ndrive7_na drive7 gate7 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ MSB switch doubled to halve its share of the error, as two fingers
Ndrive7_nb drive7 gate7 vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second NMOS finger
Ndrive7_pa drive7 gate7 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ first PMOS finger
Ndrive7_pb drive7 gate7 vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second PMOS finger

* termination switch, held low
Nend_n end_drive vdd vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copy of a leg's NMOS, so the termination carries the same series resistance
Nend_p end_drive vdd vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ off, kept so the junctions match a leg

* ladder
* Each 2R leg is 150k less its switch at tt, so leg and switch together are exactly 2R.
Rend tap0 end_drive {148.23k*res_scale}  $ termination, 2R less 1.77k of switch
Rleg0 tap0 drive0 {148.23k*res_scale}  $ 2R less 1.77k of switch
Rleg1 tap1 drive1 {148.23k*res_scale}  $ as Rleg0
Rleg2 tap2 drive2 {148.23k*res_scale}  $ as Rleg0
Rleg3 tap3 drive3 {148.23k*res_scale}  $ as Rleg0
Rleg4 tap4 drive4 {148.23k*res_scale}  $ as Rleg0
Rleg5 tap5 drive5 {148.23k*res_scale}  $ as Rleg0
Rleg6 tap6 drive6 {148.23k*res_scale}  $ as Rleg0
Rleg7 out drive7 {149.12k*res_scale}  $ 2R less the 0.88k of the doubled switch
Rseries0 tap0 tap1 {75k*res_scale}  $ R of 75k keeps the ladder and window under 12 uW
Rseries1 tap1 tap2 {75k*res_scale}  $ R
Rseries2 tap2 tap3 {75k*res_scale}  $ R
Rseries3 tap3 tap4 {75k*res_scale}  $ R
Rseries4 tap4 tap5 {75k*res_scale}  $ R
Rseries5 tap5 tap6 {75k*res_scale}  $ R
Rseries6 tap6 out {75k*res_scale}  $ R, into the MSB node

* window divider
* With the ladder's 75k source, two 50k arms give out = 3vdd/8 + code*vdd/1024 and 18.75k of output resistance.
Rup out vdd {50k*res_scale}  $ 2R/3 to vdd sets the 3vdd/8 offset
Rdown out vss {50k*res_scale}  $ 2R/3 to vss, with Rup gives the span of a quarter

* wire loads
Cw_gate0 gate0 vss {0.15f*wire_scale}
Cw_gate1 gate1 vss {0.15f*wire_scale}
Cw_gate2 gate2 vss {0.15f*wire_scale}
Cw_gate3 gate3 vss {0.15f*wire_scale}
Cw_gate4 gate4 vss {0.15f*wire_scale}
Cw_gate5 gate5 vss {0.15f*wire_scale}
Cw_gate6 gate6 vss {0.15f*wire_scale}
Cw_gate7 gate7 vss {0.15f*wire_scale}
Cw_drive0 drive0 vss {0.15f*wire_scale}
Cw_drive1 drive1 vss {0.15f*wire_scale}
Cw_drive2 drive2 vss {0.15f*wire_scale}
Cw_drive3 drive3 vss {0.15f*wire_scale}
Cw_drive4 drive4 vss {0.15f*wire_scale}
Cw_drive5 drive5 vss {0.15f*wire_scale}
Cw_drive6 drive6 vss {0.15f*wire_scale}
Cw_drive7 drive7 vss {0.15f*wire_scale}
Cw_end_drive end_drive vss {0.15f*wire_scale}
Cw_tap0 tap0 vss {0.15f*wire_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
.ends rdac
