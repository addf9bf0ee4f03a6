* mon_xor bench: XOR edge asymmetry at exact quadrature, gain, input loads and power
.include $HEADER
.include $NETLIST
.option method=trap
.param fout=4.4g
.param tout={1/fout}
.csparam vddv={vdd}
.param qshift=0

* supplies
Vss vss 0 0
Vdrv vdd_drv 0 {vdd}
Vmon vdd_mon 0 {vdd}

* four phases, exactly a quarter period apart, through identical stages shaped like the buffer's last two
Vsrc_i src_i vss pulse(0 {vdd} 0 25p 25p {tout/2-25p} {tout})
Vsrc_q src_q vss pulse(0 {vdd} {tout/4+qshift} 25p 25p {tout/2-25p} {tout})
Vsrc_ib src_ib vss pulse(0 {vdd} {tout/2} 25p 25p {tout/2-25p} {tout})
Vsrc_qb src_qb vss pulse(0 {vdd} {3*tout/4} 25p 25p {tout/2-25p} {tout})
Ndrv_i_n drive_i src_i vss vss nmos_lvt nfin=2 l=20n
Ndrv_i_p drive_i src_i vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_i_n phase_i drive_i vss vss nmos_lvt nfin=4 l=20n
Nout_i_p phase_i drive_i vdd_drv vdd_drv pmos_lvt nfin=4 l=20n
Ndrv_q_n drive_q src_q vss vss nmos_lvt nfin=2 l=20n
Ndrv_q_p drive_q src_q vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_q_n phase_q drive_q vss vss nmos_lvt nfin=4 l=20n
Nout_q_p phase_q drive_q vdd_drv vdd_drv pmos_lvt nfin=4 l=20n
Ndrv_ib_n drive_ib src_ib vss vss nmos_lvt nfin=2 l=20n
Ndrv_ib_p drive_ib src_ib vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_ib_n phase_ib drive_ib vss vss nmos_lvt nfin=4 l=20n
Nout_ib_p phase_ib drive_ib vdd_drv vdd_drv pmos_lvt nfin=4 l=20n
Ndrv_qb_n drive_qb src_qb vss vss nmos_lvt nfin=2 l=20n
Ndrv_qb_p drive_qb src_qb vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nout_qb_n phase_qb drive_qb vss vss nmos_lvt nfin=4 l=20n
Nout_qb_p phase_qb drive_qb vdd_drv vdd_drv pmos_lvt nfin=4 l=20n

* other lane loads on each phase, as two-fin inverter inputs (sampler clock, qdet, divider)
Nload_i_n1 load_i phase_i vss vss nmos_lvt nfin=2 l=20n
Nload_i_p1 load_i phase_i vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_i_n2 load_i phase_i vss vss nmos_lvt nfin=2 l=20n
Nload_i_p2 load_i phase_i vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_i_n3 load_i phase_i vss vss nmos_lvt nfin=2 l=20n
Nload_i_p3 load_i phase_i vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_q_n1 load_q phase_q vss vss nmos_lvt nfin=2 l=20n
Nload_q_p1 load_q phase_q vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_q_n2 load_q phase_q vss vss nmos_lvt nfin=2 l=20n
Nload_q_p2 load_q phase_q vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_q_n3 load_q phase_q vss vss nmos_lvt nfin=2 l=20n
Nload_q_p3 load_q phase_q vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_ib_n1 load_ib phase_ib vss vss nmos_lvt nfin=2 l=20n
Nload_ib_p1 load_ib phase_ib vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_ib_n2 load_ib phase_ib vss vss nmos_lvt nfin=2 l=20n
Nload_ib_p2 load_ib phase_ib vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_ib_n3 load_ib phase_ib vss vss nmos_lvt nfin=2 l=20n
Nload_ib_p3 load_ib phase_ib vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_qb_n1 load_qb phase_qb vss vss nmos_lvt nfin=2 l=20n
Nload_qb_p1 load_qb phase_qb vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_qb_n2 load_qb phase_qb vss vss nmos_lvt nfin=2 l=20n
Nload_qb_p2 load_qb phase_qb vdd_drv vdd_drv pmos_lvt nfin=2 l=20n
Nload_qb_n3 load_qb phase_qb vss vss nmos_lvt nfin=2 l=20n
Nload_qb_p3 load_qb phase_qb vdd_drv vdd_drv pmos_lvt nfin=2 l=20n

* current probes into the block's inputs
Vprobe_i phase_i i 0
Vprobe_q phase_q q 0
Vprobe_ib phase_ib ib 0
Vprobe_qb phase_qb qb 0

* pair select, set by the loop below
Vs0 s0 vss 0
Vs1 s1 vss 0

* block under test
Xmon i q ib qb s0 s1 out vdd_mon vss mon_xor

* wire loads
Cw_drive_i drive_i vss {0.15f*wire_scale}
Cw_drive_q drive_q vss {0.15f*wire_scale}
Cw_drive_ib drive_ib vss {0.15f*wire_scale}
Cw_drive_qb drive_qb vss {0.15f*wire_scale}
Cw_phase_i phase_i vss {0.15f*wire_scale}
Cw_phase_q phase_q vss {0.15f*wire_scale}
Cw_phase_ib phase_ib vss {0.15f*wire_scale}
Cw_phase_qb phase_qb vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_load_i load_i vss {0.15f*wire_scale}
Cw_load_q load_q vss {0.15f*wire_scale}
Cw_load_ib load_ib vss {0.15f*wire_scale}
Cw_load_qb load_qb vss {0.15f*wire_scale}

