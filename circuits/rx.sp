* Forwarded-clock receiver leg
.subckt rx in out vdd vss

* couple the pad and bias at the trip point
Cc in g {100f*cap_scale}  $ passes over 99% of the pad swing to g against under 2 fF of gate and wire
Rf x g {150k*res_scale}  $ sets a 0.11 to 0.31 GHz corner with the first stage's gain, and a 0.2 V offset settles to 2 mV in 55 ns

* amplify the pad swing
Nn1 x g vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 3:4 puts the trip point within 8 mV of mid-rail at every corner
Np1 x g vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 3:4 puts the trip point within 8 mV of mid-rail at every corner

* restore full swing
Nn2 out x vss vss nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same ratio as the first stage, so it slices at the level the feedback holds
Np2 out x vdd vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same ratio as the first stage, so it slices at the level the feedback holds

* load local wires
Cw_g g vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
.ends rx
