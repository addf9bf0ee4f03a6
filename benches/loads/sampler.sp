* Lane sampler load
.subckt sampler clk vdd vss

* data inputs near mid-rail, 10 mV apart
Rtop vdd inp {170k*res_scale}  $ with the bottom resistor, centres the pair on mid-rail for about 2 uA
Rgap inp inn {5k*res_scale}  $ 5k of the 345k chain puts 10 mV between the inputs
Rbottom inn vss {170k*res_scale}  $ matches Rtop, so the centre tracks vdd/2

* sampler
Xlatch inp inn clk outp outn vdd vss strongarm

* wire loads
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends sampler
