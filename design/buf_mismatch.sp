buf delay spread under threshold mismatch
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/sampler.sp
.option method=trap
.csparam vddv={vdd}

* supplies, ramped so that each run starts from a power-up instead of an operating point
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vsrc vdd_src 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* ring-like source, 4 GHz with 40 ps edges (10 to 90% of a 0.57 V swing) and 50% duty, Cs less the five extra buffer inputs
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
Cs in 0 {7f*cap_scale}

* six buffers at mid code, each with its own lane loads, the other detector inputs tied
Xbuf0 in out0 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler0 out0 vdd_load 0 sampler
Xtspc0 out0 tspc_q0 tspc_qb0 vdd_load 0 tspc_div2
Xqdet0 out0 0 vdd_load vdd_load qdet_up0 qdet_dn0 vdd_load 0 qdet
Xmon0 out0 0 vdd_load vdd_load 0 0 mon_out0 vdd_load 0 mon_xor
Xduty0 out0 duty_avg0 vdd_load 0 duty_det
.ic v(xduty0.mid)={vdd/2} v(duty_avg0)={vdd/2}
Xbuf1 in out1 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler1 out1 vdd_load 0 sampler
Xtspc1 out1 tspc_q1 tspc_qb1 vdd_load 0 tspc_div2
Xqdet1 out1 0 vdd_load vdd_load qdet_up1 qdet_dn1 vdd_load 0 qdet
Xmon1 out1 0 vdd_load vdd_load 0 0 mon_out1 vdd_load 0 mon_xor
Xduty1 out1 duty_avg1 vdd_load 0 duty_det
.ic v(xduty1.mid)={vdd/2} v(duty_avg1)={vdd/2}
Xbuf2 in out2 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler2 out2 vdd_load 0 sampler
Xtspc2 out2 tspc_q2 tspc_qb2 vdd_load 0 tspc_div2
Xqdet2 out2 0 vdd_load vdd_load qdet_up2 qdet_dn2 vdd_load 0 qdet
Xmon2 out2 0 vdd_load vdd_load 0 0 mon_out2 vdd_load 0 mon_xor
Xduty2 out2 duty_avg2 vdd_load 0 duty_det
.ic v(xduty2.mid)={vdd/2} v(duty_avg2)={vdd/2}
Xbuf3 in out3 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler3 out3 vdd_load 0 sampler
Xtspc3 out3 tspc_q3 tspc_qb3 vdd_load 0 tspc_div2
Xqdet3 out3 0 vdd_load vdd_load qdet_up3 qdet_dn3 vdd_load 0 qdet
Xmon3 out3 0 vdd_load vdd_load 0 0 mon_out3 vdd_load 0 mon_xor
Xduty3 out3 duty_avg3 vdd_load 0 duty_det
.ic v(xduty3.mid)={vdd/2} v(duty_avg3)={vdd/2}
Xbuf4 in out4 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler4 out4 vdd_load 0 sampler
Xtspc4 out4 tspc_q4 tspc_qb4 vdd_load 0 tspc_div2
Xqdet4 out4 0 vdd_load vdd_load qdet_up4 qdet_dn4 vdd_load 0 qdet
Xmon4 out4 0 vdd_load vdd_load 0 0 mon_out4 vdd_load 0 mon_xor
Xduty4 out4 duty_avg4 vdd_load 0 duty_det
.ic v(xduty4.mid)={vdd/2} v(duty_avg4)={vdd/2}
Xbuf5 in out5 0 0 0 0 vdd_buf 0 0 0 0 vdd_buf vdd_buf 0 buf
Xsampler5 out5 vdd_load 0 sampler
Xtspc5 out5 tspc_q5 tspc_qb5 vdd_load 0 tspc_div2
Xqdet5 out5 0 vdd_load vdd_load qdet_up5 qdet_dn5 vdd_load 0 qdet
Xmon5 out5 0 vdd_load vdd_load 0 0 mon_out5 vdd_load 0 mon_xor
Xduty5 out5 duty_avg5 vdd_load 0 duty_det
.ic v(xduty5.mid)={vdd/2} v(duty_avg5)={vdd/2}

