strongarm offset by successive approximation
.include $HEADER
.include $NETLIST
.option method=trap
.csparam vddv={vdd}

* supplies
Vcmp vdd_cmp 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vload vdd_load 0 {vdd}

* cmp_clk at 500 MHz through two inverters
Vpulse pulse 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)
Nca_n clk_b pulse 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nca_p clk_b pulse vdd_clk vdd_clk pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_n clk clk_b 0 0 nmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Ncb_p clk clk_b vdd_clk vdd_clk pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_clk_b clk_b 0 {0.15f*wire_scale}
Cw_clk clk 0 {0.15f*wire_scale}

* eight comparators, each pin driven from its own DC level through 20k and 10 fF, near the source the sense mux and duty filter present
Vp0 src_p0 0 {vdd/2}
Vn0 src_n0 0 {vdd/2}
Rp0 src_p0 inp0 {20k*res_scale}
Rn0 src_n0 inn0 {20k*res_scale}
Cp0 inp0 0 {10f*cap_scale}
Cn0 inn0 0 {10f*cap_scale}
X0 inp0 inn0 clk outp0 outn0 vdd_cmp 0 strongarm
Nlp0_n logic_p0 outp0 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp0_p logic_p0 outp0 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln0_n logic_n0 outn0 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln0_p logic_n0 outn0 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp0 inp0 0 {0.15f*wire_scale}
Cw_inn0 inn0 0 {0.15f*wire_scale}
Cw_outp0 outp0 0 {0.15f*wire_scale}
Cw_outn0 outn0 0 {0.15f*wire_scale}
Cw_logic_p0 logic_p0 0 {0.15f*wire_scale}
Cw_logic_n0 logic_n0 0 {0.15f*wire_scale}
Vp1 src_p1 0 {vdd/2}
Vn1 src_n1 0 {vdd/2}
Rp1 src_p1 inp1 {20k*res_scale}
Rn1 src_n1 inn1 {20k*res_scale}
Cp1 inp1 0 {10f*cap_scale}
Cn1 inn1 0 {10f*cap_scale}
X1 inp1 inn1 clk outp1 outn1 vdd_cmp 0 strongarm
Nlp1_n logic_p1 outp1 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp1_p logic_p1 outp1 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln1_n logic_n1 outn1 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln1_p logic_n1 outn1 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp1 inp1 0 {0.15f*wire_scale}
Cw_inn1 inn1 0 {0.15f*wire_scale}
Cw_outp1 outp1 0 {0.15f*wire_scale}
Cw_outn1 outn1 0 {0.15f*wire_scale}
Cw_logic_p1 logic_p1 0 {0.15f*wire_scale}
Cw_logic_n1 logic_n1 0 {0.15f*wire_scale}
Vp2 src_p2 0 {vdd/2}
Vn2 src_n2 0 {vdd/2}
Rp2 src_p2 inp2 {20k*res_scale}
Rn2 src_n2 inn2 {20k*res_scale}
Cp2 inp2 0 {10f*cap_scale}
Cn2 inn2 0 {10f*cap_scale}
X2 inp2 inn2 clk outp2 outn2 vdd_cmp 0 strongarm
Nlp2_n logic_p2 outp2 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp2_p logic_p2 outp2 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln2_n logic_n2 outn2 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln2_p logic_n2 outn2 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp2 inp2 0 {0.15f*wire_scale}
Cw_inn2 inn2 0 {0.15f*wire_scale}
Cw_outp2 outp2 0 {0.15f*wire_scale}
Cw_outn2 outn2 0 {0.15f*wire_scale}
Cw_logic_p2 logic_p2 0 {0.15f*wire_scale}
Cw_logic_n2 logic_n2 0 {0.15f*wire_scale}
Vp3 src_p3 0 {vdd/2}
Vn3 src_n3 0 {vdd/2}
Rp3 src_p3 inp3 {20k*res_scale}
Rn3 src_n3 inn3 {20k*res_scale}
Cp3 inp3 0 {10f*cap_scale}
Cn3 inn3 0 {10f*cap_scale}
X3 inp3 inn3 clk outp3 outn3 vdd_cmp 0 strongarm
Nlp3_n logic_p3 outp3 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp3_p logic_p3 outp3 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln3_n logic_n3 outn3 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln3_p logic_n3 outn3 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp3 inp3 0 {0.15f*wire_scale}
Cw_inn3 inn3 0 {0.15f*wire_scale}
Cw_outp3 outp3 0 {0.15f*wire_scale}
Cw_outn3 outn3 0 {0.15f*wire_scale}
Cw_logic_p3 logic_p3 0 {0.15f*wire_scale}
Cw_logic_n3 logic_n3 0 {0.15f*wire_scale}
Vp4 src_p4 0 {vdd/2}
Vn4 src_n4 0 {vdd/2}
Rp4 src_p4 inp4 {20k*res_scale}
Rn4 src_n4 inn4 {20k*res_scale}
Cp4 inp4 0 {10f*cap_scale}
Cn4 inn4 0 {10f*cap_scale}
X4 inp4 inn4 clk outp4 outn4 vdd_cmp 0 strongarm
Nlp4_n logic_p4 outp4 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp4_p logic_p4 outp4 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln4_n logic_n4 outn4 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln4_p logic_n4 outn4 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp4 inp4 0 {0.15f*wire_scale}
Cw_inn4 inn4 0 {0.15f*wire_scale}
Cw_outp4 outp4 0 {0.15f*wire_scale}
Cw_outn4 outn4 0 {0.15f*wire_scale}
Cw_logic_p4 logic_p4 0 {0.15f*wire_scale}
Cw_logic_n4 logic_n4 0 {0.15f*wire_scale}
Vp5 src_p5 0 {vdd/2}
Vn5 src_n5 0 {vdd/2}
Rp5 src_p5 inp5 {20k*res_scale}
Rn5 src_n5 inn5 {20k*res_scale}
Cp5 inp5 0 {10f*cap_scale}
Cn5 inn5 0 {10f*cap_scale}
X5 inp5 inn5 clk outp5 outn5 vdd_cmp 0 strongarm
Nlp5_n logic_p5 outp5 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp5_p logic_p5 outp5 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln5_n logic_n5 outn5 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln5_p logic_n5 outn5 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp5 inp5 0 {0.15f*wire_scale}
Cw_inn5 inn5 0 {0.15f*wire_scale}
Cw_outp5 outp5 0 {0.15f*wire_scale}
Cw_outn5 outn5 0 {0.15f*wire_scale}
Cw_logic_p5 logic_p5 0 {0.15f*wire_scale}
Cw_logic_n5 logic_n5 0 {0.15f*wire_scale}
Vp6 src_p6 0 {vdd/2}
Vn6 src_n6 0 {vdd/2}
Rp6 src_p6 inp6 {20k*res_scale}
Rn6 src_n6 inn6 {20k*res_scale}
Cp6 inp6 0 {10f*cap_scale}
Cn6 inn6 0 {10f*cap_scale}
X6 inp6 inn6 clk outp6 outn6 vdd_cmp 0 strongarm
Nlp6_n logic_p6 outp6 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp6_p logic_p6 outp6 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln6_n logic_n6 outn6 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln6_p logic_n6 outn6 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp6 inp6 0 {0.15f*wire_scale}
Cw_inn6 inn6 0 {0.15f*wire_scale}
Cw_outp6 outp6 0 {0.15f*wire_scale}
Cw_outn6 outn6 0 {0.15f*wire_scale}
Cw_logic_p6 logic_p6 0 {0.15f*wire_scale}
Cw_logic_n6 logic_n6 0 {0.15f*wire_scale}
Vp7 src_p7 0 {vdd/2}
Vn7 src_n7 0 {vdd/2}
Rp7 src_p7 inp7 {20k*res_scale}
Rn7 src_n7 inn7 {20k*res_scale}
Cp7 inp7 0 {10f*cap_scale}
Cn7 inn7 0 {10f*cap_scale}
X7 inp7 inn7 clk outp7 outn7 vdd_cmp 0 strongarm
Nlp7_n logic_p7 outp7 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nlp7_p logic_p7 outp7 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln7_n logic_n7 outn7 0 0 nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nln7_p logic_n7 outn7 vdd_load vdd_load pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Cw_inp7 inp7 0 {0.15f*wire_scale}
Cw_inn7 inn7 0 {0.15f*wire_scale}
Cw_outp7 outp7 0 {0.15f*wire_scale}
Cw_outn7 outn7 0 {0.15f*wire_scale}
Cw_logic_p7 logic_p7 0 {0.15f*wire_scale}
Cw_logic_n7 logic_n7 0 {0.15f*wire_scale}
.control
* a mismatch run sets dvt_sigma=0.015 and one header seed per run, since every load of the circuit draws from the header's seed
let count = 8
let half = vddv/2
let offset = vector(count)*0
let step = 0.064
let failures = 0
let first_draw = @n.x0.ninp_a[delvtrand]

