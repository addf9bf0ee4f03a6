* Free-running ring against the skew control
.include $HEADER
.include $ROOT/circuits/ilro_stage.sp
.include $ROOT/circuits/inject.sp
.include $ROOT/circuits/skew.sp
.include $ROOT/circuits/bias.sp
.param band=4

* stand-in for each buffer's first stage, one fin a side
.subckt firststage in vdd vss
Np o in vdd vdd pmos_lvt nfin=1 l=20n
Nn o in vss vss nmos_lvt nfin=1 l=20n
Cw o vss {0.5f*wire_scale}
.ends

* supplies and static controls
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Ven en 0 {vdd}
Vinj injen 0 0
Vck ck 0 0
Vckb ckb 0 {vdd}
Vq vq 0 {vdd/2}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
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

* IP core, injection parked
Xbias en 0 g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vddr 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vddr 0 skew
Xinj ck ckb injen vinj ta tb vddr 0 inject
XA b_n b_p a_p a_n ta vsna vspa ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
XB a_p a_n b_p b_n tb vsnb vspb ring_rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddr 0 ilro_stage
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

* start out of the common-mode state
.ic v(a_p)={vdd} v(a_n)=0 v(b_p)={vdd/2} v(b_n)={vdd/2}
.option method=trap

* Sweep vq about mid-rail at range codes 0 and 7. Each run writes free_r<code>_<offset>.txt.
.control
set wr_singlescale
set wr_vecnames
let half = @vdd[dc]/2
foreach code 0 7
  let level = @vdd[dc]*($code/7)
  alter @vg0[dc] = level
  alter @vg1[dc] = level
  alter @vg2[dc] = level
  alter @vg3[dc] = level
  alter @vg4[dc] = level
  alter @vg5[dc] = level
  alter @vg6[dc] = level
  foreach offset 0 -0.04 0.04 -0.25 0.25
    let vset = half + $offset
    alter @vq[dc] = vset
    tran 1p 6n 0 1p
    wrdata free_r{$code}_{$offset}.txt v(a_p) v(b_p) v(a_n) v(b_n) v(vsna) v(vsnb) v(vspa) v(vspb) i(vring)
  end
end
echo "ourquad: tran done"
.endc
.end
