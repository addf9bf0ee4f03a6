* Receiver small-signal bench
.include $HEADER
.include $NETLIST
.option method=trap

* power the leg and its load
Vss vss 0 0
Vrx vdd_rx 0 {vdd}
Vld vdd_ld 0 {vdd}

* bias the input at mid-rail
Vin inp vss dc {vdd/2} ac 1
Xp inp ckp vdd_rx vss rx

* load with one injection NAND input
Nldn nand ckp vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldp nand ckp vdd_ld vdd_ld pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_nand nand vss {0.15f*wire_scale}

.control
op
let bias_g = v(xp.g)
let bias_x = v(xp.x)
let bias_out = v(ckp)
let idd_uw = -1e6 * i(vrx) * v(vdd_rx)
print bias_g bias_x bias_out idd_uw

* find the coupling corner
ac dec 40 1e6 20e9
let coupling = mag(v(xp.g))
let gain_db = db(v(xp.x) / v(xp.g))
meas ac coupling_8g find coupling at=8e9
let edge = coupling_8g / sqrt(2)
meas ac corner_hz when coupling=$&edge cross=1
meas ac stage_gain_db find gain_db at=1e9

* find the input capacitance
let cin_ff = -1e15 * imag(i(vin)) / (2 * pi * frequency)
meas ac cin_7g2_ff find cin_ff at=7.2e9
meas ac cin_8g0_ff find cin_ff at=8.0e9
meas ac cin_8g8_ff find cin_ff at=8.8e9
echo "ourquad: ac done"
.endc
.end
