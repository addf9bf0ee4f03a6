* Ring free-running frequency at one range and band
.include $HEADER
.include $ROOT/circuits/rx.sp
.include $ROOT/circuits/ilro_stage.sp
.include $ROOT/circuits/inject.sp
.include $ROOT/circuits/skew.sp
.include $ROOT/circuits/bias.sp
.param range=0 band=15 injon=1 fck=8e9 vqset={vdd/2} tstop=5n
.param tck={1/fck} vlo={vdd/2-0.2} vhi={vdd/2+0.2}

* buffer input stage, the ring's load
.subckt bufin in vdd vss
Nna inb in vss vss nmos_lvt nfin=1 l=20n
Nnb inb in vss vss nmos_lvt nfin=1 l=20n
Npa inb in vdd vdd pmos_lvt nfin=1 l=20n
Npb inb in vdd vdd pmos_lvt nfin=1 l=20n
Nrn clean inb vss vss nmos_lvt nfin=2 l=20n
Nrp clean inb vdd vdd pmos_lvt nfin=2 l=20n
Cw_inb inb vss {0.15f*wire_scale}
Cw_clean clean vss {0.15f*wire_scale}
.ends

* supplies and static controls
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vbias vddb 0 {vdd}
Vaux vdda 0 {vdd}
Ven en 0 {vdd}
Vinj injen 0 {vdd*injon}
Vq vq 0 {vqset}
Vg0 g0 0 {vdd*(range>0)}
Vg1 g1 0 {vdd*(range>1)}
Vg2 g2 0 {vdd*(range>2)}
Vg3 g3 0 {vdd*(range>3)}
Vg4 g4 0 {vdd*(range>4)}
Vg5 g5 0 {vdd*(range>5)}
Vg6 g6 0 {vdd*(range>6)}
Vt0 t0 0 {vdd*(band>0)}
Vt1 t1 0 {vdd*(band>1)}
Vt2 t2 0 {vdd*(band>2)}
Vt3 t3 0 {vdd*(band>3)}
Vt4 t4 0 {vdd*(band>4)}
Vt5 t5 0 {vdd*(band>5)}
Vt6 t6 0 {vdd*(band>6)}
Vt7 t7 0 {vdd*(band>7)}
Vt8 t8 0 {vdd*(band>8)}
Vt9 t9 0 {vdd*(band>9)}
Vt10 t10 0 {vdd*(band>10)}
Vt11 t11 0 {vdd*(band>11)}
Vt12 t12 0 {vdd*(band>12)}
Vt13 t13 0 {vdd*(band>13)}
Vt14 t14 0 {vdd*(band>14)}

* forwarded clock from 50 ohm with 25 ps edges, both legs from mid-rail
Vckp srcp 0 pwl(0 {vdd/2} 12.5p {vhi} {tck/2-12.5p} {vhi} {tck/2+12.5p} {vlo} {tck-12.5p} {vlo} {tck+12.5p} {vhi}) r=12.5p
Vckn srcn 0 pwl(0 {vdd/2} 12.5p {vlo} {tck/2-12.5p} {vlo} {tck/2+12.5p} {vhi} {tck-12.5p} {vhi} {tck+12.5p} {vlo}) r=12.5p
Rsp srcp padp 50
Rsn srcn padn 50
Cpp padp 0 50f
Cpn padn 0 50f
Xrxp padp ck vdd 0 rx
Xrxn padn ckb vdd 0 rx

* IP core, stages, bias and the rest on separate supplies
Xbias en 0 g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vddb 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdda 0 skew
Xinj ck ckb injen vinj ta tb vdda 0 inject
XA b_n b_p a_p a_n ta vsn vsp ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
XB a_p a_n b_p b_n tb vsn vsp ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
XL1 a_p vdd 0 bufin
XL2 a_n vdd 0 bufin
XL3 b_p vdd 0 bufin
XL4 b_n vdd 0 bufin
Cw1 a_p 0 {0.15f*wire_scale}
Cw2 a_n 0 {0.15f*wire_scale}
Cw3 b_p 0 {0.15f*wire_scale}
Cw4 b_n 0 {0.15f*wire_scale}
Cw5 ta 0 {0.15f*wire_scale}
Cw6 tb 0 {0.15f*wire_scale}
Cw7 ck 0 {0.15f*wire_scale}
Cw8 ckb 0 {0.15f*wire_scale}
Cw9 vsn 0 {0.15f*wire_scale}
Cw10 vsp 0 {0.15f*wire_scale}
Cw11 vinj 0 {0.15f*wire_scale}
Cw12 vsna 0 {0.15f*wire_scale}
Cw13 vsnb 0 {0.15f*wire_scale}
Cw14 vspa 0 {0.15f*wire_scale}
Cw15 vspb 0 {0.15f*wire_scale}

* start the ring out of its common-mode state, inside the rails
* A node preset exactly at a rail sent the operating point of a load inverter astray at ss_hot.
.ic v(a_p)={0.9*vdd} v(a_n)={0.1*vdd} v(b_p)={vdd/2} v(b_n)={vdd/2}
.option method=trap
.tran 1p {tstop} 0 1p
.control
run
echo "ourquad: tran done"

* measure four ring periods after the first 1.5 ns
let half = v(vdd)[0] / 2
meas tran first when v(a_p)=$&half rise=1 td=1.5n
meas tran last when v(a_p)=$&half rise=5 td=1.5n
let fring_ghz = 4 / (last - first) / 1e9
meas tran iring avg i(vring) from=$&first to=$&last
meas tran ibias_dc avg i(vbias) from=$&first to=$&last
let stage_uw = -iring * v(vdd)[0] / 2 * 1e6
let bias_uw = -ibias_dc * v(vdd)[0] * 1e6
print fring_ghz stage_uw bias_uw
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(a_p) v(a_n) v(b_p) v(b_n) v(ck) i(vring) i(vbias) i(vaux) v(vsna) v(vspa) v(vsnb) v(vspb) v(vsn) v(vsp)
.endc
.end
