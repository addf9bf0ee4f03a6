Pump current into vq against a fixed vq, pump running
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e9
* rshunt as in the model bench's pump decks, which need it for the detector at ff_cold

* Q late or early by the model bench's 5 ps probe skew, vq held at level
.param period=250p edge=15p qskew=5p holdv=0 level=0.35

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

* vq held through an ammeter
Vsweep vs 0 {level}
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
foreach lv 0.33 0.38 0.43 0.48 0.53
  let late = 0
  foreach sk 5p -5p
    alterparam level=$lv
    alterparam qskew=$sk
    reset
    tran 1p 8n 0 1p

    * current into vq from the pump over the model bench's window
    meas tran iam avg i(Vam) from=5n to=7.9n
    if $sk = 5p
      let late = -1*iam
    else
      let early = -1*iam
    end
  end
  let gain = 4*5e-12/250e-12
  let ipump = 1e6*(late - early)/(2*gain)
  let offset = 1e9*(late + early)/2
  let net = 1e9*late
  echo "ourquad: vq $lv late_na $&net pump_ua $&ipump offset_na $&offset"
end
echo "ourquad: tran done"
.endc
.end
