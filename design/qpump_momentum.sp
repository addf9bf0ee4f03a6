Pump and skew momentum after a quadrature step ends
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e9

.param period=250p edge=15p qskew=5p tstop_skew=6.7n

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
Clane out vss {2f*cap_scale}
.ends phase_drv

Vdd vdd 0 {vdd}

* phases, Q and Qb late by qskew until tstop_skew, then in quadrature
Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
Vqs qs 0 pulse(0 {vdd} {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})
Vqn qn 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
Bsq sq 0 v = time < tstop_skew ? v(qs) : v(qn)
Bsqb sqb 0 v = time < tstop_skew ? vdd - v(qs) : vdd - v(qn)
Xdi si i vdd 0 phase_drv
Xdq sq q vdd 0 phase_drv
Xdib sib ib vdd 0 phase_drv
Xdqb sqb qb vdd 0 phase_drv

* range 4, the loop bench's state at tt
Xbias vdd 0 vdd vdd vdd vdd 0 0 0 vsn vsp vinj ibias vref ring_rst vdd 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdd 0 skew
Xqdet i q ib qb up dn vdd 0 qdet
* up and dn exchanged as in the top netlist
Xqpump dn up 0 qrst vq vref ibias vdd 0 qpump

* pump reset until 0.5 ns
Vsrst srst 0 pulse(0 {vdd} 0.5n 50p 50p 1u 2u)
Nrst_n qrst srst 0 0 nmos_lvt nfin=1 l=20n
Nrst_p qrst srst vdd vdd pmos_lvt nfin=1 l=20n

Cw_i i 0 {0.15f*wire_scale}
Cw_q q 0 {0.15f*wire_scale}
Cw_ib ib 0 {0.15f*wire_scale}
Cw_qb qb 0 {0.15f*wire_scale}
Cw_up up 0 {0.15f*wire_scale}
Cw_dn dn 0 {0.15f*wire_scale}
Cw_vq vq 0 {0.15f*wire_scale}
Cw_qrst qrst 0 {0.15f*wire_scale}

.control
tran 2p 20n 0 2p
wrdata waves.txt v(vq) v(xqpump.x) v(xqpump.vpg)
meas tran v_stop find v(vq) at=6.7n
meas tran v_min min v(vq) from=6.7n to=20n
meas tran v_max max v(vq) from=6.7n to=20n
meas tran v_end find v(vq) at=20n
meas tran vpg_stop find v(xqpump.vpg) at=6.7n
meas tran x_stop find v(xqpump.x) at=6.7n
let carry_on_mv = (v_stop - v_min)*1000
let x_lag_mv = (x_stop - v_stop)*1000
let return_mv = (v_end - v_min)*1000
print carry_on_mv x_lag_mv return_mv
echo "ourquad: tran done"
.endc
.end
