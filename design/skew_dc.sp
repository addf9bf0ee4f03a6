* Skew references and supply current against vq
.include $HEADER
.include $ROOT/circuits/skew.sp
.include $ROOT/circuits/bias.sp

* supplies, the skew's own measured
Vdd vdd 0 {vdd}
Vskew vdds 0 {vdd}
Vq vq 0 {vdd/2}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0

* bias and skew
Xbias vdd 0 g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vdd 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdds 0 skew

* At range codes 0 and 7, sweep vq over the pump's range. Each sweep writes dc_r<code>.txt.
.control
set wr_singlescale
set wr_vecnames
let vddv = @vdd[dc]
let vlow = vddv/2 - 0.25
let vhigh = vddv/2 + 0.25
foreach code 0 7
  let level = vddv*($code/7)
  alter @vg0[dc] = level
  alter @vg1[dc] = level
  alter @vg2[dc] = level
  alter @vg3[dc] = level
  alter @vg4[dc] = level
  alter @vg5[dc] = level
  alter @vg6[dc] = level
  dc vq $&vlow $&vhigh 0.005
  wrdata dc_r{$code}.txt v(vsna) v(vsnb) v(vspa) v(vspb) v(vsn) v(vsp) i(vskew)
end
echo "ourquad: dc done"
.endc
.end
