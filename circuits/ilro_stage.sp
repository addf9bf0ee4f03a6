* Injection-locked ring stage
.subckt ilro_stage inp inn outp outn tail vsn vsp rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss

* head and tail starve
Nheada head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 48 fins against the 4-fin reference diodes, twelve times the range current
Nheadb head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nhead
Nheadc head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nhead
Nheadd head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nhead
Nheade head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nhead
Nheadf head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nhead
Nheadg head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Nhead
Nheadh head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Nhead
Nheadi head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 9 of Nhead
Nheadj head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 10 of Nhead
Nheadk head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 11 of Nhead
Nheadl head vsp vdd vdd pmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 12 of Nhead
Ntaila tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 39 fins, so with the injection source's mean half the falling edges see the head's current
Ntailb tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Ntail
Ntailc tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Ntail
Ntaild tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Ntail
Ntaile tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Ntail
Ntailf tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Ntail
Ntailg tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Ntail
Ntailh tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Ntail
Ntaili tail vsn vss vss nmos_lvt nfin=4 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 9 of Ntail
Ntailj tail vsn vss vss nmos_lvt nfin=3 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 10 of Ntail

* starved inverters
Npaa outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ the head and tail, not the device, set both edges up to range 7
Npab outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Npa
Npac outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Npa
Npad outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Npa
Npae outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Npa
Npaf outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Npa
Npag outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Npa
Npah outn inp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Npa
Nnaa outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Npa, since both rails carry the same starve
Nnab outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nna
Nnac outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nna
Nnad outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nna
Nnae outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nna
Nnaf outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nna
Nnag outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Nna
Nnah outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Nna
Npba outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npa
Npbb outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Npb
Npbc outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Npb
Npbd outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Npb
Npbe outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Npb
Npbf outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Npb
Npbg outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Npb
Npbh outp inn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Npb
Nnba outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nna
Nnbb outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nnb
Nnbc outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nnb
Nnbd outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nnb
Nnbe outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nnb
Nnbf outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nnb
Nnbg outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 7 of Nnb
Nnbh outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 8 of Nnb

* cross-coupled latch, starved with the inverters
Nlppa outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ three quarters of the inverter; at the head and tail it scales with the range and breaks any common-mode state
Nlppb outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nlpp
Nlppc outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nlpp
Nlppd outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nlpp
Nlppe outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nlpp
Nlppf outp outn head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nlpp
Nlnpa outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ matched to Nlpp
Nlnpb outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nlnp
Nlnpc outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nlnp
Nlnpd outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nlnp
Nlnpe outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nlnp
Nlnpf outp outn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nlnp
Nlpna outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlpp
Nlpnb outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nlpn
Nlpnc outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nlpn
Nlpnd outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nlpn
Nlpne outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nlpn
Nlpnf outn outp head vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nlpn
Nlnna outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlnp
Nlnnb outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 2 of Nlnn
Nlnnc outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 3 of Nlnn
Nlnnd outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 4 of Nlnn
Nlnne outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 5 of Nlnn
Nlnnf outn outp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ finger 6 of Nlnn

* reset switches
* A stage starved at both rails has a stable common-mode state, so rst high holds it differential.
* With both stages held alike, stage A's inputs oppose its state, and its switches then pass current
* through its latch and inverter devices, which no head or tail limits (about 0.3 mA at range 7).
Nrip rstb rst vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ local complement for the PMOS switch
Nrin rstb rst vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter, with Nrip
Nrsp outp rstb vdd vdd pmos_lvt nfin=6 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds outp high against the stage's inverter, where 4 fins lost at ss_hot range 7
Nrsn outn rst vss vss nmos_lvt nfin=6 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ holds outn low, matched to Nrsp
Nrdp outn vdd vdd vdd pmos_lvt nfin=6 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ off dummy, so outn carries the same junctions as outp
Nrdn outp vss vss vss nmos_lvt nfin=6 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ off dummy, so outp carries the same junctions as outn

