buf edge trim sweep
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
let rise_of_r = vector(32)*0
let fall_of_r = vector(32)*0
let rise_of_f = vector(32)*0
let fall_of_f = vector(32)*0

* sweep each trim with the other at zero
let trim = 0
while trim < 2
  let code = 0
  while code < 32
    let level0 = (code % 2)*vddv
    let level1 = (floor(code/2) % 2)*vddv
    let level2 = (floor(code/4) % 2)*vddv
    let level3 = (floor(code/8) % 2)*vddv
    let level4 = (floor(code/16) % 2)*vddv
    if trim = 0
      alter vr0 dc = $&level0
      alter vr1 dc = $&level1
      alter vr2 dc = $&level2
      alter vr3 dc = $&level3
      alter vr4 dc = $&level4
    else
      alter vf0 dc = $&level0
      alter vf1 dc = $&level1
      alter vf2 dc = $&level2
      alter vf3 dc = $&level3
      alter vf4 dc = $&level4
    end
    tran 0.5p 0.9n uic
    meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
    meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
    meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
    meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
    if trim = 0
      let const.rise_of_r[const.code] = (t_out_r - t_in_r)*1e12
      let const.fall_of_r[const.code] = (t_out_f - t_in_f)*1e12
    else
      let const.rise_of_f[const.code] = (t_out_r - t_in_r)*1e12
      let const.fall_of_f[const.code] = (t_out_f - t_in_f)*1e12
    end
    setplot const
    destroy all
    let code = code + 1
  end
  alter vr0 dc = 0
  alter vr1 dc = 0
  alter vr2 dc = 0
  alter vr3 dc = 0
  alter vr4 dc = 0
  let trim = trim + 1
end

* steps and cross-talk
let rise_step = rise_of_r[1,31] - rise_of_r[0,30]
let fall_step = fall_of_f[1,31] - fall_of_f[0,30]
let fall_moved = abs(fall_of_r[1,31] - fall_of_r[0,30])
let rise_moved = abs(rise_of_f[1,31] - rise_of_f[0,30])
print rise_of_r fall_of_r rise_of_f fall_of_f
let rise_code0 = rise_of_r[0]
let rise_code1 = rise_of_r[1]
let rise_code16 = rise_of_r[16]
let rise_code31 = rise_of_r[31]
let fall_code0 = fall_of_f[0]
let fall_code1 = fall_of_f[1]
let fall_code16 = fall_of_f[16]
let fall_code31 = fall_of_f[31]
echo "rise_delay_code0_ps = $&rise_code0"
echo "rise_delay_code1_ps = $&rise_code1"
echo "rise_delay_code16_ps = $&rise_code16"
echo "rise_delay_code31_ps = $&rise_code31"
echo "fall_delay_code0_ps = $&fall_code0"
echo "fall_delay_code1_ps = $&fall_code1"
echo "fall_delay_code16_ps = $&fall_code16"
echo "fall_delay_code31_ps = $&fall_code31"
let rise_range = rise_of_r[31] - rise_of_r[0]
let fall_range = fall_of_f[31] - fall_of_f[0]
let rise_step_max = vecmax(rise_step)
let rise_step_min = vecmin(rise_step)
let fall_step_max = vecmax(fall_step)
let fall_step_min = vecmin(fall_step)
let fall_moved_max = vecmax(fall_moved)
let rise_moved_max = vecmax(rise_moved)
echo "rise_range_ps = $&rise_range"
echo "fall_range_ps = $&fall_range"
echo "rise_step_max_ps = $&rise_step_max"
echo "rise_step_min_ps = $&rise_step_min"
echo "fall_step_max_ps = $&fall_step_max"
echo "fall_step_min_ps = $&fall_step_min"
echo "fall_moved_by_rise_step_max_ps = $&fall_moved_max"
echo "rise_moved_by_fall_step_max_ps = $&rise_moved_max"
echo "ourquad: tran done"
.endc
.end
