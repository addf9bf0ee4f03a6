* Ring held by ring_rst, at range 0 and range 7 band 15
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/buf_input.sp

* supplies, the stages on their own
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vq vq 0 {vdd/2}

* clock legs at mid-rail through their pads
Vmid mid 0 {vdd/2}
Rckp mid ckp 50
Rckn mid ckn 50

* en high and kick high, so ring_rst holds both stages
Ven en 0 {vdd}
Vkick kick 0 {vdd}
Vinjen injen 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Vband band 0 {vdd}

.csparam vddv={vdd}

* ring blocks as the top netlist wires them
Xrxp ckp ck vdd 0 rx
Xrxn ckn ckb vdd 0 rx
Xinject ck ckb injen vinj ta tb vdd 0 inject
Xbias en kick g0 g1 g2 g3 g4 g5 g6 vsn vsp vinj ibias vref ring_rst vdd 0 bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdd 0 skew
Xstage_a b_n b_p a_p a_n ta vsn vsp ring_rst band band band band band band band band band band band band band band band vddr 0 ilro_stage
Xstage_b a_p a_n b_p b_n tb vsn vsp ring_rst band band band band band band band band band band band band band band band vddr 0 ilro_stage
Xload_i a_p vdd 0 buf_input
Xload_q b_p vdd 0 buf_input
Xload_ib a_n vdd 0 buf_input
Xload_qb b_n vdd 0 buf_input
Cw_ck ck 0 {0.15f*wire_scale}
Cw_ckb ckb 0 {0.15f*wire_scale}
Cw_ta ta 0 {0.15f*wire_scale}
Cw_tb tb 0 {0.15f*wire_scale}
Cw_vsn vsn 0 {0.15f*wire_scale}
Cw_vsp vsp 0 {0.15f*wire_scale}
Cw_vinj vinj 0 {0.15f*wire_scale}
Cw_ibias ibias 0 {0.15f*wire_scale}
Cw_vref vref 0 {0.15f*wire_scale}
Cw_ring_rst ring_rst 0 {0.15f*wire_scale}
Cw_vsna vsna 0 {0.15f*wire_scale}
Cw_vspa vspa 0 {0.15f*wire_scale}
Cw_vsnb vsnb 0 {0.15f*wire_scale}
Cw_vspb vspb 0 {0.15f*wire_scale}
Cw_a_p a_p 0 {0.15f*wire_scale}
Cw_a_n a_n 0 {0.15f*wire_scale}
Cw_b_p b_p 0 {0.15f*wire_scale}
Cw_b_n b_n 0 {0.15f*wire_scale}

.control
op
echo "ourquad: op done"
echo "range 0 held levels and stage current"
let stages = -i(vddr)
print v(a_p) v(a_n) v(b_p) v(b_n) v(ring_rst) stages
alter vg0 dc = $&vddv
alter vg1 dc = $&vddv
alter vg2 dc = $&vddv
alter vg3 dc = $&vddv
alter vg4 dc = $&vddv
alter vg5 dc = $&vddv
alter vg6 dc = $&vddv
op
echo "range 7 held levels and stage current"
let stages = -i(vddr)
print v(a_p) v(a_n) v(b_p) v(b_n) v(ring_rst) stages
.endc
.end
