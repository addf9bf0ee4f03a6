* Receiver bias settling bench
.include $HEADER
.include $NETLIST
.option method=trap
.param tck=125p

* power the leg and its load
Vss vss 0 0
Vrx vdd_rx 0 {vdd}
Vld vdd_ld 0 {vdd}

* start the 8 GHz leg at its low level, so the coupling capacitor begins 0.2 V off its mean
Vckp srcp vss pulse({vdd/2-0.2} {vdd/2+0.2} 0 25p 25p {tck/2-25p} {tck})
Rsp srcp padp 50
Cpp padp vss 50f
Xp padp ckp vdd_rx vss rx

* load with one injection NAND input
Nldn nand ckp vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldp nand ckp vdd_ld vdd_ld pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_nand nand vss {0.15f*wire_scale}

.control
tran 1p 80n

* average the bias over 5 ns windows and find when it comes within 2 mV of the last one
meas tran bias_final avg v(xp.g) from=75e-9 to=80e-9
let settle_ns = 80
let k = 15
while k > 0
  let t1 = (k - 1) * 5e-9
  let t2 = k * 5e-9
  meas tran bias avg v(xp.g) from=$&t1 to=$&t2
  if abs(bias - bias_final) < 2e-3
    let settle_ns = 1e9 * t1
  end
  let k = k - 1
end
print bias_final settle_ns
echo "ourquad: tran done"
.endc
.end
