Pump up and down currents against vq
.include $HEADER
.include $NETLIST
.option method=trap

* supplies, the pump on its own source
Vbias vbias 0 {vdd}
Vpump vpump 0 {vdd}

* bias block supplies ibias
Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias

* static controls, set per case below
.param up_on=1 hold_on=0
Vup up 0 {up_on*vdd}
Vdn dn 0 {(1-up_on)*vdd}
Vhold hold 0 {hold_on*vdd}
Vrst rst 0 0

* vq held by a source through an ammeter
Vforce vf 0 0.35
Vam vf vq 0

Xpump up dn hold rst vq vref ibias vpump 0 qpump
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}

.control
* source current, up high
dc Vforce 0.1 0.6 0.05
let isrc = -i(Vam)
print isrc v(xpump.vd) v(xpump.x) v(xpump.vpg)
* sink current, dn high
alterparam up_on=0
reset
dc Vforce 0.1 0.6 0.05
let isnk = i(Vam)
let mism = 100*(dc1.isrc - isnk)/(0.5*(dc1.isrc + isnk))
print isnk mism v(xpump.vd) v(xpump.x) v(xpump.vpg)
* leakage in hold
alterparam up_on=1
alterparam hold_on=1
reset
dc Vforce 0.1 0.6 0.05
print i(Vam) v(xpump.vd)
echo "ourquad: op done"
.endc
.end
