* Starve skew
.subckt skew vq vsn vsp vsna vspa vsnb vspb ibias vdd vss
* ibias is left unused, because every current here is a ratio of the range current.

* mid-rail reference for the pairs
Rtop vdd vmid {500k*res_scale}  $ 0.7 uA divider, its ratio holds over the spread
Rbot vmid vss {500k*res_scale}  $ lower half of the divider
Cmid vmid vss {20f*cap_scale}  $ keeps pair kickback off the reference

* Two degenerated pairs compare vq with mid-rail, an NMOS pair for the upper half of the pump's range
* and a PMOS pair for the lower half, where the other's tail runs out of headroom. The resistors, not
* the devices' kT/q slope, set the steering, so its span holds from -40 to 125 C.

* NMOS pair tails, the range current each
Nta sa vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the bias's 4-fin NMOS reference copied 1:1
Ntb sb vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nta

* NMOS pair, its drains straight into the cells' PMOS references
Rdn sa sb {20k*res_scale}  $ twice the pair's 2/gm at tt, so the steering follows the resistor; lower steered the cells past 40% at the pump's ends
Nvaa vspa vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ vq side into cell A's PMOS reference, so raising vq speeds cell A; 8 fins keep the tail's drain up
Nvab vspa vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nva
Nvba vspb vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference side into cell B's PMOS reference, matched to Nva
Nvbb vspb vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nvb

* PMOS pair tails, the range current each
Npta pa vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the bias's 4-fin PMOS reference copied 1:1
Nptb pb vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Npta

* PMOS pair, folded through NMOS diodes
Rdp pa pb {20k*res_scale}  $ equal to the NMOS pair's, so both halves of the range steer alike
Nwaa fb vq pa vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ vq side, whose current falls as vq rises and is taken from cell B
Nwab fb vq pa vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nwa
Nwba fa vmid pb vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference side, taken from cell A, matched to Nwa
Nwbb fa vmid pb vdd pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nwb
Nfda fa fa vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode of the reference side
Nfdb fb fb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode of the vq side, matched to Nfda
Nfma vspa fa vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies the reference side 1:1 out of cell A's PMOS reference
Nfmb vspb fb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies the vq side 1:1 out of cell B's PMOS reference

* unsteered shares, three times the range current each
* Against the two pairs' two range currents at full steering, they hold each cell within 40% of balance,
* so a cell steered to an end still runs.
Nuaa vspa vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three times the range current
Nuab vspa vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nua
Nuac vspa vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nua
Nuba vspb vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nua
Nubb vspb vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nub
Nubc vspb vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nub

* PMOS references, five times the range current at balance
Npaa vspa vspa vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 8 fins; the cell's head copies it
Npab vspa vspa vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Npa
Npba vspb vspb vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Npa
Npbb vspb vspb vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Npb

* NMOS references, copies of the PMOS ones so both edges move together
Ncaa vsna vspa vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies cell A's PMOS reference current 1:1
Ncab vsna vspa vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nca
Ndaa vsna vsna vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 8 fins; the cell's tail copies it
Ndab vsna vsna vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nda
Ncba vsnb vspb vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies cell B's PMOS reference current 1:1
Ncbb vsnb vspb vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ncb
Ndba vsnb vsnb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nda
Ndbb vsnb vsnb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ndb

* filter the cells' kickback
Cna vsna vss {30f*cap_scale}
Cnb vsnb vss {30f*cap_scale}
Cpa vspa vdd {30f*cap_scale}
Cpb vspb vdd {30f*cap_scale}

* wire load
Cw_vmid vmid vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_pa pa vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_fa fa vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
.ends skew
