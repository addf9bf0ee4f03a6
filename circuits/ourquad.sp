* ourquad receive clock, top netlist
.subckt ourquad ckp ckn i q ib qb en kick injen qhold qrst vq
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ range_t0 range_t1 range_t2 range_t3 range_t4 range_t5 range_t6
+ trim_rise0 trim_rise1 trim_rise2 trim_rise3 trim_rise4 trim_rise5 trim_rise6 trim_rise7 trim_rise8 trim_rise9 trim_rise10 trim_rise11 trim_rise12 trim_rise13 trim_rise14 trim_rise15 trim_rise16 trim_rise17 trim_rise18 trim_rise19
+ trim_fall0 trim_fall1 trim_fall2 trim_fall3 trim_fall4 trim_fall5 trim_fall6 trim_fall7 trim_fall8 trim_fall9 trim_fall10 trim_fall11 trim_fall12 trim_fall13 trim_fall14 trim_fall15 trim_fall16 trim_fall17 trim_fall18 trim_fall19
+ sel0 sel1 sel2 chop mon_sel0 mon_sel1 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_clk
+ cmp_outp cmp_outn clk_ring clk_ref vdd vss

* receiver and injection
Xrxp ckp ck vdd vss rx
Xrxn ckn ckb vdd vss rx
Xinject ck ckb injen vinj ta tb vdd vss inject

* bias and the cells' starve skew
Xbias en kick range_t0 range_t1 range_t2 range_t3 range_t4 range_t5 range_t6 vsn vsp vinj ibias vref ring_rst vdd vss bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdd vss skew

* ring, stage B takes stage A crossed so the pair oscillates, both held differential by ring_rst
Xstage_a b_n b_p a_p a_n ta vsn vsp ring_rst band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14 vdd vss ilro_stage
Xstage_b a_p a_n b_p b_n tb vsn vsp ring_rst band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14 vdd vss ilro_stage

* quadrature delay cells, one after each stage
Xqdelay_a a_p a_n da_p da_n vsna vspa vdd vss qdelay
Xqdelay_b b_p b_n db_p db_n vsnb vspb vdd vss qdelay

* output buffers
Xbuf_i da_p i trim_rise0 trim_rise1 trim_rise2 trim_rise3 trim_rise4 trim_fall0 trim_fall1 trim_fall2 trim_fall3 trim_fall4 vdd vss buf
Xbuf_q db_p q trim_rise5 trim_rise6 trim_rise7 trim_rise8 trim_rise9 trim_fall5 trim_fall6 trim_fall7 trim_fall8 trim_fall9 vdd vss buf
Xbuf_ib da_n ib trim_rise10 trim_rise11 trim_rise12 trim_rise13 trim_rise14 trim_fall10 trim_fall11 trim_fall12 trim_fall13 trim_fall14 vdd vss buf
Xbuf_qb db_n qb trim_rise15 trim_rise16 trim_rise17 trim_rise18 trim_rise19 trim_fall15 trim_fall16 trim_fall17 trim_fall18 trim_fall19 vdd vss buf

* quadrature loop
Xqdet i q ib qb up dn vdd vss qdet
Xqpump dn up qhold qrst vq vref ibias vdd vss qpump

* duty path and monitor
Xduty_i i avg_i vdd vss duty_det
Xduty_q q avg_q vdd vss duty_det
Xduty_ib ib avg_ib vdd vss duty_det
Xduty_qb qb avg_qb vdd vss duty_det
Xmon_xor i q ib qb mon_sel0 mon_sel1 mon vdd vss mon_xor
Xrdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dacout vdd vss rdac
Xsense avg_i avg_q avg_ib avg_qb mon vref dacout sel0 sel1 sel2 chop cinp cinn vdd vss sense
Xcomparator cinp cinn cmp_clk cmp_outp cmp_outn vdd vss strongarm

* logic clock, I divided by 8
Xring_div2 i ring2 ring2n vdd vss tspc_div2
Xring_div4 ring2 ring4 ring4n vdd vss tspc_div2
Xring_div8 ring4 clk_ring ring8n vdd vss tspc_div2