* wire loads
Cw_sa sa 0 {0.15f*wire_scale}
Cw_sb sb 0 {0.15f*wire_scale}
Cw_in in 0 {0.15f*wire_scale}
Cw_out0 out0 0 {0.15f*wire_scale}
Cw_tspc_q0 tspc_q0 0 {0.15f*wire_scale}
Cw_tspc_qb0 tspc_qb0 0 {0.15f*wire_scale}
Cw_qdet_up0 qdet_up0 0 {0.15f*wire_scale}
Cw_qdet_dn0 qdet_dn0 0 {0.15f*wire_scale}
Cw_mon_out0 mon_out0 0 {0.15f*wire_scale}
Cw_duty_avg0 duty_avg0 0 {0.15f*wire_scale}
Cw_out1 out1 0 {0.15f*wire_scale}
Cw_tspc_q1 tspc_q1 0 {0.15f*wire_scale}
Cw_tspc_qb1 tspc_qb1 0 {0.15f*wire_scale}
Cw_qdet_up1 qdet_up1 0 {0.15f*wire_scale}
Cw_qdet_dn1 qdet_dn1 0 {0.15f*wire_scale}
Cw_mon_out1 mon_out1 0 {0.15f*wire_scale}
Cw_duty_avg1 duty_avg1 0 {0.15f*wire_scale}
Cw_out2 out2 0 {0.15f*wire_scale}
Cw_tspc_q2 tspc_q2 0 {0.15f*wire_scale}
Cw_tspc_qb2 tspc_qb2 0 {0.15f*wire_scale}
Cw_qdet_up2 qdet_up2 0 {0.15f*wire_scale}
Cw_qdet_dn2 qdet_dn2 0 {0.15f*wire_scale}
Cw_mon_out2 mon_out2 0 {0.15f*wire_scale}
Cw_duty_avg2 duty_avg2 0 {0.15f*wire_scale}
Cw_out3 out3 0 {0.15f*wire_scale}
Cw_tspc_q3 tspc_q3 0 {0.15f*wire_scale}
Cw_tspc_qb3 tspc_qb3 0 {0.15f*wire_scale}
Cw_qdet_up3 qdet_up3 0 {0.15f*wire_scale}
Cw_qdet_dn3 qdet_dn3 0 {0.15f*wire_scale}
Cw_mon_out3 mon_out3 0 {0.15f*wire_scale}
Cw_duty_avg3 duty_avg3 0 {0.15f*wire_scale}
Cw_out4 out4 0 {0.15f*wire_scale}
Cw_tspc_q4 tspc_q4 0 {0.15f*wire_scale}
Cw_tspc_qb4 tspc_qb4 0 {0.15f*wire_scale}
Cw_qdet_up4 qdet_up4 0 {0.15f*wire_scale}
Cw_qdet_dn4 qdet_dn4 0 {0.15f*wire_scale}
Cw_mon_out4 mon_out4 0 {0.15f*wire_scale}
Cw_duty_avg4 duty_avg4 0 {0.15f*wire_scale}
Cw_out5 out5 0 {0.15f*wire_scale}
Cw_tspc_q5 tspc_q5 0 {0.15f*wire_scale}
Cw_tspc_qb5 tspc_qb5 0 {0.15f*wire_scale}
Cw_qdet_up5 qdet_up5 0 {0.15f*wire_scale}
Cw_qdet_dn5 qdet_dn5 0 {0.15f*wire_scale}
Cw_mon_out5 mon_out5 0 {0.15f*wire_scale}
Cw_duty_avg5 duty_avg5 0 {0.15f*wire_scale}

.control
let count = 6
let half = vddv/2
let rise = vector(count)*0
let fall = vector(count)*0
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
let k = 0
while k < count
  meas tran t_out_r when v(out$&k)=$&half rise=1 td=$&t_in_r
  meas tran t_out_f when v(out$&k)=$&half fall=1 td=$&t_in_f
  let const.rise[k] = (t_out_r - t_in_r)*1e12
  let const.fall[k] = (t_out_f - t_in_f)*1e12
  let k = k + 1
end
setplot const
let high_time = fall - rise
print rise fall high_time
let rise_mean = mean(rise)
let rise_sigma = sqrt(mean((rise - rise_mean)^2)*count/(count - 1))
let centre = (rise + fall)/2
let centre_mean = mean(centre)
let centre_sigma = sqrt(mean((centre - centre_mean)^2)*count/(count - 1))
let high_mean = mean(high_time)
let high_sigma = sqrt(mean((high_time - high_mean)^2)*count/(count - 1))
echo "rise_delay_mean_ps = $&rise_mean"
echo "rise_delay_sigma_ps = $&rise_sigma"
echo "centre_delay_sigma_ps = $&centre_sigma"
echo "high_time_shift_mean_ps = $&high_mean"
echo "high_time_shift_sigma_ps = $&high_sigma"
echo "ourquad: tran done"
.endc
.end
