* sense bench: switch settling, charge sharing and chopped decisions on the real comparator
.include $HEADER
.include $NETLIST
.option method=trap
.csparam vddv={vdd}

* supplies
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vdet vdd_det 0 {vdd}

* averages behind their own filters, each fed the mean of a phase at a set duty
* avg_qb sits one DAC step above mid-rail for the chopped decisions.
Vin_avg_i in_avg_i vss {0.55*vdd}
Xavg_i in_avg_i avg_i vdd_det vss duty_det
Vin_avg_q in_avg_q vss {0.45*vdd}
Xavg_q in_avg_q avg_q vdd_det vss duty_det
Vin_avg_ib in_avg_ib vss {0.5*vdd}
Xavg_ib in_avg_ib avg_ib vdd_det vss duty_det
Vin_avg_qb in_avg_qb vss {0.5*vdd+vdd/1024}
Xavg_qb in_avg_qb avg_qb vdd_det vss duty_det
Vin_mon in_mon vss {0.52*vdd}
Xmon in_mon mon vdd_det vss duty_det
* mon_xor ends in the same 200k and 40 fF section, so a duty_det stands in for its output

* mid-rail reference, a divider standing in for the bias block
Rref_top vdd_det ref {100k*res_scale}
Rref_bot ref vss {100k*res_scale}

* DAC at code 128, lines tied
Xdac vss vss vss vss vss vss vss vdd_dac dac vdd_dac vss rdac

* select and chop through one logic inverter each, so the sources are complements
* sel is 0 to 3 ns, 1 to 5 ns, 4 to 7 ns, 6 to 10 ns, then 3 with the comparator running
* chop goes high at 1 ns, low at 10 ns, then toggles on each falling comparator clock
Vsrc_sel0 src_sel0 vss pwl(0 {vdd} 3e-09 {vdd} 3.02e-09 {0} 5e-09 {0} 5.02e-09 {vdd} 1e-08 {vdd} 1.002e-08 {0} 3.1e-08 {0})
Vsrc_sel1 src_sel1 vss pwl(0 {vdd} 7e-09 {vdd} 7.02e-09 {0} 3.1e-08 {0})
Vsrc_sel2 src_sel2 vss pwl(0 {vdd} 5e-09 {vdd} 5.02e-09 {0} 1e-08 {0} 1.002e-08 {vdd} 3.1e-08 {vdd})
Vsrc_chop src_chop vss pwl(0 {vdd} 1e-09 {vdd} 1.02e-09 {0} 1e-08 {0} 1.002e-08 {vdd} 1.2e-08 {vdd} 1.202e-08 {0} 1.4e-08 {0} 1.402e-08 {vdd} 1.6e-08 {vdd} 1.602e-08 {0} 1.8e-08 {0} 1.802e-08 {vdd} 2e-08 {vdd} 2.002e-08 {0} 2.2e-08 {0} 2.202e-08 {vdd} 2.4e-08 {vdd} 2.402e-08 {0} 2.6e-08 {0} 2.602e-08 {vdd} 2.8e-08 {vdd} 2.802e-08 {0} 3.1e-08 {0})
Nsel0_n sel0 src_sel0 vss vss nmos_lvt nfin=1 l=20n
Nsel0_p sel0 src_sel0 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nsel1_n sel1 src_sel1 vss vss nmos_lvt nfin=1 l=20n
Nsel1_p sel1 src_sel1 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nsel2_n sel2 src_sel2 vss vss nmos_lvt nfin=1 l=20n
Nsel2_p sel2 src_sel2 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nchop_n chop src_chop vss vss nmos_lvt nfin=1 l=20n
Nchop_p chop src_chop vdd_logic vdd_logic pmos_lvt nfin=1 l=20n

* comparator clock, 500 MHz from 11 ns through two inverters, parked low before
Vsrc_clk src_clk vss pulse(0 {vdd} 11n 20p 20p {1n-20p} 2n)
Nclk_a_n clk_a src_clk vss vss nmos_lvt nfin=1 l=20n
Nclk_a_p clk_a src_clk vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nclk_b_n cmp_clk clk_a vss vss nmos_lvt nfin=2 l=20n
Nclk_b_p cmp_clk clk_a vdd_logic vdd_logic pmos_lvt nfin=2 l=20n

* block under test and its comparator
Xmux avg_i avg_q avg_ib avg_qb mon ref dac sel0 sel1 sel2 chop inp inn vdd_mux vss sense
Xcmp inp inn cmp_clk cmp_p cmp_n vdd_cmp vss strongarm

* wire loads
Cw_avg_i avg_i vss {0.15f*wire_scale}
Cw_avg_q avg_q vss {0.15f*wire_scale}
Cw_avg_ib avg_ib vss {0.15f*wire_scale}
Cw_avg_qb avg_qb vss {0.15f*wire_scale}
Cw_mon mon vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_dac dac vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_chop chop vss {0.15f*wire_scale}
Cw_clk_a clk_a vss {0.15f*wire_scale}
Cw_cmp_clk cmp_clk vss {0.15f*wire_scale}
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_cmp_p cmp_p vss {0.15f*wire_scale}
Cw_cmp_n cmp_n vss {0.15f*wire_scale}

