* rdac bench: every code in one transient, INL, DNL and supply power
.include $HEADER
.include $NETLIST
.option method=trap
.param hold=0.5n

* supplies
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vdac vdd_dac 0 {vdd}

* binary count through one logic inverter per line, each code held for 0.5 ns
* The sources run inverted, so d(k) is low for the first 2^k codes and then alternates.
Vsrc0 src0 vss pulse({vdd} 0 {1*hold} 20p 20p {1*hold-20p} {2*hold})
Vsrc1 src1 vss pulse({vdd} 0 {2*hold} 20p 20p {2*hold-20p} {4*hold})
Vsrc2 src2 vss pulse({vdd} 0 {4*hold} 20p 20p {4*hold-20p} {8*hold})
Vsrc3 src3 vss pulse({vdd} 0 {8*hold} 20p 20p {8*hold-20p} {16*hold})
Vsrc4 src4 vss pulse({vdd} 0 {16*hold} 20p 20p {16*hold-20p} {32*hold})
Vsrc5 src5 vss pulse({vdd} 0 {32*hold} 20p 20p {32*hold-20p} {64*hold})
Vsrc6 src6 vss pulse({vdd} 0 {64*hold} 20p 20p {64*hold-20p} {128*hold})
Vsrc7 src7 vss pulse({vdd} 0 {128*hold} 20p 20p {128*hold-20p} {256*hold})
Nline0_n d0 src0 vss vss nmos_lvt nfin=1 l=20n
Nline0_p d0 src0 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline1_n d1 src1 vss vss nmos_lvt nfin=1 l=20n
Nline1_p d1 src1 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline2_n d2 src2 vss vss nmos_lvt nfin=1 l=20n
Nline2_p d2 src2 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline3_n d3 src3 vss vss nmos_lvt nfin=1 l=20n
Nline3_p d3 src3 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline4_n d4 src4 vss vss nmos_lvt nfin=1 l=20n
Nline4_p d4 src4 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline5_n d5 src5 vss vss nmos_lvt nfin=1 l=20n
Nline5_p d5 src5 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline6_n d6 src6 vss vss nmos_lvt nfin=1 l=20n
Nline6_p d6 src6 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
Nline7_n d7 src7 vss vss nmos_lvt nfin=1 l=20n
Nline7_p d7 src7 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n

* block under test
Xdac d0 d1 d2 d3 d4 d5 d6 d7 out vdd_dac vss rdac

* wire loads
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
Cw_d7 d7 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}

.control
let hold = 0.5e-9
let tstop = 256 * hold
tran 1p $&tstop
let supply = v(vdd_dac)[0]
let lsb = supply / 1024

* sample each code 20 ps before the next one starts
* The bits settle to well under 0.01 step within 0.3 ns of a change (rdac_settle).
let level = vector(256)
let power = vector(256)
let code = 0
while code lt 256
  let t_sample = (code + 1) * hold - 20e-12
  let t_start = code * hold + 0.4e-9
  meas tran sample find v(out) at=$&t_sample
  meas tran supply_current avg i(vdac) from=$&t_start to=$&t_sample
  let level[code] = sample
  let power[code] = -supply_current * supply
  let code = code + 1
end

* errors in steps of vdd/1024
let ideal = supply * (3 / 8 + vector(256) / 1024)
let error = (level - ideal) / lsb
let gain = (level[255] - level[0]) / 255
let inl = (level - level[0]) / gain - vector(256)
let dnl = vector(255)
let k = 0
while k lt 255
  let dnl[k] = (level[k + 1] - level[k]) / gain - 1
  let k = k + 1
end
let abs_error_max_lsb = vecmax(abs(error))
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
let code0_v = level[0]
let code128_v = level[128]
let code255_v = level[255]
let code128_error_lsb = error[128]
let code128_error_uv = 1e6 * (level[128] - supply / 2)
let gain_error_pct = 100 * (gain / lsb - 1)
let power_max_uw = 1e6 * vecmax(power)
let power_mean_uw = 1e6 * mean(power)
print code0_v code128_v code255_v code128_error_lsb code128_error_uv
print abs_error_max_lsb inl_max_lsb dnl_max_lsb gain_error_pct power_max_uw power_mean_uw
echo "ourquad: tran done"
.endc
.end
