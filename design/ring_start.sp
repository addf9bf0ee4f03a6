* Ring start from rest, bias enabled from zero with the ring nodes preset
.include $HEADER
.include $ROOT/circuits/ilro_stage.sp
.include $ROOT/circuits/inject.sp
.include $ROOT/circuits/skew.sp
.include $ROOT/circuits/bias.sp
.param range=4 band=8 injon=0 fin=8e9 vqset=0.35 ap=0.7 an=0 bp=0.7 bn=0

* stand-in for each buffer's first stage, one fin a side
.subckt firststage in vdd vss
Np o in vdd vdd pmos_lvt nfin=1 l=20n
Nn o in vss vss nmos_lvt nfin=1 l=20n
Cw o vss {0.5f*wire_scale}
.ends

* supplies and static controls
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Ven en_source 0 pwl(0 0 0.5n 0 0.52n {vdd})
Nen_p1 en_mid en_source vdd vdd pmos_lvt nfin=1 l=20n
Nen_n1 en_mid en_source 0 0 nmos_lvt nfin=1 l=20n
Nen_p2 en en_mid vdd vdd pmos_lvt nfin=1 l=20n
Nen_n2 en en_mid 0 0 nmos_lvt nfin=1 l=20n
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

* clock through two kit inverters, a stand-in for the receiver
Vck ckin 0 pulse(0 {vdd} 0 15p 15p {0.5/fin-15p} {1/fin})
Np1 ckm ckin vdd vdd pmos_lvt nfin=2 l=20n
Nn1 ckm ckin 0 0 nmos_lvt nfin=2 l=20n
Np2 ck ckm vdd vdd pmos_lvt nfin=2 l=20n
Nn2 ck ckm 0 0 nmos_lvt nfin=2 l=20n
Np3 ckb ck vdd vdd pmos_lvt nfin=2 l=20n
Nn3 ckb ck 0 0 nmos_lvt nfin=2 l=20n

* IP core
Xbias en 0 g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vddr 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vddr 0 skew
Xinj ck ckb injen vinj ta tb vddr 0 inject
XA b_n b_p a_p a_n ta vsn vsp ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
XB a_p a_n b_p b_n tb vsn vsp ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
XL1 a_p vdd 0 firststage
XL2 a_n vdd 0 firststage
XL3 b_p vdd 0 firststage
XL4 b_n vdd 0 firststage
Cw1 a_p 0 {0.15f*wire_scale}
Cw2 a_n 0 {0.15f*wire_scale}
Cw3 b_p 0 {0.15f*wire_scale}
Cw4 b_n 0 {0.15f*wire_scale}
Cw5 ta 0 {0.15f*wire_scale}
Cw6 tb 0 {0.15f*wire_scale}

.ic v(a_p)={ap} v(a_n)={an} v(b_p)={bp} v(b_n)={bn} v(vsna)=0 v(vsnb)=0 v(vspa)={vdd} v(vspb)={vdd}
.option method=trap
.control
tran 1p 15n 0 1p
echo "ourquad: tran done"
let iring=-i(vring)
meas tran iavg avg iring from=12n to=15n
meas tran vsa_v avg v(vsna) from=12n to=15n
meas tran vsb_v avg v(vsnb) from=12n to=15n
meas tran vta avg v(ta) from=12n to=15n
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(a_p) v(b_p) v(a_n) v(b_n) v(ck)
.endc
.end
