buf input capacitance
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/sampler.sp
.option method=trap
.csparam vddv={vdd}

* supplies
Vbuf vdd_buf 0 {vdd}
Vload vdd_load 0 {vdd}

* test source with ring-like 40 ps edges
Vin in 0 dc 0 ac 1 pulse(0 {vdd} 0.1n 40p 40p 85p 250p)

* buffer at mid code and its lane loads, an inverter standing in for mon_xor, which is not yet built
Xbuf in out vdd_buf 0 0 0 vdd_buf vdd_buf 0 0 0 vdd_buf buf
Xsampler out vdd_load 0 sampler
Xtspc out tspc_q tspc_qb vdd_load 0 tspc_div2
Xqdet out 0 vdd_load vdd_load qdet_up qdet_dn vdd_load 0 qdet
Xduty out duty_avg vdd_load 0 duty_det
Nmon_n mon_in out 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nmon_p mon_in out vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* wire loads
Cw_out out 0 {0.15f*wire_scale}
Cw_tspc_q tspc_q 0 {0.15f*wire_scale}
Cw_tspc_qb tspc_qb 0 {0.15f*wire_scale}
Cw_qdet_up qdet_up 0 {0.15f*wire_scale}
Cw_qdet_dn qdet_dn 0 {0.15f*wire_scale}
Cw_duty_avg duty_avg 0 {0.15f*wire_scale}
Cw_mon_in mon_in 0 {0.15f*wire_scale}

.control
* small signal at low, mid-rail and high input
ac lin 1 4e9 4e9
let cin_low = -imag(i(vin))/(2*pi*4e9)*1e15
let mid = vddv/2
alter vin dc = $&mid
ac lin 1 4e9 4e9
let cin_mid = -imag(i(vin))/(2*pi*4e9)*1e15
alter vin dc = $&vddv
ac lin 1 4e9 4e9
let cin_high = -imag(i(vin))/(2*pi*4e9)*1e15
echo "in_cin_low_ff = $&cin_low"
echo "in_cin_mid_ff = $&cin_mid"
echo "in_cin_high_ff = $&cin_high"

* charge drawn on each 40 ps edge, as the ring node sees it
alter vin dc = 0
tran 0.5p 0.6n
meas tran charge_rise integ i(vin) from=0.34n to=0.46n
meas tran charge_fall integ i(vin) from=0.465n to=0.585n
let cin_rise = -charge_rise/vddv*1e15
let cin_fall = charge_fall/vddv*1e15
echo "in_cin_rise_ff = $&cin_rise"
echo "in_cin_fall_ff = $&cin_fall"
echo "ourquad: tran done"
.endc
.end
