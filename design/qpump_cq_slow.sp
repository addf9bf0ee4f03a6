Effective capacitance on vq with the pump running, slow sweep
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e9
* rshunt as in the model bench's pump decks, which need it for the detector at ff_cold
.csparam cscale={cap_scale}

* Q late by the model bench's 5 ps probe skew; hold high freezes the pump; rate is the
* slope of vq in V/s, positive sweeping up and negative sweeping down, so each level is
* crossed once each way at the same speed
.param period=250p edge=15p qskew=5p holdv=0 rate=4e7
.param vlow=0.37 vhigh=0.49 t0=4.5n
.param tramp={(vhigh-vlow)/abs(rate)}
.param vbegin={rate > 0 ? vlow : vhigh} vend={rate > 0 ? vhigh : vlow}

* phase driver, three inverters as in the model bench's pump decks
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

* supplies, the pump on its own source
Vdrv vdrv 0 {vdd}
Vdet vdet 0 {vdd}
Vpump vpump 0 {vdd}
Vbias vbias 0 {vdd}

* phases at 4 GHz
Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vsq sq 0 pulse(0 {vdd} {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Vsqb sqb 0 pulse({vdd} 0 {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Xdi si i vdrv 0 phase_drv
Xdq sq q vdrv 0 phase_drv
Xdib sib ib vdrv 0 phase_drv
Xdqb sqb qb vdrv 0 phase_drv

* detector, bias, skew and pump as the top netlist connects them
Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vbias 0 skew
Xdet i q ib qb up dn vdet 0 qdet
Xpump up dn hold rst vq vref ibias vpump 0 qpump

* hold level, and reset from a logic inverter until 4 ns
Vhold hold 0 {holdv*vdd}
Vsrst srst 0 pulse(0 {vdd} 4n 50p 50p 1u 2u)
Nrst_n rst srst 0 0 nmos_lvt nfin=1 l=20n
Nrst_p rst srst vdrv vdrv pmos_lvt nfin=1 l=20n

* vq swept through an ammeter, flat at its start level until t0
Vsweep vs 0 pwl(0 {vbegin} {t0} {vbegin} {t0+tramp} {vend} {t0+tramp+1n} {vend})
Vam vs vq 0

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}
Cw_rst rst 0 {0.15f*wire_scale}

.control
let levels = vector(3)
let levels[0] = 0.40
let levels[1] = 0.43
let levels[2] = 0.46
let cq = 20e-15*cscale
let iup = vector(3)
let idown = vector(3)
foreach rt 1e7 -1e7
  alterparam rate=$rt
  reset
  tran 1p 14n 0 1p

  * current from the sweep into vq over two periods centred on each level
  let k = 0
  while k < 3
    let lv = levels[k]
    meas tran tc when v(vq)=$&lv cross=1 from=4.5n
    let ta = tc - 250e-12
    let tb = tc + 250e-12
    meas tran iam avg i(Vam) from=$&ta to=$&tb
    if $rt > 0
      let iup[k] = iam
    else
      let idown[k] = iam
    end
    let k = k + 1
  end
end

* effective capacitance from the two directions, and the pump current into vq
let k = 0
while k < 3
  let lv = levels[k]
  let ceff = 1e15*(iup[k] - idown[k])/(2*1e7)
  let ratio = ceff/(1e15*cq)
  let ipump = -1e9*(iup[k] + idown[k])/2
  echo "ourquad: rate 1e7 vq $&lv ceff_ff $&ceff of_cq $&ratio pump_na $&ipump"
  let k = k + 1
end
echo "ourquad: tran done"
.endc
.end
