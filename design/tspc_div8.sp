* Divide-by-8 chain bench
.include $HEADER
.include $NETLIST
.option method=trap rshunt=1e12
* Shunt every node with 1 Tohm, so the operating point with the stage supplies at zero is not singular.
.param fck=4g
.param tck={1/fck}

* power each stage from its own source, ramped while the clock runs
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}
Vd1 vdd_d1 0 pwl(0 0 100p 0 300p {vdd})
Vd2 vdd_d2 0 pwl(0 0 100p 0 300p {vdd})
Vd3 vdd_d3 0 pwl(0 0 100p 0 300p {vdd})

* shape the I phase from a pulse through two inverters
Vclk src vss pulse(0 {vdd} 0 20p 20p {tck/2-20p} {tck})
Ndrv1n mid src vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ shapes the pulse edges
Ndrv1p mid src vdd_drv vdd_drv pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ shapes the pulse edges
Ndrv2n iph mid vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the divider as the I buffer would
Ndrv2p iph mid vdd_drv vdd_drv pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ drives the divider as the I buffer would
Cw_mid mid vss {0.15f*wire_scale}
Cw_iph iph vss {0.15f*wire_scale}

* chain three stages, each clk behind a current probe
Vs1 iph c1 0
X1 c1 q1 qb1 vdd_d1 vss tspc_div2
Vs2 q1 c2 0
X2 c2 q2 qb2 vdd_d2 vss tspc_div2
Vs3 q2 c3 0
X3 c3 q3 qb3 vdd_d3 vss tspc_div2
Clogic q3 vss 1f  $ logic on clk_ring
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_qb1 qb1 vss {0.15f*wire_scale}
Cw_qb2 qb2 vss {0.15f*wire_scale}
Cw_qb3 qb3 vss {0.15f*wire_scale}

.control
let tup = 300e-12

* run the ends of the band range and the nominal rate
compose f_list values 2.5e9 4.0e9 6.5e9
let run = 0
while run < 3
  let fck = f_list[run]
  alterparam fck = $&fck
  reset
  let period = 1 / fck
  let tstop = tup + 48 * period
  tran 1p $&tstop

  let supply = v(vdd_drv)[0]
  let vm = supply / 2
  let vhigh = 0.8 * supply
  let vlow = 0.05 * supply
  let vtop = 0.95 * supply
  let f_ghz = fck / 1e9
  print f_ghz

  * check that every stage toggles on every input edge from the first one after power-up,
  * sampling each output just before the next input edge
  let wrong_total = 0
  let stage = 1
  while stage <= 3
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
  let div8_ok = wrong_total eq 0
  print div8_ok

  * measure power over three output cycles, and clk capacitance from the charge of three rising edges
  let tw = tstop - 24 * period
  let total_uw = 0
  let stage = 1
  while stage <= 3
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
  let run = run + 1
end
echo "ourquad: tran done"
.endc
.end