* counted clock, ck divided by 16
Xref_div2 ck ref2 ref2n vdd vss tspc_div2
Xref_div4 ref2 ref4 ref4n vdd vss tspc_div2
Xref_div8 ref4 ref8 ref8n vdd vss tspc_div2
Xref_div16 ref8 clk_ref ref16n vdd vss tspc_div2

* dummy divider inputs, so every phase and both clock legs see one divider
Xdummy_q q dummy_q dummy_qn vdd vss tspc_div2
Xdummy_ib ib dummy_ib dummy_ibn vdd vss tspc_div2
Xdummy_qb qb dummy_qb dummy_qbn vdd vss tspc_div2
Xdummy_ckb ckb dummy_ckb dummy_ckbn vdd vss tspc_div2

* wire load
Cw_ck ck vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ta ta vss {0.15f*wire_scale}
Cw_tb tb vss {0.15f*wire_scale}
Cw_vsn vsn vss {0.15f*wire_scale}
Cw_vsp vsp vss {0.15f*wire_scale}
Cw_vinj vinj vss {0.15f*wire_scale}
Cw_ibias ibias vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_ring_rst ring_rst vss {0.15f*wire_scale}
Cw_vsna vsna vss {0.15f*wire_scale}
Cw_vspa vspa vss {0.15f*wire_scale}
Cw_vsnb vsnb vss {0.15f*wire_scale}
Cw_vspb vspb vss {0.15f*wire_scale}
Cw_vq vq vss {0.15f*wire_scale}
Cw_a_p a_p vss {0.15f*wire_scale}
Cw_a_n a_n vss {0.15f*wire_scale}
Cw_b_p b_p vss {0.15f*wire_scale}
Cw_b_n b_n vss {0.15f*wire_scale}
Cw_da_p da_p vss {0.15f*wire_scale}
Cw_da_n da_n vss {0.15f*wire_scale}
Cw_db_p db_p vss {0.15f*wire_scale}
Cw_db_n db_n vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_avg_i avg_i vss {0.15f*wire_scale}
Cw_avg_q avg_q vss {0.15f*wire_scale}
Cw_avg_ib avg_ib vss {0.15f*wire_scale}
Cw_avg_qb avg_qb vss {0.15f*wire_scale}
Cw_mon mon vss {0.15f*wire_scale}
Cw_dacout dacout vss {0.15f*wire_scale}
Cw_cinp cinp vss {0.15f*wire_scale}
Cw_cinn cinn vss {0.15f*wire_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_ring4 ring4 vss {0.15f*wire_scale}
Cw_ref2 ref2 vss {0.15f*wire_scale}
Cw_ref4 ref4 vss {0.15f*wire_scale}
Cw_ref8 ref8 vss {0.15f*wire_scale}
Cw_dummy_q dummy_q vss {0.15f*wire_scale}
Cw_dummy_qn dummy_qn vss {0.15f*wire_scale}
Cw_dummy_ib dummy_ib vss {0.15f*wire_scale}
Cw_dummy_ibn dummy_ibn vss {0.15f*wire_scale}
Cw_dummy_qb dummy_qb vss {0.15f*wire_scale}
Cw_dummy_qbn dummy_qbn vss {0.15f*wire_scale}
Cw_dummy_ckb dummy_ckb vss {0.15f*wire_scale}
Cw_dummy_ckbn dummy_ckbn vss {0.15f*wire_scale}
Cw_ring2n ring2n vss {0.15f*wire_scale}
Cw_ring4n ring4n vss {0.15f*wire_scale}
Cw_ring8n ring8n vss {0.15f*wire_scale}
Cw_ref2n ref2n vss {0.15f*wire_scale}
Cw_ref4n ref4n vss {0.15f*wire_scale}
Cw_ref8n ref8n vss {0.15f*wire_scale}
Cw_ref16n ref16n vss {0.15f*wire_scale}
Cw_i i vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_ib ib vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_clk_ring clk_ring vss {0.15f*wire_scale}
Cw_clk_ref clk_ref vss {0.15f*wire_scale}
Cw_cmp_outp cmp_outp vss {0.15f*wire_scale}
Cw_cmp_outn cmp_outn vss {0.15f*wire_scale}
.ends ourquad
