* TSPC divide-by-two
.subckt tspc_div2 clk q qb vdd vss

* sample d while clk is low
Np1 a d vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin still divides 11 GHz at ss_hot, and d stays light
Np2 x clk a vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin keeps the clk load at four fins in all
Nn1 x d vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin pulls x low within either phase
Cw_a a vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}

* precharge y while clk is low
Np3 y clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ precharge has the whole low phase
Nn2 y x b vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin still drops y before the toggled d turns x off
Nn3 b clk vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin keeps the clk load at four fins in all
Cw_y y vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}

* store the state on d, which is also the fed-back data
Np4 d y vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ d carries only the input stage and the q inverter
Nn4 d clk c vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin keeps the clk load at four fins in all
Nn5 c y vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matches Nn4 in the series pull-down
Nn8 d q c vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ keeps a low d through the hold, so a mid-rail d left by power-up falls within the phase
Cw_d d vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}

* buffer the outputs
Nn6 q d vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the next stage's clk or about 1 fF of logic with sharp edges
Np6 q d vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the next stage's clk or about 1 fF of logic with sharp edges
Nn7 qb q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ qb drives only local wire
Np7 qb q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ qb drives only local wire
.ends tspc_div2
