* sense bench: on-resistance of each path at mid-rail
.include $HEADER
.include $NETLIST
.option method=trap

* supplies
Vss vss 0 0
Vmux vdd_mux 0 {vdd}

* every source 5 mV above mid-rail, the outputs held at mid-rail
Vavg_i avg_i vss {vdd/2+5m}
Vavg_q avg_q vss {vdd/2+5m}
Vavg_ib avg_ib vss {vdd/2+5m}
Vavg_qb avg_qb vss {vdd/2+5m}
Vmon mon vss {vdd/2+5m}
Vref ref vss {vdd/2+5m}
Vdac dac vss {vdd/2+5m}
Vinp inp vss {vdd/2}
Vinn inn vss {vdd/2}

* select and chop lines, set by the loop below
Vsel0 sel0 vss 0
Vsel1 sel1 vss 0
Vsel2 sel2 vss 0
Vchop chop vss 0

* block under test
Xmux avg_i avg_q avg_ib avg_qb mon ref dac sel0 sel1 sel2 chop inp inn vdd_mux vss sense

.control
* path avg_i to inp, then dac to inn, straight and crossed
op
let supply = v(vdd_mux)
let r_avg_i_inp_k = 5e-3 / i(vinp) / 1e3
let r_dac_inn_k = 5e-3 / i(vinn) / 1e3
let leak_pa = 1e12 * (i(vavg_q) + i(vavg_ib) + i(vavg_qb) + i(vmon))
let supply_na = -1e9 * i(vmux)
print r_avg_i_inp_k r_dac_inn_k leak_pa supply_na
alter vchop dc = $&supply
op
let r_avg_i_inn_k = 5e-3 / i(vinn) / 1e3
let r_dac_inp_k = 5e-3 / i(vinp) / 1e3
print r_avg_i_inn_k r_dac_inp_k
echo "ourquad: op done"
.endc
.end