.control
tran 1p 30n
let supply = v(vdd_mux)[0]
let half = supply / 2048

* settling to half a DAC step after each control edge, with the comparator parked
let err_chop_inp = abs(v(inp) - v(dac))
meas tran last_chop_inp when err_chop_inp=$&half cross=last from=1e-9 to=3e-9
let settle_chop_inp_ps = 1e12 * (last_chop_inp - 1e-9)
let err_chop_inn = abs(v(inn) - v(avg_i))
meas tran last_chop_inn when err_chop_inn=$&half cross=last from=1e-9 to=3e-9
let settle_chop_inn_ps = 1e12 * (last_chop_inn - 1e-9)
let err_sel1_inn = abs(v(inn) - v(avg_q))
meas tran last_sel1_inn when err_sel1_inn=$&half cross=last from=3e-9 to=5e-9
let settle_sel1_inn_ps = 1e12 * (last_sel1_inn - 3e-9)
let err_sel4_inn = abs(v(inn) - v(mon))
meas tran last_sel4_inn when err_sel4_inn=$&half cross=last from=5e-9 to=7e-9
let settle_sel4_inn_ps = 1e12 * (last_sel4_inn - 5e-9)
let err_sel6_inp = abs(v(inp) - v(ref))
meas tran last_sel6_inp when err_sel6_inp=$&half cross=last from=7e-9 to=10e-9
let settle_sel6_inp_ps = 1e12 * (last_sel6_inp - 7e-9)
let err_sel6_inn = abs(v(inn) - v(ref))
meas tran last_sel6_inn when err_sel6_inn=$&half cross=last from=7e-9 to=10e-9
let settle_sel6_inn_ps = 1e12 * (last_sel6_inn - 7e-9)
print settle_chop_inp_ps settle_chop_inn_ps settle_sel1_inn_ps settle_sel4_inn_ps settle_sel6_inp_ps settle_sel6_inn_ps

* charge sharing on a newly selected average, and its error 1 ns later
meas tran avg_q_before find v(avg_q) at=2.9e-9
meas tran avg_q_peak max v(avg_q) from=3e-9 to=5e-9
meas tran avg_q_1ns find v(avg_q) at=4e-9
let share_step_mv = 1e3 * (avg_q_peak - avg_q_before)
let share_after_1ns_mv = 1e3 * (avg_q_1ns - avg_q_before)
print share_step_mv share_after_1ns_mv

* chopped decisions with avg_qb one step above dac, and the error left on inp at each sampling edge
let wrong = 0
let worst_sample = 0
let k = 0
while k lt 9
  let t_edge = 11e-9 + 2e-9 * k
  let t_read = t_edge + 0.8e-9
  let t_ready = t_edge - 2e-12
  meas tran decision find v(cmp_p) at=$&t_read
  meas tran inp_now find v(inp) at=$&t_ready
  meas tran inn_now find v(inn) at=$&t_ready
  meas tran qb_now find v(avg_qb) at=$&t_ready
  meas tran dac_now find v(dac) at=$&t_ready
  let chop_high = k - 2 * floor(k / 2)
  let expect_high = 1 - chop_high
  let got_high = decision gt supply / 2
  if got_high ne expect_high
    let wrong = wrong + 1
  end
  let miss = abs(inp_now - inn_now) - abs(qb_now - dac_now)
  if abs(miss) gt abs(worst_sample)
    let worst_sample = miss
  end
  let k = k + 1
end
let wrong_decisions = wrong
let sample_error_uv = 1e6 * worst_sample
* kickback, and the bias it leaves at the sampling edge against the period average
meas tran qb_max max v(avg_qb) from=27e-9 to=29e-9
meas tran qb_min min v(avg_qb) from=27e-9 to=29e-9
meas tran dac_max max v(dac) from=27e-9 to=29e-9
meas tran dac_min min v(dac) from=27e-9 to=29e-9
meas tran inp_max max v(inp) from=27e-9 to=29e-9
meas tran inp_min min v(inp) from=27e-9 to=29e-9
let kick_avg_mv = 1e3 * (qb_max - qb_min)
let kick_dac_mv = 1e3 * (dac_max - dac_min)
let kick_inp_mv = 1e3 * (inp_max - inp_min)
meas tran qb_mean avg v(avg_qb) from=27e-9 to=29e-9
meas tran dac_mean avg v(dac) from=27e-9 to=29e-9
meas tran qb_edge find v(avg_qb) at=28.998e-9
meas tran dac_edge find v(dac) at=28.998e-9
let bias_avg_mv = 1e3 * (qb_edge - qb_mean)
let bias_dac_mv = 1e3 * (dac_edge - dac_mean)
meas tran mux_current avg i(vmux) from=0 to=30e-9
let mux_power_nw = -1e9 * mux_current * supply
print wrong_decisions sample_error_uv kick_inp_mv kick_avg_mv kick_dac_mv bias_avg_mv bias_dac_mv mux_power_nw
echo "ourquad: tran done"
.endc
.end
