buf delay sensitivity to each device threshold
.include $HEADER
.include $NETLIST
.include $ROOT/benches/loads/sampler.sp
.option method=trap
.csparam vddv={vdd}

* supplies, ramped so that each run starts from a power-up instead of an operating point
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vsrc vdd_src 0 pwl(0 0 50p {vdd})
Vload vdd_load 0 pwl(0 0 50p {vdd})

* ring-like source, 4 GHz with 40 ps edges (10 to 90% of a 0.57 V swing) and 50% duty
Vpulse pulse 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Nsa_n sa pulse 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsa_p sa pulse vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_na sb sa 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_nb sb sa 0 0 nmos_lvt nfin=3 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_pa sb sa vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nsb_pb sb sa vdd_src vdd_src pmos_lvt nfin=4 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Rs sb in {1.5k*res_scale}
Rup vdd_src in {20k*res_scale}
Rdn in 0 {20k*res_scale}
Cs in 0 {8.5f*cap_scale}

* code bits at mid code
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 {vdd}

* buffer under test
Xbuf in out r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vdd_buf 0 buf

* lane loads, the other detector inputs tied
Xsampler out vdd_load 0 sampler
Xtspc out tspc_q tspc_qb vdd_load 0 tspc_div2
Xqdet out 0 vdd_load vdd_load qdet_up qdet_dn vdd_load 0 qdet
Xmon out 0 vdd_load vdd_load 0 0 mon_out vdd_load 0 mon_xor
Xduty out duty_avg vdd_load 0 duty_det

* start the averaging filters at mid-rail, where they settle
.ic v(xduty.mid)={vdd/2} v(duty_avg)={vdd/2}

* wire loads
Cw_sa sa 0 {0.15f*wire_scale}
Cw_sb sb 0 {0.15f*wire_scale}
Cw_in in 0 {0.15f*wire_scale}
Cw_out out 0 {0.15f*wire_scale}
Cw_tspc_q tspc_q 0 {0.15f*wire_scale}
Cw_tspc_qb tspc_qb 0 {0.15f*wire_scale}
Cw_qdet_up qdet_up 0 {0.15f*wire_scale}
Cw_qdet_dn qdet_dn 0 {0.15f*wire_scale}
Cw_mon_out mon_out 0 {0.15f*wire_scale}
Cw_duty_avg duty_avg 0 {0.15f*wire_scale}

.control
let half = vddv/2
let rise_sum = 0
let fall_sum = 0
let centre_sum = 0
let rise_now = 0
let fall_now = 0

* reference run with no shift
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
let rise_base = rise_now
let fall_base = fall_now
echo "rise_delay_ps = $&rise_base"
echo "fall_delay_ps = $&fall_base"

* shift one device at a time by one sigma
alter @n.xbuf.nin_na[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nin_na[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nin_na_rise_shift_ps = $&rise_shift"
echo "nin_na_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nin_nb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nin_nb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nin_nb_rise_shift_ps = $&rise_shift"
echo "nin_nb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nin_pa[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nin_pa[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nin_pa_rise_shift_ps = $&rise_shift"
echo "nin_pa_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nin_pb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nin_pb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nin_pb_rise_shift_ps = $&rise_shift"
echo "nin_pb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrestore_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrestore_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrestore_n_rise_shift_ps = $&rise_shift"
echo "nrestore_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrestore_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrestore_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrestore_p_rise_shift_ps = $&rise_shift"
echo "nrestore_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrmid_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrmid_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrmid_n_rise_shift_ps = $&rise_shift"
echo "nrmid_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrmid_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrmid_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrmid_p_rise_shift_ps = $&rise_shift"
echo "nrmid_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrlate_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrlate_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrlate_n_rise_shift_ps = $&rise_shift"
echo "nrlate_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrlate_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrlate_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrlate_p_rise_shift_ps = $&rise_shift"
echo "nrlate_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_na[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_na[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_na_rise_shift_ps = $&rise_shift"
echo "nrcut_na_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_nb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_nb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_nb_rise_shift_ps = $&rise_shift"
echo "nrcut_nb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_nc[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_nc[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_nc_rise_shift_ps = $&rise_shift"
echo "nrcut_nc_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_nd[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_nd[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_nd_rise_shift_ps = $&rise_shift"
echo "nrcut_nd_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_pa[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_pa[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_pa_rise_shift_ps = $&rise_shift"
echo "nrcut_pa_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nrcut_pb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nrcut_pb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nrcut_pb_rise_shift_ps = $&rise_shift"
echo "nrcut_pb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfmid_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfmid_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfmid_n_rise_shift_ps = $&rise_shift"
echo "nfmid_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfmid_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfmid_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfmid_p_rise_shift_ps = $&rise_shift"
echo "nfmid_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nflate_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nflate_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nflate_n_rise_shift_ps = $&rise_shift"
echo "nflate_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nflate_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nflate_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nflate_p_rise_shift_ps = $&rise_shift"
echo "nflate_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_na[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_na[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_na_rise_shift_ps = $&rise_shift"
echo "nfcut_na_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_nb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_nb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_nb_rise_shift_ps = $&rise_shift"
echo "nfcut_nb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_nc[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_nc[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_nc_rise_shift_ps = $&rise_shift"
echo "nfcut_nc_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_nd[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_nd[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_nd_rise_shift_ps = $&rise_shift"
echo "nfcut_nd_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_pa[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_pa[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_pa_rise_shift_ps = $&rise_shift"
echo "nfcut_pa_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nfcut_pb[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nfcut_pb[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nfcut_pb_rise_shift_ps = $&rise_shift"
echo "nfcut_pb_fall_shift_ps = $&fall_shift"

alter @n.xbuf.ndrive_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.ndrive_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "ndrive_n_rise_shift_ps = $&rise_shift"
echo "ndrive_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.ndrive_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.ndrive_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "ndrive_p_rise_shift_ps = $&rise_shift"
echo "ndrive_p_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nout_n[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nout_n[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nout_n_rise_shift_ps = $&rise_shift"
echo "nout_n_fall_shift_ps = $&fall_shift"

alter @n.xbuf.nout_p[delvtrand] = 0.015
tran 0.5p 0.9n uic
meas tran t_in_r when v(in)=$&half rise=2 td=0.3n
meas tran t_in_f when v(in)=$&half fall=2 td=0.3n
meas tran t_out_r when v(out)=$&half rise=1 td=$&t_in_r
meas tran t_out_f when v(out)=$&half fall=1 td=$&t_in_f
let const.rise_now = (t_out_r - t_in_r)*1e12
let const.fall_now = (t_out_f - t_in_f)*1e12
setplot const
destroy all
alter @n.xbuf.nout_p[delvtrand] = 0
let rise_shift = rise_now - rise_base
let fall_shift = fall_now - fall_base
let centre_shift = (rise_shift + fall_shift)/2
let rise_sum = rise_sum + rise_shift^2
let fall_sum = fall_sum + fall_shift^2
let centre_sum = centre_sum + centre_shift^2
echo "nout_p_rise_shift_ps = $&rise_shift"
echo "nout_p_fall_shift_ps = $&fall_shift"

* sigma of each edge and of the pulse centre, summed over the devices
let rise_sigma = sqrt(rise_sum)
let fall_sigma = sqrt(fall_sum)
let centre_sigma = sqrt(centre_sum)
echo "rise_sigma_ps = $&rise_sigma"
echo "fall_sigma_ps = $&fall_sigma"
echo "centre_sigma_ps = $&centre_sigma"
echo "ourquad: tran done"
.endc
.end
