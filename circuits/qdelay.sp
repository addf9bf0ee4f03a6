* Quadrature delay cell
.subckt qdelay inp inn outp outn vsn vsp vdd vss

* head and tail starve
Nheada head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half the skew's 8-fin reference, two and a half times the range current, for about T/6 of delay at tt
Ntaila tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to the head, since no injection shares the tail

* starved inverters
Npaa outn inp head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two one-fin fingers, so the ring node sees no more gate than the buffer input it replaces
Npab outn inp head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of Npa
Nnaa outn inp tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Npa
Nnab outn inp tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nna
Npba outp inn head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npa
Npbb outp inn head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Npb
Nnba outp inn tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nna
Nnbb outp inn tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nnb

* fixed output load, so the starve current rather than the head node's charge sets the edge
Cfp outp vss {1f*cap_scale}  $ about twice the buffer and latch gates, so the current sets the delay
Cfn outn vss {1f*cap_scale}  $ mirror of Cfp

* cross-coupled latch, starved with the inverters
Nlpp outp outn head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half the inverter, so both outputs cross together without holding the edge back
Nlnp outp outn tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nlpp
Nlpn outn outp head vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlpp
Nlnn outn outp tail vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlnp

* wire load
Cw_head head vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
.ends qdelay
