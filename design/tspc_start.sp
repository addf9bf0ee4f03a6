* Divider start-state bench
.include $HEADER
.include $NETLIST
.option method=trap
.param fck=4g
.param tck={1/fck}

* set the forced start levels as fractions of vdd
.param sx=0
.param sy=0
.param sd=0
.param sq=0
.param sqb=0

* power each stage from its own source
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}
Vd1 vdd_d1 0 {vdd}
Vd2 vdd_d2 0 {vdd}
Vd3 vdd_d3 0 {vdd}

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

* force the storage and output nodes, released at t=0
.ic v(x1.x)={sx*vdd} v(x1.y)={sy*vdd} v(x1.d)={sd*vdd} v(q1)={sq*vdd} v(qb1)={sqb*vdd}
.ic v(x2.x)={sx*vdd} v(x2.y)={sy*vdd} v(x2.d)={sd*vdd} v(q2)={sq*vdd} v(qb2)={sqb*vdd}
.ic v(x3.x)={sx*vdd} v(x3.y)={sy*vdd} v(x3.d)={sd*vdd} v(q3)={sq*vdd} v(qb3)={sqb*vdd}

.control
let tup = 0

* start at mid-rail, then in a contradictory state, at both ends of the band range
compose f_list values 2.5e9 6.5e9 2.5e9 6.5e9
compose high_list values 0.5 0.5 1 1
compose low_list values 0.5 0.5 0 0
let run = 0
while run < 4
  let fck = f_list[run]
  let high = high_list[run]
  let low = low_list[run]
  alterparam fck = $&fck
  alterparam sx = $&high
  alterparam sy = $&low
  alterparam sd = $&high
  alterparam sq = $&high
  alterparam sqb = $&high
  reset
  let period = 1 / fck
  let tstop = tup + 48 * period
  tran 1p $&tstop

  let supply = v(vdd_drv)[0]
  let vm = supply / 2
  let vhigh = 0.8 * supply
  let f_ghz = fck / 1e9
  let start_high = high
  print f_ghz start_high

  * count the input edges each stage needs before it toggles on every one,
  * sampling each output just before the next input edge
  let worst_settle = 0
  let stage = 1
  while stage <= 3
    let clock_period = period * 2^(stage - 1)
    let count = floor((tstop - tup) / clock_period) - 2
    let wrong = 0
    let settle = 0
    let previous = -1
    meas tran edge when v(c$&stage)=$&vhigh rise=1 td=$&tup
    let k = 1
    while k <= count
      let next = k + 1
      meas tran edge when v(c$&stage)=$&vhigh rise=$&next td=$&tup
      let sample_time = edge - 2e-12
      meas tran level find v(q$&stage) at=$&sample_time
      let bit = level gt vm
      let bad = bit eq previous
      if level > 0.1 * supply
        if level < 0.9 * supply
          let bad = 1
        end
      end
      if bad
        let wrong = wrong + 1
        let settle = k
      end
      let previous = bit
      let k = k + 1
    end
    let edges = count
    let wrong_toggles = wrong
    let settle_edges = settle
    if settle > worst_settle
      let worst_settle = settle
    end
    print stage edges wrong_toggles settle_edges
    let stage = stage + 1
  end
  let start_ok = worst_settle eq 0
  print worst_settle start_ok
  let run = run + 1
end
echo "ourquad: tran done"
.endc
.end
