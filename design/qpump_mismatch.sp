Detector and pump residual at quadrature with mismatch, one fixed draw
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e12
* rshunt gives the detector's stack nodes that sit between two off devices a 1 Tohm path,
* without which the operating point at ff_cold starts from a singular matrix

.param period=250p edge=15p qskew=0 vforce=0.35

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
* hold for the first 3 ns so the replica loop settles as it does before release in the loop
Vshold shold 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
Nhold_n hold shold 0 0 nmos_lvt nfin=1 l=20n
Nhold_p hold shold vdrv vdrv pmos_lvt nfin=1 l=20n
Cw_hold hold 0 {0.15f*wire_scale}

* the skew block is the pump's load on vq
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vbias 0 skew
Xpump up dn hold 0 vq vref ibias vpump 0 qpump

* vq held through an ammeter
Vforce vf 0 {vforce}
Vam vf vq 0

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}

* corner capacitor scale, read back for the slope
Vcs cs 0 {cap_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}

.control
* run with --set dvt_sigma=0.015
* The header sets the seed at every load of the circuit, so setseed, reset and mc_source all
* give the same draw. Each further draw needs its own run with another seed.
* 30 nA/ps is the nominal net current per ps of skew from qpump_slope at tt
let per_ps = 30e-9
tran 0.5p 8n 0 0.5p
meas tran inet avg i(Vam) from=4n to=8n
let residual_ps = -inet/per_ps
print residual_ps
echo "ourquad: tran done"
.endc
.end