* start the filters at mid-rail, where they settle at quadrature
.ic v(xmon.pair0_mid)={vdd/2} v(xmon.pair1_mid)={vdd/2} v(xmon.pair2_mid)={vdd/2} v(xmon.pair3_mid)={vdd/2} v(out)={vdd/2}

.control
let period = 1 / 4.4e9
let tstop = 26 * period
let t1 = 16 * period
let t2 = 24 * period

* all four XORs run whatever the selection, so one run gives every pair
let worst = 0
let selection = 0
while selection lt 2
  let v_s0 = selection * vddv
  alter vs0 dc = $&v_s0
  tran 0.5p $&tstop uic
  let supply = v(vdd_mon)[0]
  let vm = supply / 2

  * each pair's centre spacing from its crossings, against its XOR duty before the filter
  let pair = 0
  while pair lt 4
    if pair = 0
      let first = v(i)
      let second = v(q)
      let product = v(xmon.pair0_xor)
    end
    if pair = 1
      let first = v(q)
      let second = v(ib)
      let product = v(xmon.pair1_xor)
    end
    if pair = 2
      let first = v(ib)
      let second = v(qb)
      let product = v(xmon.pair2_xor)
    end
    if pair = 3
      let first = v(qb)
      let second = v(i)
      let product = v(xmon.pair3_xor)
    end
    meas tran ra when first=$&vm rise=1 td=$&t1
    meas tran fa when first=$&vm fall=1 td=$&ra
    meas tran rb when second=$&vm rise=1 td=$&ra
    meas tran fb when second=$&vm fall=1 td=$&rb
    let spacing = (rb + fb) / 2 - (ra + fa) / 2
    let expected_pct = 100 * 2 * spacing / period
    meas tran xor_mean avg product from=$&t1 to=$&t2
    let xor_pct = 100 * xor_mean / supply
    let asymmetry_pct = xor_pct - expected_pct
    if selection = 0
      echo "asymmetry_pct_pair$&pair = $&asymmetry_pct"
      if abs(asymmetry_pct) gt worst
        let worst = abs(asymmetry_pct)
      end
      if pair = 0
        set xor_first = "$&xor_pct"
      end
    end
    let pair = pair + 1
  end

  * input loads as the charge of one rising edge, with the port wiring ahead of the probes
  let reach = period / 8
  foreach phase i q ib qb
    meas tran edge when v($phase)=$&vm rise=1 td=$&t1
    let from_t = edge - reach
    let to_t = edge + reach
    meas tran charge integ i(vprobe_$phase) from=$&from_t to=$&to_t
    let cin_ff = 1e15 * charge / supply
    echo "cin_ff_{$phase}_sel$&selection = $&cin_ff"
  end

  * delay of I and Q from their sources, so a load that follows the selection shows as skew
  meas tran src_i_r when v(src_i)=$&vm rise=1 td=$&t1
  meas tran src_i_f when v(src_i)=$&vm fall=1 td=$&t1
  meas tran out_i_f when v(i)=$&vm fall=1 td=$&src_i_r
  meas tran out_i_r when v(i)=$&vm rise=1 td=$&src_i_f
  meas tran src_q_r when v(src_q)=$&vm rise=1 td=$&t1
  meas tran src_q_f when v(src_q)=$&vm fall=1 td=$&t1
  meas tran out_q_f when v(q)=$&vm fall=1 td=$&src_q_r
  meas tran out_q_r when v(q)=$&vm rise=1 td=$&src_q_f
  let skew_q_i_fs = 1e15 * ((out_q_f - src_q_r + out_q_r - src_q_f) - (out_i_f - src_i_r + out_i_r - src_i_f)) / 2
  echo "skew_q_i_fs_sel$&selection = $&skew_q_i_fs"

  * power from the block's own supply and from the phases
  let drawn = v(i) * i(vprobe_i) + v(q) * i(vprobe_q) + v(ib) * i(vprobe_ib) + v(qb) * i(vprobe_qb)
  meas tran p_inputs avg drawn from=$&t1 to=$&t2
  meas tran i_own avg i(vmon) from=$&t1 to=$&t2
  let power_inputs_uw = 1e6 * p_inputs
  let power_own_uw = -1e6 * i_own * supply
  echo "power_own_uw_sel$&selection = $&power_own_uw"
  echo "power_inputs_uw_sel$&selection = $&power_inputs_uw"
  let selection = selection + 1
end
let worst_asymmetry_pct = worst
print worst_asymmetry_pct

* gain, with Q alone late by 8/2048 of the period the I-Q pair must read 8 steps of vdd/1024 higher
alterparam qshift = 0.88778409e-12
reset
alter vs0 dc = 0
tran 0.5p $&tstop uic
let supply = v(vdd_mon)[0]
meas tran xor_mean avg v(xmon.pair0_xor) from=$&t1 to=$&t2
let shifted_pct = 100 * xor_mean / supply
let gain_steps = (shifted_pct - $xor_first) / (100 / 1024)
let gain_error_pct = 100 * (gain_steps / 8 - 1)
print gain_steps gain_error_pct
echo "ourquad: tran done"
.endc
.end
