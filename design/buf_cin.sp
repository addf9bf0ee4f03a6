buf input capacitance
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/sampler.sp
.option method=trap
.csparam vddv={vdd}

* supplies, ramped so that the run starts from a power-up instead of an operating point
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* test source with ring-like 40 ps edges
Vin in 0 pulse(0 {vdd} 0.1n 40p 40p 85p 250p)

* buffer at mid code and its lane loads, the other detector inputs tied
Xbuf in out 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler out vdd_load 0 sampler
Xtspc out tspc_q tspc_qb vdd_load 0 tspc_div2
Xqdet out 0 vdd_load vdd_load qdet_up qdet_dn vdd_load 0 qdet
Xduty out duty_avg vdd_load 0 duty_det
Xmon out 0 vdd_load vdd_load 0 0 mon_out vdd_load 0 mon_xor

* start the averaging filters at mid-rail, where they settle
.ic v(xduty.mid)={vdd/2} v(duty_avg)={vdd/2}

* wire loads
Cw_out out 0 {0.15f*wire_scale}
Cw_tspc_q tspc_q 0 {0.15f*wire_scale}
Cw_tspc_qb tspc_qb 0 {0.15f*wire_scale}
Cw_qdet_up qdet_up 0 {0.15f*wire_scale}
Cw_qdet_dn qdet_dn 0 {0.15f*wire_scale}
Cw_duty_avg duty_avg 0 {0.15f*wire_scale}
Cw_mon_out mon_out 0 {0.15f*wire_scale}

.control
* charge drawn on each 40 ps edge after two settling cycles, as the ring node sees it
tran 0.5p 0.85n uic
meas tran charge_rise integ i(vin) from=0.59n to=0.71n
meas tran charge_fall integ i(vin) from=0.715n to=0.835n
let cin_rise = -charge_rise/vddv*1e15
let cin_fall = charge_fall/vddv*1e15
echo "in_cin_rise_ff = $&cin_rise"
echo "in_cin_fall_ff = $&cin_fall"
echo "ourquad: tran done"
.endc
.end
