* Output buffer input stage as a ring load
* A copy of the input stage of circuits/buf.sp (Nin_* and Nrestore_*) with the same sizes, so each
* ring node sees the gate and Miller load of its buffer. Change it whenever that stage changes.
.subckt buf_input in vdd vss

* input stage
Nin_na inb in vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nin_na in buf
Nin_nb inb in vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nin_nb in buf
Nin_pa inb in vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nin_pa in buf
Nin_pb inb in vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nin_pb in buf
Nrestore_n clean inb vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nrestore_n in buf, the load on inb
Nrestore_p clean inb vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ as Nrestore_p in buf, the load on inb

* wire loads
Cw_inb inb vss {0.15f*wire_scale}
Cw_clean clean vss {0.15f*wire_scale}
.ends buf_input
