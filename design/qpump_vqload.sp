Capacitance on vq against vq, pump held
.include $HEADER
.include $NETLIST
.option method=trap reltol=1e-4 rshunt=1e9
* At ff_cold the bias found no operating point (xbias.enb) with a 1 Tohm shunt. The 1 Gohm
* shunt on vq draws under 0.6 nA, 0.03% of the ramp's current into 20 fF.
.csparam cscale={cap_scale}

Vbias vbias 0 {vdd}
Vpump vpump 0 {vdd}

* bias, skew and the held pump, as the top netlist connects them
Xbias vbias 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vbias 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vbias 0 skew
Xpump 0 0 vpump 0 vq vref ibias vpump 0 qpump

* vq ramped at 0.1 V/ns through an ammeter after the bias settles
Vramp vr 0 pwl(0 0.1 3n 0.1 8n 0.6)
Vam vr vq 0
Cw_vq vq 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}

.control
tran 2p 8n 0 2p
let cq = 20e-15*cscale
foreach at 3.5n 4n 5n 5.5n 6n 6.5n 7n 7.5n
  let ta = $at
  let tb = ta + 0.2e-9
  meas tran iv avg i(Vam) from=$&ta to=$&tb
  meas tran vv find v(vq) at=$&ta
  let ctot = 1e15*iv/0.1e9
  let cload = ctot - 1e15*cq
  let ratio = 1e15*cq/cload
  echo "ourquad: vq $&vv total_ff $&ctot gates_ff $&cload cq_over_gates $&ratio"
end
echo "ourquad: tran done"
.endc
.end
