* rdac bench: settling of out after a mid-scale code change
.include $HEADER
.include $NETLIST
.option method=trap
.param tcode=1n
.param tback=5n

* supplies
Vss vss 0 0
Vlogic vdd_logic 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vcmp vdd_cmp 0 {vdd}

* code lines through one logic inverter each, 127 at tcode goes to 128 and back at tback
* Bits 0 to 6 fall and bit 7 rises, the worst case for glitches.
Vsrc0 src0 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc1 src1 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc2 src2 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc3 src3 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc4 src4 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc5 src5 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc6 src6 vss pulse(0 {vdd} {tcode} 20p 20p {tback-tcode} 1)
Vsrc7 src7 vss pulse({vdd} 0 {tcode} 20p 20p {tback-tcode} 1)
Nline0_n line0 src0 vss vss nmos_lvt nfin=1 l=20n
Nline0_p line0 src0 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n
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
Nline7_n line7 src7 vss vss nmos_lvt nfin=1 l=20n
Nline7_p line7 src7 vdd_logic vdd_logic pmos_lvt nfin=1 l=20n

* current probes on the LSB and MSB lines
Vprobe0 line0 d0 0
Vprobe7 line7 d7 0

* block under test
Xdac d0 d1 d2 d3 d4 d5 d6 d7 dac vdd_dac vss rdac

* next stage, the mux with sel 0 puts dac on inn of the comparator, whose clock is parked low
* The other mux inputs sit on a mid-rail divider that stands in for the averages and the bias block.
Rmid_top vdd_mux mid {100k*res_scale}
Rmid_bot mid vss {100k*res_scale}
Xmux mid mid mid mid mid mid dac vss vss vss vss inp inn vdd_mux vss sense
Xcmp inp inn cmp_clk cmp_p cmp_n vdd_cmp vss strongarm
Vclk cmp_clk vss 0

* wire loads
Cw_line0 line0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
Cw_line7 line7 vss {0.15f*wire_scale}
Cw_dac dac vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_cmp_p cmp_p vss {0.15f*wire_scale}
Cw_cmp_n cmp_n vss {0.15f*wire_scale}

.control
tran 1p 9n
let supply = v(vdd_dac)[0]
let lsb = supply / 1024
let half = lsb / 2

* final levels at the end of each code
meas tran level128 avg v(dac) from=4.5e-9 to=5e-9
meas tran level127 avg v(dac) from=8.5e-9 to=9e-9
let step_lsb = (level128 - level127) / lsb
let code128_error_uv = 1e6 * (level128 - supply / 2)

* last exit from half a step around each final level
let up_hi = level128 + half
let up_lo = level128 - half
let down_hi = level127 + half
let down_lo = level127 - half
meas tran up_a when v(dac)=$&up_hi cross=last from=1e-9 to=5e-9
meas tran up_b when v(dac)=$&up_lo cross=last from=1e-9 to=5e-9
meas tran down_a when v(dac)=$&down_hi cross=last from=5e-9 to=9e-9
meas tran down_b when v(dac)=$&down_lo cross=last from=5e-9 to=9e-9
let up_last = up_a
if up_b gt up_a
  let up_last = up_b
end
let down_last = down_a
if down_b gt down_a
  let down_last = down_b
end
let settle_up_ps = 1e12 * (up_last - 1e-9)
let settle_down_ps = 1e12 * (down_last - 5e-9)
meas tran glitch_max max v(dac) from=1e-9 to=5e-9
meas tran glitch_min min v(dac) from=1e-9 to=5e-9
let glitch_lsb = (glitch_max - glitch_min) / lsb
print step_lsb code128_error_uv settle_up_ps settle_down_ps glitch_lsb

* code-line input capacitance from the charge of one edge
meas tran charge0 integ i(vprobe0) from=0.9e-9 to=3e-9
meas tran charge7 integ i(vprobe7) from=0.9e-9 to=3e-9
let cin_d0_ff = 1e15 * abs(charge0) / supply
let cin_d7_ff = 1e15 * abs(charge7) / supply
print cin_d0_ff cin_d7_ff
echo "ourquad: tran done"
.endc
.end
