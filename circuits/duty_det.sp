* Duty-cycle averaging filter
.subckt duty_det in avg vdd vss

* first section
R1 in mid {200k*res_scale}  $ 200k keeps the buffer load near 1.8 uA and its drive-resistance error under 0.1% of duty
C1 mid vss {40f*cap_scale}  $ 8 ns with R1

* second section
R2 mid avg {200k*res_scale}  $ equal to R1, so C2 costs only 8 ns of interaction in the settling
C2 avg vss {40f*cap_scale}  $ 8 ns with R2, large against the comparator input so kickback and charge sharing stay small

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
.ends duty_det
