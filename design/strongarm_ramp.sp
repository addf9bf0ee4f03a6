strongarm hysteresis, decision time and power on slow input ramps
.include $HEADER
.include $NETLIST
.option method=trap
.csparam vddv={vdd}
.param ramp=2m
.param span=80n
.csparam rampv={ramp}
.csparam spanv={span}

* supplies, one a comparator
Vup vdd_up 0 {vdd}
Vdown vdd_down 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vload vdd_load 0 {vdd}

* cmp_clk at 500 MHz through two inverters
Vpulse pulse 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
Nca_n clk_b pulse 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nca_p clk_b pulse vdd_clk vdd_clk pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_n clk clk_b 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_p clk clk_b vdd_clk vdd_clk pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* input ramps of 0.1 mV a cycle, through 20k and 10 fF standing in for the sense mux and the last RC section, which are not yet built
Vup_p src_up_p 0 pwl(0 {vdd/2-ramp/2} 0.5n {vdd/2-ramp/2} {0.5n+span} {vdd/2+ramp/2})
Vup_n src_up_n 0 pwl(0 {vdd/2+ramp/2} 0.5n {vdd/2+ramp/2} {0.5n+span} {vdd/2-ramp/2})
Vdown_p src_down_p 0 pwl(0 {vdd/2+ramp/2} 0.5n {vdd/2+ramp/2} {0.5n+span} {vdd/2-ramp/2})
Vdown_n src_down_n 0 pwl(0 {vdd/2-ramp/2} 0.5n {vdd/2-ramp/2} {0.5n+span} {vdd/2+ramp/2})
Rup_p src_up_p up_p {20k*res_scale}
Rup_n src_up_n up_n {20k*res_scale}
Rdown_p src_down_p down_p {20k*res_scale}
Rdown_n src_down_n down_n {20k*res_scale}
Cup_p up_p 0 {10f*cap_scale}
Cup_n up_n 0 {10f*cap_scale}
Cdown_p down_p 0 {10f*cap_scale}
Cdown_n down_n 0 {10f*cap_scale}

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
let slope = 2*rampv/spanv
tran 1p 81n

* trip points, taken half a ramp step before the clock edge that flipped
meas tran flip_up when v(up_outp)=$&half rise=1 td=1n
meas tran flip_down when v(down_outp)=$&half fall=1 td=1n
let edge_up = start + floor((flip_up - start)/period)*period
let edge_down = start + floor((flip_down - start)/period)*period
let trip_up = (-rampv + slope*(edge_up - start) - slope*period/2)*1e3
let trip_down = (rampv - slope*(edge_down - start) + slope*period/2)*1e3
let offset = (trip_up + trip_down)/2
let hysteresis = trip_up - trip_down
let decide_up = (flip_up - edge_up)*1e12
let decide_down = (flip_down - edge_down)*1e12
echo "trip_rising_mv = $&trip_up"
echo "trip_falling_mv = $&trip_down"
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "decision_time_under_0p1mv_ps = $&decide_up"
echo "decision_time_under_0p1mv_falling_ps = $&decide_down"

* power over whole cycles
meas tran current_up avg i(vup) from=2.5n to=80.5n
let power = -current_up*vddv*1e3
echo "power_mw = $&power"
echo "ourquad: tran done"
.endc
.end
