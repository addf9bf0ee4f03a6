Pump null against the overlap of up and dn at 8 GHz
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e12

* p is the period of the XOR of the 4 GHz outputs; ov is the time both are high
* (and both low) as a fraction of p, diff the up-minus-dn duty set at the sources
.param p=125p edge=25p ov=0 diff=0.01
.param wup={p*(0.5+diff/2)} wdn={p*(0.5-diff/2)}
.param cup={1n+p/4} cdn={1n+3*p/4-ov*p}

* logic-like driver, the detector's output stage behind one gain stage
.subckt drv in out vdd vss
Nn1 a in vss vss nmos_lvt nfin=2 l=20n
Np1 a in vdd vdd pmos_lvt nfin=2 l=20n
Nn2 out a vss vss nmos_lvt nfin=1 l=20n
Np2 out a vdd vdd pmos_lvt nfin=1 l=20n
Cw_a a vss {0.15f*wire_scale}
.ends drv

* supplies, the pump on its own source
Vdrv vdrv 0 {vdd}
Vpump vpump 0 {vdd}
Vbias vbias 0 {vdd}

* up and dn from 50 ohm sources with pad capacitance
Vsu su 0 pulse(0 {vdd} {cup-wup/2-edge/2} {edge} {edge} {wup-edge} {p})
Vsd sd 0 pulse(0 {vdd} {cdn-wdn/2-edge/2} {edge} {edge} {wdn-edge} {p})
Rsu su pu 50
Rsd sd pd 50
Cpu pu 0 {20f*cap_scale}
Cpd pd 0 {20f*cap_scale}
Xdu pu up vdrv 0 drv
Xdd pd dn vdrv 0 drv

* bias and pump, vq held at mid-rail through an ammeter
Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias
Xpump up dn 0 0 vq vref ibias vpump 0 qpump
Vforce vf 0 {vdd/2}
Vam vf vq 0

Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}

.control
let per = 125e-12
let nulls = vector(3)
let gains = vector(3)
let m = 0
foreach o 0 0.05 0.10
  let dd = vector(2)
  let ii = vector(2)
  let j = 0
  foreach d -0.01 0.01
    alterparam ov=$o
    alterparam diff=$d
    reset
    tran 0.5p 6.2n 0 0.5p
    let half = v(vpump)[0]/2

    * duty of up and dn over 16 periods from 4 ns
    let wu = 0
    let wd = 0
    let k = 1
    while k <= 16
      meas tran tr when v(up)=$&half rise=$&k from=4n
      meas tran tf when v(up)=$&half fall=1 from=$&tr
      let wu = wu + (tf - tr)
      meas tran trd when v(dn)=$&half rise=$&k from=4n
      meas tran tfd when v(dn)=$&half fall=1 from=$&trd
      let wd = wd + (tfd - trd)
      let k = k + 1
    end
    meas tran ta when v(up)=$&half rise=1 from=4n
    meas tran tb when v(up)=$&half rise=17 from=4n
    let dup = 100*wu/(tb - ta)
    let ddn = 100*wd/(tb - ta)
    let dx = dup - ddn
    let dd[j] = dx

    * net current into vq over the same 16 periods
    meas tran iam avg i(Vam) from=$&ta to=$&tb
    let ix = -1*iam
    let ii[j] = ix

    * pump supply power over the same periods, its input inverters included
    meas tran isup avg i(Vpump) from=$&ta to=$&tb
    let pump_uw = -1e6*isup*v(vpump)[0]
    echo "ourquad: overlap $o set $d duty_up $&dup duty_dn $&ddn diff_pct $&dx i_vq $&ix pump_uw $&pump_uw"
    let j = j + 1
  end

  * zero net current by linear interpolation, and the current per unit duty
  let gains[m] = (ii[1] - ii[0])/(dd[1] - dd[0])
  let nulls[m] = dd[0] - ii[0]/gains[m]
  let m = m + 1
end
let shift5 = nulls[1] - nulls[0]
let shift10 = nulls[2] - nulls[0]
let ipump = 1e8*gains[0]
let n0 = nulls[0]
let n5 = nulls[1]
let n10 = nulls[2]
echo "ourquad: null_pct = $&n0 $&n5 $&n10"
echo "ourquad: shift5_pct = $&shift5"
echo "ourquad: shift10_pct = $&shift10"
echo "ourquad: pump_ua = $&ipump"
echo "ourquad: tran done"
.endc
.end
