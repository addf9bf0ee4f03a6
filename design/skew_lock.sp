* Locked ring against the skew control, clock 2.7% either side of the band centre
.include $HEADER
.include $ROOT/circuits/ilro_stage.sp
.include $ROOT/circuits/inject.sp
.include $ROOT/circuits/skew.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/rx.sp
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

* forwarded clock, 50 ohm legs with pad capacitance; the deck sets its period
Vckp ckp_source 0 pulse({vdd/2-0.2} {vdd/2+0.2} 0 25p 25p 100p 250p)
Vckn ckn_source 0 pulse({vdd/2+0.2} {vdd/2-0.2} 0 25p 25p 100p 250p)
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50
Cpadp ckp 0 50f
Cpadn ckn 0 50f
Xrxp ckp ck vddr 0 rx
Xrxn ckn ckb vddr 0 rx

* IP core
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

* charge the coupling capacitors to the clock's mean
.ic v(ckp)={vdd/2} v(ckn)={vdd/2}
.option method=trap

* At range codes 0 and 7, measure the free-running period at mid-rail with the
* injection parked, then run locked with the clock 2.7% below and above twice
* that frequency, sweeping vq. Each locked run writes lock_r<code>_<side>_<offset>.txt.
* The period is kept in a variable because a vector made after a tran belongs to
* that run's plot and can't be seen from the next one.
.control
set wr_singlescale
set wr_vecnames
let vddv = @vdd[dc]
let half = vddv/2
let low = half - 0.2
let high = half + 0.2
foreach code 0 7
  let level = vddv*($code/7)
  alter @vg0[dc] = level
  alter @vg1[dc] = level
  alter @vg2[dc] = level
  alter @vg3[dc] = level
  alter @vg4[dc] = level
  alter @vg5[dc] = level
  alter @vg6[dc] = level
  alter @vinj[dc] = 0
  alter @vq[dc] = half
  tran 1p 6n 0 1p
  let tfree = 0
  meas tran tfree trig v(a_p) val=$&half rise=3 targ v(a_p) val=$&half rise=10
  let tring = tfree/7
  set tringv = $&tring
  echo "free-running period at range $code: $tringv"
  alter @vinj[dc] = vddv
  foreach side -0.027 0.027
    let tck = $tringv/(2*(1+$side))
    let pw = tck/2 - 25e-12
    alter @vckp[pulse] = [ $&low $&high 0 25e-12 25e-12 $&pw $&tck ]
    alter @vckn[pulse] = [ $&high $&low 0 25e-12 25e-12 $&pw $&tck ]
    echo "clock period at range $code side $side: $&tck"
    foreach offset 0 -0.04 0.04
      let vset = half + $offset
      alter @vq[dc] = vset
      tran 1p 12n 0 1p
      wrdata lock_r{$code}_{$side}_{$offset}.txt v(a_p) v(b_p) v(a_n) v(b_n) v(ck) v(vsna) v(vsnb) v(vspa) v(vspb)
    end
  end
end
echo "ourquad: tran done"
.endc
.end
