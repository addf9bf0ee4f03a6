Pump reset level, free-running slope and hold droop at 4 GHz
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e12
* rshunt gives the detector's stack nodes that sit between two off devices a 1 Tohm path,
* without which the operating point at ff_cold starts from a singular matrix

.param period=250p edge=15p qskew=20p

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

* supplies, each block on its own source
Vdrv vdrv 0 {vdd}
Vdet vdet 0 {vdd}
Vpump vpump 0 {vdd}
Vbias vbias 0 {vdd}

* phases, Q and Qb moved by skew
Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vsq sq 0 pulse(0 {vdd} {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Vsqb sqb 0 pulse({vdd} 0 {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Xdi si i vdrv 0 phase_drv
Xdq sq q vdrv 0 phase_drv
Xdib sib ib vdrv 0 phase_drv
Xdqb sqb qb vdrv 0 phase_drv

Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias
Xdet i q ib qb up dn vdet 0 qdet
* reset until 4 ns, run until 9 ns, then hold
Vsrst srst 0 pulse(0 {vdd} 4n 50p 50p 1u 2u)
Nrst_n rst srst 0 0 nmos_lvt nfin=1 l=20n
Nrst_p rst srst vdrv vdrv pmos_lvt nfin=1 l=20n
Vshold shold 0 pulse({vdd} 0 9n 50p 50p 1u 2u)
Nhold_n hold shold 0 0 nmos_lvt nfin=1 l=20n
Nhold_p hold shold vdrv vdrv pmos_lvt nfin=1 l=20n

* the skew block is the pump's load on vq
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vbias 0 skew
Xpump up dn hold rst vq vref ibias vpump 0 qpump

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}
Cw_rst rst 0 {0.15f*wire_scale}
Cw_hold hold 0 {0.15f*wire_scale}

.control
* skew of +20 ps drives vq up before the hold, -20 ps drives it down
foreach sk 20e-12 -20e-12
  alterparam qskew=$sk
  reset
  tran 1p 29n 0 1p
  let vsup = v(vpump)[0]
  meas tran vrst find v(vq) at=3.9n
  let rst_offset_mv = (vrst - vsup/2)*1000
  meas tran va find v(vq) at=5n
  meas tran vb find v(vq) at=8n
  let run_slope_mv_per_ns = (vb - va)/3e-9*1e-6
  meas tran vh0 find v(vq) at=9.5n
  meas tran vh1 find v(vq) at=29n
  let droop_mv = (vh1 - vh0)*1000
  echo "skew = $sk"
  print rst_offset_mv run_slope_mv_per_ns vh0 droop_mv
end
echo "ourquad: tran done"
.endc
.end
