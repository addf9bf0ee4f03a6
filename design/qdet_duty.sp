Quadrature detector duty and input charge at 4 GHz
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4

.param period=250p edge=15p skew=0

* phase driver, three inverters like the output buffer tail
.subckt phase_drv in out vdd vss
Nn1 a in vss vss nmos_lvt nfin=1 l=20n
Np1 a in vdd vdd pmos_lvt nfin=1 l=20n
Nn2 b a vss vss nmos_lvt nfin=2 l=20n
Np2 b a vdd vdd pmos_lvt nfin=2 l=20n
Nn3 out b vss vss nmos_lvt nfin=4 l=20n
Np3 out b vdd vdd pmos_lvt nfin=4 l=20n
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
* other lane loads on the phase: sampler clock, monitor XOR, divider and duty detector
Clane out vss {2f*cap_scale}
.ends phase_drv

* supplies
Vdrv vdrv 0 {vdd}
Vdet vdet 0 {vdd}

* phase sources, inverted once more by the drivers
Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vsq sq 0 pulse(0 {vdd} {3*period/4+skew} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Vsqb sqb 0 pulse({vdd} 0 {3*period/4+skew} {edge} {edge} {period/2-edge} {period})
Xdi si di vdrv 0 phase_drv
Xdq sq dq vdrv 0 phase_drv
Xdib sib dib vdrv 0 phase_drv
Xdqb sqb dqb vdrv 0 phase_drv

* ammeters into the detector inputs
Vai di i 0
Vaq dq q 0
Vaib dib ib 0
Vaqb dqb qb 0

Xdet i q ib qb up dn vdet 0 qdet

* stand-in for the pump switch gates, one PMOS and one NMOS on each output
Nlu_n lu up 0 0 nmos_lvt nfin=1 l=20n
Nlu_p lu up vdet vdet pmos_lvt nfin=1 l=20n
Nld_n ld dn 0 0 nmos_lvt nfin=1 l=20n
Nld_p ld dn vdet vdet pmos_lvt nfin=1 l=20n

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}

.control
tran 0.25p 6.5n 0 0.5p
* duty of up and dn over 16 pulses each from 2 ns
let k = 1
meas tran t0 when v(up)=0.35 rise=1 from=2n
meas tran t0d when v(dn)=0.35 rise=1 from=2n
meas tran tl when v(up)=0.35 rise=17 from=2n
meas tran tld when v(dn)=0.35 rise=17 from=2n
let dsum = 0
let ddsum = 0
while k <= 16
  meas tran tr when v(up)=0.35 rise=$&k from=2n
  meas tran tf when v(up)=0.35 fall=1 from=$&tr
  let dsum = dsum + (tf - tr)
  meas tran trd when v(dn)=0.35 rise=$&k from=2n
  meas tran tfd when v(dn)=0.35 fall=1 from=$&trd
  let ddsum = ddsum + (tfd - trd)
  let k = k + 1
end
let duty_up = 100*dsum/(tl - t0)
let duty_dn = 100*ddsum/(tld - t0d)
print duty_up duty_dn
meas tran ti when v(i)=0.35 rise=5
meas tran tyf when v(xdet.yu)=0.35 fall=1 from=$&ti
meas tran tur when v(up)=0.35 rise=1 from=$&ti
meas tran tq when v(q)=0.35 rise=1 from=$&ti
meas tran tyr when v(xdet.yu)=0.35 rise=1 from=$&tq
meas tran tuf when v(up)=0.35 fall=1 from=$&tq
let gate_hl = tyf - ti
let inv_lh = tur - tyf
let gate_lh = tyr - tq
let inv_hl = tuf - tyr
print gate_hl inv_lh gate_lh inv_hl
meas tran ir10 when v(i)=0.07 rise=5
meas tran ir90 when v(i)=0.63 rise=5
meas tran if90 when v(i)=0.63 fall=5
meas tran if10 when v(i)=0.07 fall=5
let in_rise = ir90-ir10
let in_fall = if10-if90
print in_rise in_fall
echo "ourquad: tran done"
.endc
.end
