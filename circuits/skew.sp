* Starve skew
.subckt skew vq vsa vsb ibias vdd vss

* reference mirror
Nref pref ibias vss vss nmos_lvt nfin=2 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies the 4 uA bias reference
Npref pref pref vdd vdd pmos_lvt nfin=2 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ PMOS diode for the fixed starve currents
Nfixa vsa pref vdd vdd pmos_lvt nfin=1 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ fixed 2 uA into the stage A diode, so the pair moves each starve between 2 and 18 uA
Nfixb vsb pref vdd vdd pmos_lvt nfin=1 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ fixed 2 uA into the stage B diode

* mid-rail reference for the pair
Rtop vdd vmid {500k*res_scale}  $ 0.7 uA divider, its ratio holds over the spread
Rbot vmid vss {500k*res_scale}  $ lower half of the divider
Cmid vmid vss {20f*cap_scale}  $ keeps pair kickback off the reference

* differential pair, wide so its sources keep some headroom above the tail
Npair1 d1 vq spair vss nmos_lvt nfin=4 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ vq side, matched to Npair2
Npair2 d2 vmid spair vss nmos_lvt nfin=4 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference side
Ntail spair ibias vss vss nmos_lvt nfin=8 l=100n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 16 uA steered against 2 uA fixed, because the injection holds the phase centres stiffly

* steered currents
Nld1 d1 d1 vdd vdd pmos_lvt nfin=2 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ load diode of the vq side
Nld2 d2 d2 vdd vdd pmos_lvt nfin=2 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ load diode of the reference side
Nstb vsb d1 vdd vdd pmos_lvt nfin=2 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ raising vq speeds stage B, which shortens the I to Q centre spacing
Nsta vsa d2 vdd vdd pmos_lvt nfin=2 l=60n delvtrand={dvt_sigma*agauss(0,1,1)}  $ and slows stage A by the same current

* starve diodes
Nda vsa vsa vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one twelfth of a ring tail, 10 uA at balance
Ndb vsb vsb vss vss nmos_lvt nfin=1 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nda
Cda vsa vss {50f*cap_scale}  $ filters the tail ripple at twice the output rate
Cdb vsb vss {50f*cap_scale}  $ mirror of Cda

* wire load
Cw_pref pref vss {0.15f*wire_scale}
Cw_vmid vmid vss {0.15f*wire_scale}
Cw_spair spair vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
.ends skew