* halve the step each pass, moving each input difference towards its own trip point
let pass = 0
while pass < 9
  let k = 0
  while k < count
    let up = half + offset[k]/2
    let down = half - offset[k]/2
    alter vp$&k dc = $&up
    alter vn$&k dc = $&down
    let k = k + 1
  end
  tran 1p 3n
  let k = 0
  while k < count
    let decision = -1
    meas tran decision find v(outp$&k) at=2.95n
    if decision < 0
      let const.failures = const.failures + 1
    end
    if decision > half
      let const.offset[const.k] = const.offset[const.k] - const.step
    else
      let const.offset[const.k] = const.offset[const.k] + const.step
    end
    let k = k + 1
  end
  setplot const
  destroy all
  let step = step/2
  let pass = pass + 1
end

* report
let last_draw = @n.x0.ninp_a[delvtrand]
let draws_kept = abs(last_draw - first_draw) lt 1e-12
let offset_mv = offset*1e3
print offset_mv
let k = 0
while k < count
  let value = offset_mv[k]
  echo "offset_mv_$&k = $&value"
  let k = k + 1
end
let offset_mean = mean(offset_mv)
let offset_rms = sqrt(mean(offset_mv*offset_mv))
let offset_worst = vecmax(abs(offset_mv))
echo "offset_mean_mv = $&offset_mean"
echo "offset_rms_mv = $&offset_rms"
echo "offset_worst_mv = $&offset_worst"
let resolution = 2*step*1e3
echo "resolution_mv = $&resolution"
echo "meas_failures = $&failures"
echo "draws_kept = $&draws_kept"
echo "ourquad: tran done"
.endc
.end
