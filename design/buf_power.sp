buf power, edges and duty over the output band
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/sampler.sp
.option method=trap
.csparam vddv={vdd}

* supplies, ramped so that each run starts from a power-up instead of an operating point
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vsrc vdd_src 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* ring-like source, 4 GHz with 40 ps edges (10 to 90% of a 0.57 V swing) and 50% duty
Vpulse pulse 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Nsa_n sa pulse 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsa_p sa pulse vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_na sb sa 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_nb sb sa 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_pa sb sa vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_pb sb sa vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Rs sb in {1.5k*res_scale}
Rup vdd_src in {20k*res_scale}
Rdn in 0 {20k*res_scale}
Cs in 0 {8.5f*cap_scale}

* code bits
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 0
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0

* buffer under test
Xbuf in out r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd_buf 0 buf

* lane loads, the other detector inputs tied
Xsampler out vdd_load 0 sampler
Xtspc out tspc_q tspc_qb vdd_load 0 tspc_div2
Xqdet out 0 vdd_load vdd_load qdet_up qdet_dn vdd_load 0 qdet
Xmon out 0 vdd_load vdd_load 0 0 mon_out vdd_load 0 mon_xor
Xduty out duty_avg vdd_load 0 duty_det

* start the averaging filters at mid-rail, where they settle
.ic v(xduty.mid)={vdd/2} v(duty_avg)={vdd/2}

* wire loads
Cw_sa sa 0 {0.15f*wire_scale}
Cw_sb sb 0 {0.15f*wire_scale}
Cw_in in 0 {0.15f*wire_scale}
Cw_out out 0 {0.15f*wire_scale}
Cw_tspc_q tspc_q 0 {0.15f*wire_scale}
Cw_tspc_qb tspc_qb 0 {0.15f*wire_scale}
Cw_qdet_up qdet_up 0 {0.15f*wire_scale}
Cw_qdet_dn qdet_dn 0 {0.15f*wire_scale}
Cw_mon_out mon_out 0 {0.15f*wire_scale}
Cw_duty_avg duty_avg 0 {0.15f*wire_scale}

.control
let half = vddv/2
let low = 0.2*vddv
let high = 0.8*vddv
let power_mw = vector(6)*0
let rise_ps = vector(6)*0
let fall_ps = vector(6)*0
let duty_pct = vector(6)*0
let in_duty_pct = vector(6)*0
let in_low_v = vector(6)*0
let in_high_v = vector(6)*0
let in_rise_ps = vector(6)*0

* run each output frequency at code 0 and at full code
let band = vector(3)
let band[0] = 3.6e9
let band[1] = 4.0e9
let band[2] = 4.4e9
let run = 0
while run < 6
  let full = run % 2
  let level = full*vddv
  alter vr0 dc = $&level
  alter vr1 dc = $&level
  alter vr2 dc = $&level
  alter vr3 dc = $&level
  alter vr4 dc = $&level
  alter vf0 dc = $&level
  alter vf1 dc = $&level
  alter vf2 dc = $&level
  alter vf3 dc = $&level
  alter vf4 dc = $&level
  let period = 1/band[floor(run/2)]
  let width = period/2 - 20e-12
  let stop = 100e-12 + 12*period
  alter @vpulse[pulse] = [ 0 $&vddv 100p 20p 20p $&width $&period ]
  tran 0.5p $&stop uic

  * mean supply current over eight whole cycles
  let begin = 100e-12 + 4*period
  let end = begin + 8*period
  meas tran current avg i(vbuf) from=$&begin to=$&end
  let const.power_mw[const.run] = -current*vddv*1e3

  * output edges and duty, input swing and edge
  meas tran t_rise_start when v(out)=$&low rise=1 td=$&begin
  meas tran t_rise_end when v(out)=$&high rise=1 td=$&t_rise_start
  meas tran t_fall_start when v(out)=$&high fall=1 td=$&t_rise_end
  meas tran t_fall_end when v(out)=$&low fall=1 td=$&t_fall_start
  meas tran t_up1 when v(out)=$&half rise=1 td=$&begin
  meas tran t_down when v(out)=$&half fall=1 td=$&t_up1
  meas tran t_up2 when v(out)=$&half rise=1 td=$&t_down
  meas tran t_in_up1 when v(in)=$&half rise=1 td=$&begin
  meas tran t_in_down when v(in)=$&half fall=1 td=$&t_in_up1
  meas tran t_in_up2 when v(in)=$&half rise=1 td=$&t_in_down
  meas tran in_min min v(in) from=$&begin to=$&end
  meas tran in_max max v(in) from=$&begin to=$&end
  let in_low = in_min + 0.1*(in_max - in_min)
  let in_high = in_min + 0.9*(in_max - in_min)
  meas tran in_rise_start when v(in)=$&in_low rise=1 td=$&begin
  meas tran in_rise_end when v(in)=$&in_high rise=1 td=$&in_rise_start
  let const.rise_ps[const.run] = (t_rise_end - t_rise_start)*1e12
  let const.fall_ps[const.run] = (t_fall_end - t_fall_start)*1e12
  let const.duty_pct[const.run] = (t_down - t_up1)/(t_up2 - t_up1)*100
  let const.in_duty_pct[const.run] = (t_in_down - t_in_up1)/(t_in_up2 - t_in_up1)*100
  let const.in_low_v[const.run] = in_min
  let const.in_high_v[const.run] = in_max
  let const.in_rise_ps[const.run] = (in_rise_end - in_rise_start)*1e12
  setplot const
  destroy all
  let run = run + 1
