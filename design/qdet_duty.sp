Quadrature detector duty, skew slope and input charge at 4 GHz
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e9
* rshunt gives the detector's stack nodes that sit between two off devices a 1 Gohm path,
* without which the operating point at ff_cold fails; 1 Tohm was too weak once every
* stack of both networks could sit between two off devices

.param period=250p edge=15p qskew=0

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

* supplies, the detector on its own source
Vdrv vdrv 0 {vdd}
Vdet vdet 0 {vdd}
Vpump vpump 0 {vdd}
Vbias vbias 0 {vdd}

* phases, Ib and Qb exact complements, Q and Qb moved by skew
Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vsq sq 0 pulse(0 {vdd} {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Vsqb sqb 0 pulse({vdd} 0 {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Xdi si di vdrv 0 phase_drv
Xdq sq dq vdrv 0 phase_drv
Xdib sib dib vdrv 0 phase_drv
Xdqb sqb dqb vdrv 0 phase_drv

* ammeters into the detector inputs
Vai di i 0
Vaq dq q 0
Vaib dib ib 0
Vaqb dqb qb 0

* detector into its pump, held at mid-rail by the pump's own reset
Xdet i q ib qb up dn vdet 0 qdet
Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias
Xpump up dn 0 vbias vq vref ibias vpump 0 qpump
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vbias 0 skew

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}

.control
let tper = 250e-12
foreach sk -2e-12 0 2e-12
  alterparam qskew=$sk
  reset
  tran 0.25p 5n 0 0.5p
  let vsup = v(vdet)[0]
  let half = vsup/2

  * duty of up and dn over 16 pulses each from 1 ns
  meas tran t0 when v(up)=$&half rise=1 from=1n
  meas tran t0d when v(dn)=$&half rise=1 from=1n
  meas tran tl when v(up)=$&half rise=17 from=1n
  meas tran tld when v(dn)=$&half rise=17 from=1n
  let dsum = 0
  let ddsum = 0
  let k = 1
  while k <= 16
    meas tran tr when v(up)=$&half rise=$&k from=1n
    meas tran tf when v(up)=$&half fall=1 from=$&tr
    let dsum = dsum + (tf - tr)
    meas tran trd when v(dn)=$&half rise=$&k from=1n
    meas tran tfd when v(dn)=$&half fall=1 from=$&trd
    let ddsum = ddsum + (tfd - trd)
    let k = k + 1
  end
  let duty_up = 100*dsum/(tl - t0)
  let duty_dn = 100*ddsum/(tld - t0d)
  echo "skew = $sk"
  print duty_up duty_dn
end

* input charge over the half period after each rising edge
foreach node i q ib qb
  meas tran te when v($node)=$&half rise=8 from=1n
  let ta = te - 20e-12
  let tb = te + tper/2 - 20e-12
  meas tran qin integ i(Va$node) from=$&ta to=$&tb
  let cin_ff = qin/vsup*1e15
  echo "input $node"
  print cin_ff
end

* supply current over 16 periods
meas tran idet avg i(Vdet) from=1n to=5n
let det_uw = -idet*vsup*1e6
print det_uw
echo "ourquad: tran done"
.endc
.end
