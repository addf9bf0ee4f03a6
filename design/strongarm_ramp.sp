strongarm hysteresis, decision time and power on slow input ramps
.include $HEADER
.include $NETLIST
.option method=trap
.csparam vddv={vdd}
.param ramp=1.95m
.param span=78n

* supplies, one a comparator, ramped so that the run starts from a power-up instead of an operating point
Vup vdd_up 0 pwl(0 0 50p {vdd})
Vdown vdd_down 0 pwl(0 0 50p {vdd})
Vclk vdd_clk 0 pwl(0 0 50p {vdd})
Vpath vdd_path 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* cmp_clk at 500 MHz through two inverters
Vpulse pulse 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
Nca_n clk_b pulse 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nca_p clk_b pulse vdd_clk vdd_clk pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_n clk clk_b 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_p clk clk_b vdd_clk vdd_clk pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* input ramps of 0.1 mV a cycle at the sources, set so that no clock edge sees exactly zero
Vup_p src_up_p 0 pwl(0 {vdd/2-ramp/2} 0.5n {vdd/2-ramp/2} {0.5n+span} {vdd/2+ramp/2})
Vup_n src_up_n 0 pwl(0 {vdd/2+ramp/2} 0.5n {vdd/2+ramp/2} {0.5n+span} {vdd/2-ramp/2})
Vdown_p src_down_p 0 pwl(0 {vdd/2+ramp/2} 0.5n {vdd/2+ramp/2} {0.5n+span} {vdd/2-ramp/2})
Vdown_n src_down_n 0 pwl(0 {vdd/2-ramp/2} 0.5n {vdd/2-ramp/2} {0.5n+span} {vdd/2+ramp/2})

* each ramp through a duty filter and the sense mux at sel 0, the unused mux inputs at mid-rail
Xfilt_up_p src_up_p avg_up_p vdd_path 0 duty_det
Xfilt_up_n src_up_n avg_up_n vdd_path 0 duty_det
Xfilt_down_p src_down_p avg_down_p vdd_path 0 duty_det
Xfilt_down_n src_down_n avg_down_n vdd_path 0 duty_det
Rmid_top vdd_path mid {100k*res_scale}
Rmid_bottom mid 0 {100k*res_scale}
Xsense_up avg_up_p mid mid mid mid mid avg_up_n 0 0 0 0 up_p up_n vdd_path 0 sense
Xsense_down avg_down_p mid mid mid mid mid avg_down_n 0 0 0 0 down_p down_n vdd_path 0 sense

* start the filters at the levels the ramps start from
.ic v(xfilt_up_p.mid)={vdd/2-ramp/2} v(avg_up_p)={vdd/2-ramp/2} v(xfilt_up_n.mid)={vdd/2+ramp/2} v(avg_up_n)={vdd/2+ramp/2}
.ic v(xfilt_down_p.mid)={vdd/2+ramp/2} v(avg_down_p)={vdd/2+ramp/2} v(xfilt_down_n.mid)={vdd/2-ramp/2} v(avg_down_n)={vdd/2-ramp/2}
.ic v(mid)={vdd/2}

* comparators under test
Xup up_p up_n clk up_outp up_outn vdd_up 0 strongarm
Xdown down_p down_n clk down_outp down_outn vdd_down 0 strongarm

* logic inputs, inverters standing in for the flip-flops
Nul_n up_logic_p up_outp 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nul_p up_logic_p up_outp vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Num_n up_logic_n up_outn 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Num_p up_logic_n up_outn vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ndl_n down_logic_p down_outp 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ndl_p down_logic_p down_outp vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ndm_n down_logic_n down_outn 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ndm_p down_logic_n down_outn vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* wire loads
Cw_clk_b clk_b 0 {0.15f*wire_scale}
Cw_clk clk 0 {0.15f*wire_scale}
Cw_mid mid 0 {0.15f*wire_scale}
Cw_avg_up_p avg_up_p 0 {0.15f*wire_scale}
Cw_avg_up_n avg_up_n 0 {0.15f*wire_scale}
Cw_avg_down_p avg_down_p 0 {0.15f*wire_scale}
Cw_avg_down_n avg_down_n 0 {0.15f*wire_scale}
Cw_up_p up_p 0 {0.15f*wire_scale}
Cw_up_n up_n 0 {0.15f*wire_scale}
Cw_down_p down_p 0 {0.15f*wire_scale}
Cw_down_n down_n 0 {0.15f*wire_scale}
Cw_up_outp up_outp 0 {0.15f*wire_scale}
Cw_up_outn up_outn 0 {0.15f*wire_scale}
Cw_down_outp down_outp 0 {0.15f*wire_scale}
Cw_down_outn down_outn 0 {0.15f*wire_scale}
Cw_up_logic_p up_logic_p 0 {0.15f*wire_scale}
Cw_up_logic_n up_logic_n 0 {0.15f*wire_scale}
Cw_down_logic_p down_logic_p 0 {0.15f*wire_scale}
Cw_down_logic_n down_logic_n 0 {0.15f*wire_scale}

.control
let half = vddv/2
let period = 2e-9
let start = 0.5e-9
tran 1p 79n uic

* input difference at the comparator pins on the clock edge that first decides the new way, and on the edge before
meas tran flip_up when v(up_outp)=$&half rise=1 td=1n
meas tran flip_down when v(down_outp)=$&half fall=1 td=1n
let edge_up = start + floor((flip_up - start)/period)*period
let edge_down = start + floor((flip_down - start)/period)*period
let before_up = edge_up - period
let before_down = edge_down - period
let diff_up = v(up_p) - v(up_n)
let diff_down = v(down_p) - v(down_n)
meas tran at_up find diff_up at=$&edge_up
meas tran at_down find diff_down at=$&edge_down
meas tran prior_up find diff_up at=$&before_up
meas tran prior_down find diff_down at=$&before_down
let trip_up = at_up*1e3
let trip_down = at_down*1e3
let miss_up = prior_up*1e3
let miss_down = prior_down*1e3
let offset = (trip_up + miss_up + trip_down + miss_down)/4
let hysteresis = trip_up - trip_down
let decide_up = (flip_up - edge_up)*1e12
let decide_down = (flip_down - edge_down)*1e12
echo "rising_decided_at_mv = $&trip_up"
echo "rising_missed_at_mv = $&miss_up"
echo "falling_decided_at_mv = $&trip_down"
echo "falling_missed_at_mv = $&miss_down"
echo "offset_mv = $&offset"
echo "hysteresis_bound_mv = $&hysteresis"
echo "decision_time_rising_ps = $&decide_up"
echo "decision_time_falling_ps = $&decide_down"

* power over whole cycles
meas tran current_up avg i(vup) from=2.5n to=78.5n
let power = -current_up*vddv*1e3
echo "power_mw = $&power"
echo "ourquad: tran done"
.endc
.end
