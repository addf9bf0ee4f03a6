* Starve skew
.subckt skew vq vsn vsp vsna vspa vsnb vspb ibias vdd vss
* ibias is left unused, because every current here is a ratio of the range current.

* mid-rail reference for the pair
Rtop vdd vmid {500k*res_scale}  $ 0.7 uA divider, its ratio holds over the spread
Rbot vmid vss {500k*res_scale}  $ lower half of the divider
Cmid vmid vss {20f*cap_scale}  $ keeps pair kickback off the reference

* pair tails from a copy of the range current
Nrt nt vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the range current, as four fins of the bias's PMOS reference carry it
Ndta nt nt vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ eight fins keep the tails' knee under 0.1 V
Ndtb nt nt vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ndta
Nta sa nt vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half the range current for each pair of the doublet
Ntb sb nt vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half the range current, matched to Nta

* doublet, two pairs offset by a 4:1 ratio so the steering stays near linear over twice a single pair's span
Na1a d1 vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ vq side of the first pair, four times Na2
Na1b d1 vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Na1a
Na1c d1 vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Na1a
Na1d d1 vq sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Na1a
Na2 d2 vmid sa vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference side of the first pair
Nb1 d1 vq sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ vq side of the second pair
Nb2a d2 vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ reference side of the second pair, four times Nb1
Nb2b d2 vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nb2a
Nb2c d2 vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nb2a
Nb2d d2 vmid sb vss nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nb2a
Nl1a d1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ load of the vq side, 16 fins so a 4-fin copy takes a quarter
Nl1b d1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nl1a
Nl1c d1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nl1a
Nl1d d1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nl1a
Nl2a d2 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ load of the reference side, matched to Nl1a
Nl2b d2 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nl2a
Nl2c d2 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nl2a
Nl2d d2 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nl2a

* NMOS references, the range current plus a quarter of the steered difference
Nfa vsna vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the range current, at the same drain level as the bias's copy into vsn
Nfb vsnb vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the range current for stage B
Nca vsna d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ adds a quarter of the vq side to stage A, so raising vq speeds stage A and shortens I to Q
Ncb vsnb d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ adds a quarter of the reference side to stage B
Nce1 e1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the vq side for the NMOS copies
Nde1 e1 e1 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ its diode
Nce2 e2 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the reference side for the NMOS copies
Nde2 e2 e2 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ its diode
Nka vsna e2 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes a quarter of the reference side from stage A
Nkb vsnb e1 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes a quarter of the vq side from stage B, which slows it
Nda vsna vsna vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the bias's NMOS reference, so vsna equals vsn at balance
Ndb vsnb vsnb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as Nda

* PMOS references, copies of the NMOS ones so both rails move together
Nha vspa vsna vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies stage A's reference current
Nhb vspb vsnb vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ copies stage B's reference current
Npa vspa vspa vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the bias's PMOS reference
Npb vspb vspb vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as Npa

* frequency compensation
* One pair of PMOS series stacks, gated by both loads, passes a soft minimum of the two pair currents, which falls
* with the square of the steering; one pair holds the free-running frequency within 1.7% at the pump's ends over
* ranges 4 to 7 at every corner, where two and three pairs ran the ring 4 to 11% fast (design failure note
* "Skew compensation tuned against the ring"). The same stacks gated by a balanced replica give the level at balance.
* Each stage gets the replica level less half the real one, so the added current is zero at balance, even
* in vq, and a ratio of the range current at every code.
Nre1 r e1 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the vq side into the replica
Nre2 r e2 vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ quarter of the reference side into the replica
Ndra r r vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 8 fins with half the two copies' sum sit at the loads' current density at balance
Ndrb r r vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ndra
Ns1t x1 d1 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ stack gated by the vq side, then the reference side
Ns1b m d2 x1 vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ lower device of the stack
Nr1t w1 d2 vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ stack gated the other way round, so the sum is even
Nr1b m d1 w1 vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ lower device of the stack
Ndma m m vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ diode of the real stack pair, 8 fins so a 4-fin copy takes half
Ndmb m m vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ndma
Nkma vsna m vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes half the real stacks from stage A
Nkmb vsnb m vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ takes half the real stacks from stage B
Nqa1t ya1 r vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ replica stack into stage A
Nqa1b vsna r ya1 vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ lower device of the replica stack
Nqb1t yb1 r vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ replica stack into stage B
Nqb1b vsnb r yb1 vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ lower device of the replica stack

* filter the stages' kickback
Cna vsna vss {50f*cap_scale}
Cnb vsnb vss {50f*cap_scale}
Cpa vspa vdd {50f*cap_scale}
Cpb vspb vdd {50f*cap_scale}

* wire load
Cw_vmid vmid vss {0.15f*wire_scale}
Cw_nt nt vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_r r vss {0.15f*wire_scale}
Cw_m m vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_ya1 ya1 vss {0.15f*wire_scale}
Cw_yb1 yb1 vss {0.15f*wire_scale}
.ends skew
