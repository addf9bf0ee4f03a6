* Ring part of a top netlist with the qdelay cells, for the ring deck's tests
* Written for tests/test_ring.py. Both qdelay cells take the skew's vsna and vspa, so the skew cannot steer them.
.subckt ourquad ckp ckn i q ib qb en kick injen qhold qrst vq
+ band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14
+ range_t0 range_t1 range_t2 range_t3 range_t4 range_t5 range_t6 vdd vss

* receiver and injection
Xrxp ckp ck vdd vss rx
Xrxn ckn ckb vdd vss rx
Xinject ck ckb injen vinj ta tb vdd vss inject

* bias and skew
Xbias en kick range_t0 range_t1 range_t2 range_t3 range_t4 range_t5 range_t6 vsn vsp vinj ibias vref ring_rst vdd vss bias
Xskew vq vsn vsp vsna vspa vsnb vspb ibias vdd vss skew

* ring
Xstage_a b_n b_p a_p a_n ta vsn vsp ring_rst band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14 vdd vss ilro_stage
Xstage_b a_p a_n b_p b_n tb vsn vsp ring_rst band_t0 band_t1 band_t2 band_t3 band_t4 band_t5 band_t6 band_t7 band_t8 band_t9 band_t10 band_t11 band_t12 band_t13 band_t14 vdd vss ilro_stage

* qdelay cells
Xqdelay_a a_p a_n da_p da_n vsna vspa vdd vss qdelay
Xqdelay_b b_p b_n db_p db_n vsna vspa vdd vss qdelay

* output buffers
Xbuf_i da_n i trim_rise0 trim_rise1 trim_rise2 trim_rise3 trim_rise4 trim_fall0 trim_fall1 trim_fall2 trim_fall3 trim_fall4 vdd vss buf
Xbuf_q db_p q trim_rise5 trim_rise6 trim_rise7 trim_rise8 trim_rise9 trim_fall5 trim_fall6 trim_fall7 trim_fall8 trim_fall9 vdd vss buf
Xbuf_ib da_p ib trim_rise10 trim_rise11 trim_rise12 trim_rise13 trim_rise14 trim_fall10 trim_fall11 trim_fall12 trim_fall13 trim_fall14 vdd vss buf
Xbuf_qb db_n qb trim_rise15 trim_rise16 trim_rise17 trim_rise18 trim_rise19 trim_fall15 trim_fall16 trim_fall17 trim_fall18 trim_fall19 vdd vss buf

* wire load
Cw_vsna vsna vss {0.15f*wire_scale}
Cw_vsn vsn vss {0.15f*wire_scale}
Cw_a_p a_p vss {0.15f*wire_scale}
Cw_da_n da_n vss {0.15f*wire_scale}
Cw_vq vq vss {0.15f*wire_scale}
.ends ourquad