* band capacitors, thermometer coded
Cfp outp vss {2.5f*cap_scale}  $ small, so the switched capacitors set most of the node
Cfn outn vss {2.5f*cap_scale}  $ mirror of Cfp
Nsw0p bank0p t0 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb0p outp bank0p {0.657f*cap_scale}  $ equal frequency step at band 0
Cw_bank0p bank0p vss {0.15f*wire_scale}
Nsw0n bank0n t0 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb0n outn bank0n {0.657f*cap_scale}  $ equal frequency step at band 0
Cw_bank0n bank0n vss {0.15f*wire_scale}
Nsw1p bank1p t1 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb1p outp bank1p {0.685f*cap_scale}  $ equal frequency step at band 1
Cw_bank1p bank1p vss {0.15f*wire_scale}
Nsw1n bank1n t1 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb1n outn bank1n {0.685f*cap_scale}  $ equal frequency step at band 1
Cw_bank1n bank1n vss {0.15f*wire_scale}
Nsw2p bank2p t2 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb2p outp bank2p {0.714f*cap_scale}  $ equal frequency step at band 2
Cw_bank2p bank2p vss {0.15f*wire_scale}
Nsw2n bank2n t2 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb2n outn bank2n {0.714f*cap_scale}  $ equal frequency step at band 2
Cw_bank2n bank2n vss {0.15f*wire_scale}
Nsw3p bank3p t3 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb3p outp bank3p {0.743f*cap_scale}  $ equal frequency step at band 3
Cw_bank3p bank3p vss {0.15f*wire_scale}
Nsw3n bank3n t3 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb3n outn bank3n {0.743f*cap_scale}  $ equal frequency step at band 3
Cw_bank3n bank3n vss {0.15f*wire_scale}
Nsw4p bank4p t4 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb4p outp bank4p {0.775f*cap_scale}  $ equal frequency step at band 4
Cw_bank4p bank4p vss {0.15f*wire_scale}
Nsw4n bank4n t4 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb4n outn bank4n {0.775f*cap_scale}  $ equal frequency step at band 4
Cw_bank4n bank4n vss {0.15f*wire_scale}
Nsw5p bank5p t5 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb5p outp bank5p {0.809f*cap_scale}  $ equal frequency step at band 5
Cw_bank5p bank5p vss {0.15f*wire_scale}
Nsw5n bank5n t5 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb5n outn bank5n {0.809f*cap_scale}  $ equal frequency step at band 5
Cw_bank5n bank5n vss {0.15f*wire_scale}
Nsw6p bank6p t6 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb6p outp bank6p {0.844f*cap_scale}  $ equal frequency step at band 6
Cw_bank6p bank6p vss {0.15f*wire_scale}
Nsw6n bank6n t6 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb6n outn bank6n {0.844f*cap_scale}  $ equal frequency step at band 6
Cw_bank6n bank6n vss {0.15f*wire_scale}
Nsw7p bank7p t7 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb7p outp bank7p {0.882f*cap_scale}  $ equal frequency step at band 7
Cw_bank7p bank7p vss {0.15f*wire_scale}
Nsw7n bank7n t7 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb7n outn bank7n {0.882f*cap_scale}  $ equal frequency step at band 7
Cw_bank7n bank7n vss {0.15f*wire_scale}
Nsw8p bank8p t8 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb8p outp bank8p {0.921f*cap_scale}  $ equal frequency step at band 8
Cw_bank8p bank8p vss {0.15f*wire_scale}
Nsw8n bank8n t8 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb8n outn bank8n {0.921f*cap_scale}  $ equal frequency step at band 8
Cw_bank8n bank8n vss {0.15f*wire_scale}
Nsw9p bank9p t9 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb9p outp bank9p {0.962f*cap_scale}  $ equal frequency step at band 9
Cw_bank9p bank9p vss {0.15f*wire_scale}
Nsw9n bank9n t9 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb9n outn bank9n {0.962f*cap_scale}  $ equal frequency step at band 9
Cw_bank9n bank9n vss {0.15f*wire_scale}
Nsw10p bank10p t10 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb10p outp bank10p {1.005f*cap_scale}  $ equal frequency step at band 10
Cw_bank10p bank10p vss {0.15f*wire_scale}
Nsw10n bank10n t10 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb10n outn bank10n {1.005f*cap_scale}  $ equal frequency step at band 10
Cw_bank10n bank10n vss {0.15f*wire_scale}
Nsw11p bank11p t11 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb11p outp bank11p {1.051f*cap_scale}  $ equal frequency step at band 11
Cw_bank11p bank11p vss {0.15f*wire_scale}
Nsw11n bank11n t11 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb11n outn bank11n {1.051f*cap_scale}  $ equal frequency step at band 11
Cw_bank11n bank11n vss {0.15f*wire_scale}
Nsw12p bank12p t12 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb12p outp bank12p {1.100f*cap_scale}  $ equal frequency step at band 12
Cw_bank12p bank12p vss {0.15f*wire_scale}
Nsw12n bank12n t12 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb12n outn bank12n {1.100f*cap_scale}  $ equal frequency step at band 12
Cw_bank12n bank12n vss {0.15f*wire_scale}
Nsw13p bank13p t13 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb13p outp bank13p {1.150f*cap_scale}  $ equal frequency step at band 13
Cw_bank13p bank13p vss {0.15f*wire_scale}
Nsw13n bank13n t13 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb13n outn bank13n {1.150f*cap_scale}  $ equal frequency step at band 13
Cw_bank13n bank13n vss {0.15f*wire_scale}
Nsw14p bank14p t14 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb14p outp bank14p {1.203f*cap_scale}  $ equal frequency step at band 14
Cw_bank14p bank14p vss {0.15f*wire_scale}
Nsw14n bank14n t14 vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins keep the switched capacitor's series resistance under 3 kohm
Cb14n outn bank14n {1.203f*cap_scale}  $ equal frequency step at band 14
Cw_bank14n bank14n vss {0.15f*wire_scale}

* wire load
Cw_head head vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}
.ends ilro_stage
