Knee of the pump unit arrays at 2 uA
.include $HEADER
.include $NETLIST
.option method=trap rshunt=1e12

Vsup vsup 0 {vdd}

* two-high arrays two and four wide, each with its own diode copy at 2 uA
.subckt narr d g vss
Nt1 d g m vss nmos_lvt nfin=1 l=100n
Nt2 d g m vss nmos_lvt nfin=1 l=100n
Nb1 m g vss vss nmos_lvt nfin=1 l=100n
Nb2 m g vss vss nmos_lvt nfin=1 l=100n
.ends narr
.subckt narr4 d g vss
Nt1 d g m vss nmos_lvt nfin=1 l=100n
Nt2 d g m vss nmos_lvt nfin=1 l=100n
Nt3 d g m vss nmos_lvt nfin=1 l=100n
Nt4 d g m vss nmos_lvt nfin=1 l=100n
Nb1 m g vss vss nmos_lvt nfin=1 l=100n
Nb2 m g vss vss nmos_lvt nfin=1 l=100n
Nb3 m g vss vss nmos_lvt nfin=1 l=100n
Nb4 m g vss vss nmos_lvt nfin=1 l=100n
.ends narr4
I2 vsup g2 2u
Xd2 g2 g2 0 narr
Xo2 d2 g2 0 narr
Vd2 d2 0 0.35
I4 vsup g4 2u
Xd4 g4 g4 0 narr4
Xo4 d4 g4 0 narr4
Vd4 d4 0 0.35

.control
* drain current against drain voltage, relative to 0.22 V
alter Vd2 dc=0.22
alter Vd4 dc=0.22
op
* keep the references as strings, each op starts a new plot
let i2ref = i(Vd2)
let i4ref = i(Vd4)
set i2_value = "$&i2ref"
set i4_value = "$&i4ref"
print v(g2) v(g4)
foreach vds 0.08 0.1 0.12 0.14 0.16 0.18
  alter Vd2 dc=$vds
  alter Vd4 dc=$vds
  op
  let two_wide = i(Vd2)/($i2_value)
  let four_wide = i(Vd4)/($i4_value)
  echo "vds = $vds"
  print two_wide four_wide
end
echo "ourquad: op done"
.endc
.end
