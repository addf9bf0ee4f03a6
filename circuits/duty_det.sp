* Duty-cycle averaging filter
.subckt duty_det in avg vdd vss

* first section
R1 in mid {125k*res_scale}  $ 125k sets 5 ns with C1, and keeps the buffer load near 2.8 uA and its drive-resistance error near 0.1% of duty
C1 mid vss {40f*cap_scale}  $ 5 ns with R1

* second section
R2 mid avg {125k*res_scale}  $ equal to R1, so C2 costs only 5 ns of interaction in the settling
C2 avg vss {40f*cap_scale}  $ 5 ns with R2, large against the comparator input so kickback and charge sharing stay small

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
.ends duty_det
