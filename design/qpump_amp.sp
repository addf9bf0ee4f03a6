Follower offset of the pump amplifier over the vq range
.include $HEADER
.include $NETLIST
.option method=trap

Vsup vsup 0 {vdd}
Xbias vsup 0 0 0 0 0 0 0 0 vsn vsp vinj ibias vref ring_rst vsup 0 bias

* amplifier copied from the pump, input swept, output unloaded
Nref vp ibias 0 0 nmos_lvt nfin=1 l=100n
Npdio vp vp vsup vsup pmos_lvt nfin=2 l=100n
Nfa_np fa_a vin fa_tn 0 nmos_lvt nfin=4 l=30n
Nfa_nm out out fa_tn 0 nmos_lvt nfin=4 l=30n
Nfa_nt fa_tn ibias 0 0 nmos_lvt nfin=1 l=100n
Nfa_pd fa_a fa_a vsup vsup pmos_lvt nfin=4 l=100n
Nfa_po out fa_a vsup vsup pmos_lvt nfin=4 l=100n
Nfa_pp fa_b vin fa_tp vsup pmos_lvt nfin=4 l=30n
Nfa_pm out out fa_tp vsup pmos_lvt nfin=4 l=30n
Nfa_pt fa_tp vp vsup vsup pmos_lvt nfin=2 l=100n
Nfa_nd fa_b fa_b 0 0 nmos_lvt nfin=4 l=100n
Nfa_no out fa_b 0 0 nmos_lvt nfin=4 l=100n
Vin vin 0 0.35

.control
dc Vin 0.1 0.6 0.05
let offset_mv = 1000*(v(out) - v(vin))
print offset_mv v(fa_tn) v(fa_tp)
echo "ourquad: op done"
.endc
.end
