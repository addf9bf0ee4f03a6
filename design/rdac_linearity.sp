* rdac bench: every code at DC, INL, DNL and supply power
.include $HEADER
.include $NETLIST
.option method=trap itl1=1000

* supplies
Vss vss 0 0
Vdac vdd_dac 0 {vdd}

* code lines, set by the loop below
Vd0 d0 vss 0
Vd1 d1 vss 0
Vd2 d2 vss 0
Vd3 d3 vss 0
Vd4 d4 vss 0
Vd5 d5 vss 0
Vd6 d6 vss 0
Vd7 d7 vss 0

* block under test
Xdac d0 d1 d2 d3 d4 d5 d6 d7 out vdd_dac vss rdac

* wire loads
Cw_out out vss {0.15f*wire_scale}

.control
op
let supply_now = v(vdd_dac)
set first = $curplot
setplot const
let supply = {$first}.supply_now
let level = vector(256)
let power = vector(256)

* sweep every code in Gray order
* One bit changes per step, so each op converges from the last one without gmin stepping.
let step = 0
while step < 256
  let rest = step
  let bit = 0
  let code = 0
  let previous = rest - 2 * floor(rest / 2)
  while bit < 8
    let rest = floor(rest / 2)
    let next = rest - 2 * floor(rest / 2)
    let b = abs(previous - next)
    let code = code + b * 2^bit
    let v_bit = b * supply
    alter vd$&bit dc = $&v_bit
    let previous = next
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot const
  let level[code] = {$point}.v(out)
  let power[code] = -{$point}.i(vdac) * supply
  destroy $point
  let step = step + 1
end

* errors in steps of vdd/1024
let lsb = supply / 1024
let ideal = supply * (3 / 8 + vector(256) / 1024)
let error = (level - ideal) / lsb
let gain = (level[255] - level[0]) / 255
let inl = (level - level[0]) / gain - vector(256)
let dnl = vector(255)
let k = 0
while k < 255
  let dnl[k] = (level[k + 1] - level[k]) / gain - 1
  let k = k + 1
end

let abs_error_max_lsb = vecmax(abs(error))
let inl_max_lsb = vecmax(abs(inl))
let dnl_max_lsb = vecmax(abs(dnl))
let code0_v = level[0]
let code255_v = level[255]
let code128_v = level[128]
let code128_error_lsb = error[128]
let code128_error_uv = 1e6 * (level[128] - supply / 2)
let gain_error_pct = 100 * (gain / lsb - 1)
let power_max_uw = 1e6 * vecmax(power)
let power_mean_uw = 1e6 * mean(power)
print code0_v code128_v code255_v code128_error_lsb code128_error_uv
print abs_error_max_lsb inl_max_lsb dnl_max_lsb gain_error_pct power_max_uw power_mean_uw
echo "ourquad: op done"
.endc
.end
