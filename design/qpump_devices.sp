Pump device characterisation
.include $HEADER
.include $NETLIST
.option method=trap

* the bias block's pump reference, modelled by its diode fed from an ideal 4 uA
Ibias vdd_ nb 4u
Vdd vdd_ 0 {vdd}
Ndio nb nb 0 0 nmos_lvt nfin=2 l=100n

* single fin, two-high and four-high stacks at the bias gate
Vd1 d1 0 0.35
N1 d1 nb 0 0 nmos_lvt nfin=1 l=100n
Vd2 d2 0 0.35
N2a d2 nb s2 0 nmos_lvt nfin=1 l=100n
N2b s2 nb 0 0 nmos_lvt nfin=1 l=100n
Vd4 d4 0 0.35
N4a d4 nb s4a 0 nmos_lvt nfin=1 l=100n
N4b s4a nb s4b 0 nmos_lvt nfin=1 l=100n
N4c s4b nb s4c 0 nmos_lvt nfin=1 l=100n
N4d s4c nb 0 0 nmos_lvt nfin=1 l=100n

* pmos two-high stack, diode reference carrying the nmos stack current
Vdp dp 0 0.35
Vgp gp 0 0.35
Np2a dp gp sp2 vdd_ pmos_lvt nfin=1 l=100n
Np2b sp2 gp vdd_ vdd_ pmos_lvt nfin=1 l=100n

.control
op
print v(nb)
print i(Vd1) i(Vd2) i(Vd4) i(Vdp)
dc Vd1 0.05 0.7 0.05
print i(Vd1) i(Vd2) i(Vd4)
alter Vd2 dc=0.35
echo sweep2
dc Vd2 0.05 0.7 0.05
print i(Vd2)
dc Vd4 0.05 0.7 0.05
print i(Vd4)
dc Vgp 0.0 0.5 0.025
print i(Vdp)
alter Vgp dc=0.26
dc Vdp 0.0 0.65 0.05
print i(Vdp)
echo "ourquad: op done"
.endc
.end
