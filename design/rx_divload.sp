* rx bench: both legs from the differential forwarded clock
.include $HEADER
.include $NETLIST
.option method=trap
.param fck=8g
.param tck={1/fck}
.param vlo={vdd/2-0.2}
.param vhi={vdd/2+0.2}

* supplies
Vss vss 0 0
Vrx vdd_rx 0 {vdd}
Vld vdd_ld 0 {vdd}

* forwarded clock legs in antiphase
* Start both legs at mid-rail, so the coupling capacitors begin at their final charge.
Vckp srcp vss pwl(0 {vdd/2} 12.5p {vhi} {tck/2-12.5p} {vhi} {tck/2+12.5p} {vlo} {tck-12.5p} {vlo} {tck+12.5p} {vhi}) r=12.5p
Vckn srcn vss pwl(0 {vdd/2} 12.5p {vlo} {tck/2-12.5p} {vlo} {tck/2+12.5p} {vhi} {tck-12.5p} {vhi} {tck+12.5p} {vlo}) r=12.5p
Rsp srcp padp 50
Rsn srcn padn 50
Cpp padp vss 50f
Cpn padn vss 50f

* receivers, with a current probe on the true leg
Vsense padp inp 0
Xp inp ckp vdd_rx vss rx
Xn padn ckn vdd_rx vss rx

* hang the first divide-by-16 stage on the true leg only
Xdiv ckp dq dqb vdd_ld vss tspc_div2
Cw_dq dq vss {0.15f*wire_scale}
Cw_dqb dqb vss {0.15f*wire_scale}

* injection NAND inputs
Nldnp nandp ckp vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldpp nandp ckp vdd_ld vdd_ld pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldnn nandn ckn vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldpn nandn ckn vdd_ld vdd_ld pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_nandp nandp vss {0.15f*wire_scale}
Cw_nandn nandn vss {0.15f*wire_scale}

.control
set ncycles = 24
foreach fck 8.0e9
  alterparam fck = $fck
  reset
  tran 1p 8n

  * window of whole cycles at the end
  let period = 1/$fck
  let tw = 8e-9 - ($ncycles + 2) * period
  let tend = tw + $ncycles * period
  let vm = v(vdd_rx)[0] / 2
  let supply = v(vdd_rx)[0]

  * edge times cycle by cycle
  let sum_dp = 0
  let sum_dn = 0
  let sum_rise = 0
  let sum_fall = 0
  let sum_skew_r = 0
  let sum_skew_f = 0
  let k = 1
  while k <= $ncycles
    meas tran pad_r when v(padp)=$&vm rise=$&k td=$&tw
    meas tran pad_f when v(padp)=$&vm fall=1 td=$&pad_r
    meas tran p_r when v(ckp)=$&vm rise=1 td=$&pad_r
    meas tran p_f when v(ckp)=$&vm fall=1 td=$&pad_f
    meas tran n_f when v(ckn)=$&vm fall=1 td=$&pad_r
    meas tran n_r when v(ckn)=$&vm rise=1 td=$&pad_f
    meas tran n_f2 when v(ckn)=$&vm fall=1 td=$&n_r
    let sum_dp = sum_dp + (p_f - p_r) / period
    let sum_dn = sum_dn + (n_f2 - n_r) / period
    let sum_rise = sum_rise + (p_r - pad_r)
    let sum_fall = sum_fall + (p_f - pad_f)
    let sum_skew_r = sum_skew_r + (p_r - n_f)
    let sum_skew_f = sum_skew_f + (n_r - p_f)
    let k = k + 1
  end

  * levels and supply
  meas tran ckp_max max v(ckp) from=$&tw to=$&tend
  meas tran ckp_min min v(ckp) from=$&tw to=$&tend
  meas tran ckn_max max v(ckn) from=$&tw to=$&tend
  meas tran ckn_min min v(ckn) from=$&tw to=$&tend
  meas tran irx avg i(vrx) from=$&tw to=$&tend
  let iin_mag = abs(i(vsense))
  meas tran iin_abs avg iin_mag from=$&tw to=$&tend
  meas tran pad_max max v(padp) from=$&tw to=$&tend
  meas tran pad_min min v(padp) from=$&tw to=$&tend
  meas tran bias_early avg v(xp.g) from=1e-9 to=2e-9
  meas tran bias_late avg v(xp.g) from=$&tw to=$&tend

  let f_ghz = $fck / 1e9
  let duty_p_pct = 100 * sum_dp / $ncycles
  let duty_n_pct = 100 * sum_dn / $ncycles
  let delay_rise_ps = 1e12 * sum_rise / $ncycles
  let delay_fall_ps = 1e12 * sum_fall / $ncycles
  let skew_p_rise_ps = 1e12 * sum_skew_r / $ncycles
  let skew_p_fall_ps = 1e12 * sum_skew_f / $ncycles
  let high_p_pct = 100 * ckp_max / supply
  let low_p_pct = 100 * ckp_min / supply
  let high_n_pct = 100 * ckn_max / supply
  let low_n_pct = 100 * ckn_min / supply
  let power_uw = -1e6 * irx * supply / 2
  let cin_ff = 1e15 * iin_abs * period / (2 * (pad_max - pad_min))
  print f_ghz duty_p_pct duty_n_pct delay_rise_ps delay_fall_ps skew_p_rise_ps skew_p_fall_ps
  print high_p_pct low_p_pct high_n_pct low_n_pct power_uw cin_ff bias_early bias_late
end
echo "ourquad: tran done"
.endc
.end
