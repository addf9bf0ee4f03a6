* Divide-by-16 chain bench
.include $HEADER
.include $NETLIST
.option method=trap
.param fck=8.8g
.param tck={1/fck}
.param vlo={vdd/2-0.2}
.param vhi={vdd/2+0.2}

* power each stage from its own source, ramped while the clock runs
Vss vss 0 0
Vrx vdd_rx 0 {vdd}
Vld vdd_ld 0 {vdd}
Vd1 vdd_d1 0 pwl(0 0 100p 0 300p {vdd})
Vd2 vdd_d2 0 pwl(0 0 100p 0 300p {vdd})
Vd3 vdd_d3 0 pwl(0 0 100p 0 300p {vdd})
Vd4 vdd_d4 0 pwl(0 0 100p 0 300p {vdd})

* drive one forwarded-clock leg from mid-rail
Vckp srcp vss pwl(0 {vdd/2} 12.5p {vhi} {tck/2-12.5p} {vhi} {tck/2+12.5p} {vlo} {tck-12.5p} {vlo} {tck+12.5p} {vhi}) r=12.5p
Rsp srcp padp 50
Cpp padp vss 50f

* receive it and load ck with one injection NAND input
Xrx padp ck vdd_rx vss rx
Nldn nand ck vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Nldp nand ck vdd_ld vdd_ld pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ NAND2 input of the injection block
Cw_ck ck vss {0.15f*wire_scale}
Cw_nand nand vss {0.15f*wire_scale}

* chain four stages, each clk behind a current probe
Vs1 ck c1 0
X1 c1 q1 qb1 vdd_d1 vss tspc_div2
Vs2 q1 c2 0
X2 c2 q2 qb2 vdd_d2 vss tspc_div2
Vs3 q2 c3 0
X3 c3 q3 qb3 vdd_d3 vss tspc_div2
Vs4 q3 c4 0
X4 c4 q4 qb4 vdd_d4 vss tspc_div2
Clogic q4 vss 1f  $ logic on clk_ref
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_qb1 qb1 vss {0.15f*wire_scale}
Cw_qb2 qb2 vss {0.15f*wire_scale}
Cw_qb3 qb3 vss {0.15f*wire_scale}
Cw_qb4 qb4 vss {0.15f*wire_scale}

.control
let tup = 300e-12
foreach fck 8.0e9 8.8e9 11.0e9
  alterparam fck = $fck
  reset
  let period = 1/$fck
  let tstop = tup + 100 * period
  tran 1p $&tstop

  let supply = v(vdd_rx)[0]
  let vm = supply / 2
  let vhigh = 0.8 * supply
  let vlow = 0.05 * supply
  let vtop = 0.95 * supply
  let f_ghz = $fck / 1e9
  print f_ghz

  * check that every stage toggles on every input edge from the first one after power-up,
  * sampling each output just before the next input edge
  * Input edges are taken at 80% of the supply, so a runt from a node left at mid-rail by the ramp is not counted.
  let wrong_total = 0
  let stage = 1
  while stage <= 4
    let clock_period = period * 2^(stage - 1)
    let count = floor((tstop - tup) / clock_period) - 2
    let wrong = 0
    let previous = -1
    let worst_delay = 0
    meas tran edge when v(c$&stage)=$&vhigh rise=1 td=$&tup
    let k = 1
    while k <= count
      let next = k + 1
      meas tran toggle when v(q$&stage)=$&vm cross=1 td=$&edge
      if k > 1
        if toggle - edge > worst_delay
          let worst_delay = toggle - edge
        end
      end
      meas tran edge when v(c$&stage)=$&vhigh rise=$&next td=$&tup
      let sample_time = edge - 2e-12
      meas tran level find v(q$&stage) at=$&sample_time
      let bit = level gt vm
      if level > 0.1 * supply
        if level < 0.9 * supply
          let wrong = wrong + 1
        end
      end
      if bit eq previous
        let wrong = wrong + 1
      end
      let previous = bit
      let k = k + 1
    end
    let edges = count
    let wrong_toggles = wrong
    let clk_to_q_ps = 1e12 * worst_delay
    let wrong_total = wrong_total + wrong
    print stage edges wrong_toggles clk_to_q_ps
    let stage = stage + 1
  end
  let ok = wrong_total eq 0
  let div16_ok = ok
  print div16_ok

  * measure power over four output cycles, and clk capacitance from the charge of three rising edges
  let tw = tstop - 64 * period
  let total_uw = 0
  let stage = 1
  while stage <= 4
    meas tran idd avg i(vd$&stage) from=$&tw to=$&tstop
    let charge = 0
    let swing = 0
    let k = 1
    while k <= 3
      meas tran edge_start when v(c$&stage)=$&vlow rise=$&k td=$&tw
      meas tran edge_end when v(c$&stage)=$&vtop rise=1 td=$&edge_start
      let t_from = edge_start - 5e-12
      let t_to = edge_end + 10e-12
      meas tran edge_charge integ i(vs$&stage) from=$&t_from to=$&t_to
      meas tran v_from find v(c$&stage) at=$&t_from
      meas tran v_to find v(c$&stage) at=$&t_to
      let charge = charge + edge_charge
      let swing = swing + v_to - v_from
      let k = k + 1
    end
    let power_uw = -1e6 * idd * supply
    let cclk_ff = 1e15 * charge / swing
    let total_uw = total_uw + power_uw
    print stage power_uw cclk_ff
    let stage = stage + 1
  end
  print total_uw
end
echo "ourquad: tran done"
.endc
.end
