* Bias reset delay, en from rest and a kick pulse
.include $HEADER
.include $NETLIST

* supply and controls, each through two kit inverters
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 0 1n 0 1.02n {vdd} 150n {vdd} 150.02n 0 160n 0 160.02n {vdd})
Nen_p1 en_mid en_source vdd vdd pmos_lvt nfin=1 l=20n
Nen_n1 en_mid en_source 0 0 nmos_lvt nfin=1 l=20n
Nen_p2 en en_mid vdd vdd pmos_lvt nfin=1 l=20n
Nen_n2 en en_mid 0 0 nmos_lvt nfin=1 l=20n
Vkick kick_source 0 pwl(0 0 100n 0 100.02n {vdd} 120n {vdd} 120.02n 0)
Nkick_p1 kick_mid kick_source vdd vdd pmos_lvt nfin=1 l=20n
Nkick_n1 kick_mid kick_source 0 0 nmos_lvt nfin=1 l=20n
Nkick_p2 kick kick_mid vdd vdd pmos_lvt nfin=1 l=20n
Nkick_n2 kick kick_mid 0 0 nmos_lvt nfin=1 l=20n

* bias at range 0, ring_rst loaded by the two stages' reset gates
Xbias en kick 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vdd 0 bias
Crst ring_rst 0 {3f*cap_scale}
Cw_en en 0 {0.15f*wire_scale}
Cw_kick kick 0 {0.15f*wire_scale}
Cw_en_mid en_mid 0 {0.15f*wire_scale}
Cw_kick_mid kick_mid 0 {0.15f*wire_scale}

.option method=trap rshunt=1e12
.csparam vddv={vdd}
.control
tran 1p 250n 0 2p
echo "ourquad: tran done"
let half = vddv/2
meas tran en_up when v(en)=half rise=1
meas tran rst_up when v(ring_rst)=half rise=1
meas tran rst_down when v(ring_rst)=half fall=1
meas tran kick_up when v(ring_rst)=half rise=2
meas tran kick_down when v(ring_rst)=half fall=2
meas tran again_down when v(ring_rst)=half fall=3
let delay = rst_down - en_up
let rise_delay = rst_up - en_up
let again = again_down - 160.02n
print delay rise_delay again
meas tran off_current avg i(vdd) from=0.5n to=0.9n
meas tran on_current avg i(vdd) from=135n to=140n
.endc
.end