end

* report, code 0 then full code at each frequency
let value = power_mw[0]
echo "power_mw_3600mhz_code0 = $&value"
let value = power_mw[1]
echo "power_mw_3600mhz_code31 = $&value"
let value = power_mw[2]
echo "power_mw_4000mhz_code0 = $&value"
let value = power_mw[3]
echo "power_mw_4000mhz_code31 = $&value"
let value = power_mw[4]
echo "power_mw_4400mhz_code0 = $&value"
let value = power_mw[5]
echo "power_mw_4400mhz_code31 = $&value"
let value = rise_ps[0]
echo "out_rise_20_80_ps_3600mhz_code0 = $&value"
let value = rise_ps[1]
echo "out_rise_20_80_ps_3600mhz_code31 = $&value"
let value = rise_ps[2]
echo "out_rise_20_80_ps_4000mhz_code0 = $&value"
let value = rise_ps[3]
echo "out_rise_20_80_ps_4000mhz_code31 = $&value"
let value = rise_ps[4]
echo "out_rise_20_80_ps_4400mhz_code0 = $&value"
let value = rise_ps[5]
echo "out_rise_20_80_ps_4400mhz_code31 = $&value"
let value = fall_ps[0]
echo "out_fall_80_20_ps_3600mhz_code0 = $&value"
let value = fall_ps[1]
echo "out_fall_80_20_ps_3600mhz_code31 = $&value"
let value = fall_ps[2]
echo "out_fall_80_20_ps_4000mhz_code0 = $&value"
let value = fall_ps[3]
echo "out_fall_80_20_ps_4000mhz_code31 = $&value"
let value = fall_ps[4]
echo "out_fall_80_20_ps_4400mhz_code0 = $&value"
let value = fall_ps[5]
echo "out_fall_80_20_ps_4400mhz_code31 = $&value"
let value = duty_pct[0]
echo "out_duty_pct_3600mhz_code0 = $&value"
let value = duty_pct[1]
echo "out_duty_pct_3600mhz_code31 = $&value"
let value = duty_pct[2]
echo "out_duty_pct_4000mhz_code0 = $&value"
let value = duty_pct[3]
echo "out_duty_pct_4000mhz_code31 = $&value"
let value = duty_pct[4]
echo "out_duty_pct_4400mhz_code0 = $&value"
let value = duty_pct[5]
echo "out_duty_pct_4400mhz_code31 = $&value"
let value = in_duty_pct[0]
echo "in_duty_pct_3600mhz_code0 = $&value"
let value = in_duty_pct[2]
echo "in_duty_pct_4000mhz_code0 = $&value"
let value = in_duty_pct[4]
echo "in_duty_pct_4400mhz_code0 = $&value"
let value = in_low_v[0]
echo "in_low_v_3600mhz_code0 = $&value"
let value = in_low_v[2]
echo "in_low_v_4000mhz_code0 = $&value"
let value = in_low_v[4]
echo "in_low_v_4400mhz_code0 = $&value"
let value = in_high_v[0]
echo "in_high_v_3600mhz_code0 = $&value"
let value = in_high_v[2]
echo "in_high_v_4000mhz_code0 = $&value"
let value = in_high_v[4]
echo "in_high_v_4400mhz_code0 = $&value"
let value = in_rise_ps[0]
echo "in_rise_10_90_of_swing_ps_3600mhz_code0 = $&value"
let value = in_rise_ps[2]
echo "in_rise_10_90_of_swing_ps_4000mhz_code0 = $&value"
let value = in_rise_ps[4]
echo "in_rise_10_90_of_swing_ps_4400mhz_code0 = $&value"
echo "ourquad: tran done"
.endc
.end
