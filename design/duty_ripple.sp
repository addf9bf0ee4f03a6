* duty_det bench: ripple at avg with a 3.6 GHz phase
.include $HEADER
.include $NETLIST
.option method=trap
.param fout=3.6g
.param tout={1/fout}
.param vstart=0.35

* supplies
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}
Vdet vdd_det 0 {vdd}
Vcmp vdd_cmp 0 {vdd}

* phase from a pulse through two stages shaped like the buffer's last two
Vsrc src vss pulse(0 {vdd} 0 25p 25p {tout/2-25p} {tout})
Ndrv_n drive src vss vss nmos_lvt nfin=2 l=20n
Ndrv_p drive src vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_n phase drive vss vss nmos_lvt nfin=4 l=20n
Nout_p phase drive vdd_drv vdd_drv pmos_lvt nfin=4 l=20n

* block under test, read by the comparator with its clock parked low
Xdet phase avg vdd_det vss duty_det
Xcmp avg ref cmp_clk cmp_p cmp_n vdd_cmp vss strongarm
Rref_top vdd_cmp ref {100k*res_scale}
Rref_bot ref vss {100k*res_scale}
Vclk cmp_clk vss 0

* wire loads
Cw_drive drive vss {0.15f*wire_scale}
Cw_phase phase vss {0.15f*wire_scale}
Cw_avg avg vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_cmp_p cmp_p vss {0.15f*wire_scale}
Cw_cmp_n cmp_n vss {0.15f*wire_scale}

* both capacitors start at the phase's own mean, found by a short first run
.ic v(xdet.mid)={vstart} v(avg)={vstart}

.control
let period = 1 / 3.6e9

* find the mean of the phase over whole cycles
tran 1p 3n uic
let t1 = 3e-9 - 8 * period
meas tran phase_mean avg v(phase) from=$&t1 to=3e-9

* run from that mean, so the filter starts settled
alterparam vstart = $&phase_mean
reset
tran 1p 90n uic

* phase duty from its mid-rail crossings
let t2 = 90e-9
let t1 = t2 - 16 * period
let supply = v(vdd_det)[0]
let vm = supply / 2
meas tran r_a when v(phase)=$&vm rise=1 td=$&t1
meas tran f_a when v(phase)=$&vm fall=1 td=$&r_a
meas tran r_b when v(phase)=$&vm rise=1 td=$&f_a
let duty_pct = 100 * (f_a - r_a) / (r_b - r_a)

* ripple over the last 16 cycles, less the residual drift
meas tran avg_start find v(avg) at=$&t1
meas tran avg_end find v(avg) at=$&t2
let slope = (avg_end - avg_start) / (t2 - t1)
let residual = v(avg) - slope * time
meas tran res_max max residual from=$&t1 to=$&t2
meas tran res_min min residual from=$&t1 to=$&t2
let ripple_mv = 1e3 * (res_max - res_min)
let drift_mv = 1e3 * (avg_end - avg_start)
meas tran avg_mean avg v(avg) from=$&t1 to=$&t2
let reading_pct = 100 * avg_mean / supply
let reading_error_pct = reading_pct - duty_pct

print duty_pct reading_pct reading_error_pct ripple_mv drift_mv
echo "ourquad: tran done"
.endc
.end
