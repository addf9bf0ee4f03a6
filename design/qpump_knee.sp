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
Vd2 d2 0 pwl(0 0.22 0.2n 0.22 2.2n 0.08)
I4 vsup g4 2u
Xd4 g4 g4 0 narr4
Xo4 d4 g4 0 narr4
Vd4 d4 0 pwl(0 0.22 0.2n 0.22 2.2n 0.08)

.control
* drain stepped down slowly from 0.22 V, currents relative to their value at 0.22 V
tran 1p 2.2n 0 1p
meas tran i2ref find i(Vd2) at=0.1n
meas tran i4ref find i(Vd4) at=0.1n
foreach vds 0.18 0.16 0.14 0.12 0.1 0.08
  let tvds = 0.2e-9 + (0.22 - $vds)/0.14*2e-9
  meas tran i2 find i(Vd2) at=$&tvds
  meas tran i4 find i(Vd4) at=$&tvds
  let two_wide = i2/i2ref
  let four_wide = i4/i4ref
  echo "vds = $vds"
  print two_wide four_wide
end
print v(g2)[0] v(g4)[0]
echo "ourquad: tran done"
.endc
.end
