* duty_det bench: settling after a duty step at 3.6 GHz
.include $HEADER
.include $NETLIST
.option method=trap
.param fout=3.6g
.param tout={1/fout}
.param tstep={720*tout}

* supplies
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}
Vdet vdd_det 0 {vdd}

* A is the 50% clock, and from tstep on B widens its high time to 60%
* The phase comes three inversions later, so it steps from 50% to 40% duty.
Va src_a vss pulse(0 {vdd} 0 25p 25p {tout/2-25p} {tout})
Vb src_b vss pulse(0 {vdd} {tstep+0.45*tout} 25p 25p {0.15*tout-25p} {tout})

* NOR2 of the two, then two stages shaped like the buffer's last two
Nnor_na merge src_a vss vss nmos_lvt nfin=2 l=20n
Nnor_nb merge src_b vss vss nmos_lvt nfin=2 l=20n
Nnor_pa merge_t src_a vdd_drv vdd_drv pmos_lvt nfin=4 l=20n
Nnor_pb merge src_b merge_t vdd_drv pmos_lvt nfin=4 l=20n
Ndrv_n drive merge vss vss nmos_lvt nfin=2 l=20n
Ndrv_p drive merge vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_n phase drive vss vss nmos_lvt nfin=4 l=20n
Nout_p phase drive vdd_drv vdd_drv pmos_lvt nfin=4 l=20n

* block under test
* The comparator's gate adds under 1% to C2, so it is left out to keep the run short.
Xdet phase avg vdd_det vss duty_det

* wire loads
Cw_merge merge vss {0.15f*wire_scale}
Cw_merge_t merge_t vss {0.15f*wire_scale}
Cw_drive drive vss {0.15f*wire_scale}
Cw_phase phase vss {0.15f*wire_scale}
Cw_avg avg vss {0.15f*wire_scale}

.control
let period = 1 / 3.6e9
let tstep = 720 * period
let tstop = tstep + 300e-9
tran 1p $&tstop
let supply = v(vdd_det)[0]
let vm = supply / 2

* levels before and after the step, over whole cycles
let t1 = tstep - 16 * period
meas tran avg_before avg v(avg) from=$&t1 to=$&tstep
let t3 = tstop - 16 * period
meas tran avg_after avg v(avg) from=$&t3 to=$&tstop
meas tran r_c when v(phase)=$&vm rise=1 td=$&t3
meas tran f_c when v(phase)=$&vm fall=1 td=$&r_c
meas tran r_d when v(phase)=$&vm rise=1 td=$&f_c
let duty_after_pct = 100 * (f_c - r_c) / (r_d - r_c)
let reading_after_pct = 100 * avg_after / supply
let step_pct = 100 * (avg_after - avg_before) / supply

* last entry into bands of 0.05% of the step and 0.05% of duty
let band_step = 5e-4 * abs(avg_after - avg_before)
let band_duty = 5e-4 * supply
let sign = (avg_after - avg_before) / abs(avg_after - avg_before)
let edge_step = avg_after - sign * band_step
let edge_duty = avg_after - sign * band_duty
meas tran t_step when v(avg)=$&edge_step cross=last
meas tran t_duty when v(avg)=$&edge_duty cross=last
let settle_step_ns = 1e9 * (t_step - tstep)
let settle_duty_ns = 1e9 * (t_duty - tstep)

print step_pct duty_after_pct reading_after_pct settle_step_ns settle_duty_ns
echo "ourquad: tran done"
.endc
.end
