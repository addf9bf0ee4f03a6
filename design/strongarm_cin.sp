strongarm input capacitance
.include $HEADER
.include $NETLIST
.option method=trap
.csparam vddv={vdd}

* supplies
Vcmp vdd_cmp 0 {vdd}
Vload vdd_load 0 {vdd}

* test sources on every input
Vclk clk 0 dc 0 ac 1 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
Vinp inp 0 dc {vdd/2+0.5m} ac 0
Vinn inn 0 dc {vdd/2-0.5m} ac 0

* comparator and its logic loads
X1 inp inn clk outp outn vdd_cmp 0 strongarm
Nlp_n logic_p outp 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp_p logic_p outp vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln_n logic_n outn 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln_p logic_n outn vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}
Cw_logic_p logic_p 0 {0.15f*wire_scale}
Cw_logic_n logic_n 0 {0.15f*wire_scale}

.control
* clk, small signal in each phase
ac lin 1 4e9 4e9
let clk_low_ff = -imag(i(vclk))/(2*pi*4e9)*1e15
echo "clk_cin_low_ff = $&clk_low_ff"
alter vclk dc = $&vddv
ac lin 1 4e9 4e9
let clk_high_ff = -imag(i(vclk))/(2*pi*4e9)*1e15
echo "clk_cin_high_ff = $&clk_high_ff"
alter vclk dc = 0

* data input, small signal in each phase
alter vclk ac = 0
alter vinp ac = 1
ac lin 1 4e9 4e9
let inp_low_ff = -imag(i(vinp))/(2*pi*4e9)*1e15
echo "inp_cin_precharge_ff = $&inp_low_ff"
alter vclk dc = $&vddv
ac lin 1 4e9 4e9
let inp_high_ff = -imag(i(vinp))/(2*pi*4e9)*1e15
echo "inp_cin_evaluate_ff = $&inp_high_ff"
alter vclk dc = 0

* clk, charge drawn on each edge
tran 0.5p 2.5n
meas tran charge_rise integ i(vclk) from=0.45n to=0.65n
meas tran charge_fall integ i(vclk) from=1.45n to=1.65n
let clk_rise_ff = -charge_rise/vddv*1e15
let clk_fall_ff = charge_fall/vddv*1e15
echo "clk_cin_rise_ff = $&clk_rise_ff"
echo "clk_cin_fall_ff = $&clk_fall_ff"
echo "ourquad: tran done"
.endc
.end
