* sense bench: input capacitance of the select and chop lines
.include $HEADER
.include $NETLIST
.option method=trap

* supplies
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vmux vdd_mux 0 {vdd}

* analog inputs on a mid-rail divider
Rmid_top vdd_mux mid {100k*res_scale}
Rmid_bot mid vss {100k*res_scale}

* each line toggles at 250 MHz through one logic inverter and a current probe
Vsrc_sel0 src_sel0 vss pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Vsrc_sel1 src_sel1 vss pulse(0 {vdd} 1.5n 20p 20p {2n-20p} 4n)
Vsrc_sel2 src_sel2 vss pulse(0 {vdd} 2n 20p 20p {2n-20p} 4n)
Vsrc_chop src_chop vss pulse(0 {vdd} 2.5n 20p 20p {2n-20p} 4n)
Nsel0_n drv_sel0 src_sel0 vss vss nmos_lvt nfin=1 l=20n
Nsel0_p drv_sel0 src_sel0 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nsel1_n drv_sel1 src_sel1 vss vss nmos_lvt nfin=1 l=20n
Nsel1_p drv_sel1 src_sel1 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nsel2_n drv_sel2 src_sel2 vss vss nmos_lvt nfin=1 l=20n
Nsel2_p drv_sel2 src_sel2 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nchop_n drv_chop src_chop vss vss nmos_lvt nfin=1 l=20n
Nchop_p drv_chop src_chop vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Vprobe_sel0 drv_sel0 sel0 0
Vprobe_sel1 drv_sel1 sel1 0
Vprobe_sel2 drv_sel2 sel2 0
Vprobe_chop drv_chop chop 0

* block under test
Xmux mid mid mid mid mid mid mid sel0 sel1 sel2 chop inp inn vdd_mux vss sense

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
Cw_drv_sel0 drv_sel0 vss {0.15f*wire_scale}
Cw_drv_sel1 drv_sel1 vss {0.15f*wire_scale}
Cw_drv_sel2 drv_sel2 vss {0.15f*wire_scale}
Cw_drv_chop drv_chop vss {0.15f*wire_scale}
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}

.control
tran 1p 5n uic

* charge of the rising edge after the start-up one, wire loads sit before the probes
let supply = v(vdd_mux)[0]
let vm = supply / 2
foreach line sel0 sel1 sel2 chop
  meas tran edge when v($line)=$&vm rise=2
  let from_t = edge - 0.2e-9
  let to_t = edge + 0.3e-9
  meas tran charge integ i(vprobe_$line) from=$&from_t to=$&to_t
  let cin_ff = 1e15 * charge / supply
  echo "cin_ff_$line = $&cin_ff"
end
echo "ourquad: tran done"
.endc
.end
