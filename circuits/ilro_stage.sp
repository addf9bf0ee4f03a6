* Injection-locked ring stage
.subckt ilro_stage inp inn outp outn tail vstarve t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss

* starved inverters
Npa outn inp vdd vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins overpower the latch pull-down, which the tail limits
Nna outn inp tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ four fins must overpower the latch from rest; 30 nm for lower flicker noise
Npb outp inn vdd vdd pmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npa
Nnb outp inn tail vss nmos_lvt nfin=4 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nna

* cross-coupled latch, unstarved so the starve sets the drive against it
Nlpp outp outn vdd vdd pmos_lvt nfin=2 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ half the inverter, so the starved pull-down flips it; its fight with the tail current moves the switching instant
Nlnp outp outn vss vss nmos_lvt nfin=2 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ to vss, so the common-mode state is unstable; half the four-fin pull-up it must yield to
Nlpn outn outp vdd vdd pmos_lvt nfin=2 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlpp
Nlnn outn outp vss vss nmos_lvt nfin=2 l=30n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlnp

* shared tail
Ntail tail vstarve vss vss nmos_lvt nfin=12 l=40n delvtrand={dvt_sigma*agauss(0,1,1)}  $ saturated near 0.42 V, where the frequency is most sensitive to the starve

* band capacitors, thermometer coded
Cfp outp vss {3.5f*cap_scale}  $ fixed part of the node capacitance, sets band 0 near 5.9 GHz
Cfn outn vss {3.5f*cap_scale}  $ mirror of Cfp
Nsw0p bank0p t0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb0p outp bank0p {0.378f*cap_scale}  $ 5.4% of the node capacitance at band 0
Cw_bank0p bank0p vss {0.15f*wire_scale}
Nsw0n bank0n t0 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb0n outn bank0n {0.378f*cap_scale}  $ 5.4% of the node capacitance at band 0
Cw_bank0n bank0n vss {0.15f*wire_scale}
Nsw1p bank1p t1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb1p outp bank1p {0.398f*cap_scale}  $ 5.4% of the node capacitance at band 1
Cw_bank1p bank1p vss {0.15f*wire_scale}
Nsw1n bank1n t1 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb1n outn bank1n {0.398f*cap_scale}  $ 5.4% of the node capacitance at band 1
Cw_bank1n bank1n vss {0.15f*wire_scale}
Nsw2p bank2p t2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb2p outp bank2p {0.420f*cap_scale}  $ 5.4% of the node capacitance at band 2
Cw_bank2p bank2p vss {0.15f*wire_scale}
Nsw2n bank2n t2 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb2n outn bank2n {0.420f*cap_scale}  $ 5.4% of the node capacitance at band 2
Cw_bank2n bank2n vss {0.15f*wire_scale}
Nsw3p bank3p t3 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb3p outp bank3p {0.443f*cap_scale}  $ 5.4% of the node capacitance at band 3
Cw_bank3p bank3p vss {0.15f*wire_scale}
Nsw3n bank3n t3 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb3n outn bank3n {0.443f*cap_scale}  $ 5.4% of the node capacitance at band 3
Cw_bank3n bank3n vss {0.15f*wire_scale}
Nsw4p bank4p t4 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb4p outp bank4p {0.467f*cap_scale}  $ 5.4% of the node capacitance at band 4
Cw_bank4p bank4p vss {0.15f*wire_scale}
Nsw4n bank4n t4 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb4n outn bank4n {0.467f*cap_scale}  $ 5.4% of the node capacitance at band 4
Cw_bank4n bank4n vss {0.15f*wire_scale}
Nsw5p bank5p t5 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb5p outp bank5p {0.492f*cap_scale}  $ 5.4% of the node capacitance at band 5
Cw_bank5p bank5p vss {0.15f*wire_scale}
Nsw5n bank5n t5 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb5n outn bank5n {0.492f*cap_scale}  $ 5.4% of the node capacitance at band 5
Cw_bank5n bank5n vss {0.15f*wire_scale}
Nsw6p bank6p t6 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb6p outp bank6p {0.518f*cap_scale}  $ 5.4% of the node capacitance at band 6
Cw_bank6p bank6p vss {0.15f*wire_scale}
Nsw6n bank6n t6 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb6n outn bank6n {0.518f*cap_scale}  $ 5.4% of the node capacitance at band 6
Cw_bank6n bank6n vss {0.15f*wire_scale}
Nsw7p bank7p t7 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb7p outp bank7p {0.546f*cap_scale}  $ 5.4% of the node capacitance at band 7
Cw_bank7p bank7p vss {0.15f*wire_scale}
Nsw7n bank7n t7 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb7n outn bank7n {0.546f*cap_scale}  $ 5.4% of the node capacitance at band 7
Cw_bank7n bank7n vss {0.15f*wire_scale}
Nsw8p bank8p t8 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb8p outp bank8p {0.576f*cap_scale}  $ 5.4% of the node capacitance at band 8
Cw_bank8p bank8p vss {0.15f*wire_scale}
Nsw8n bank8n t8 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb8n outn bank8n {0.576f*cap_scale}  $ 5.4% of the node capacitance at band 8
Cw_bank8n bank8n vss {0.15f*wire_scale}
Nsw9p bank9p t9 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb9p outp bank9p {0.607f*cap_scale}  $ 5.4% of the node capacitance at band 9
Cw_bank9p bank9p vss {0.15f*wire_scale}
Nsw9n bank9n t9 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb9n outn bank9n {0.607f*cap_scale}  $ 5.4% of the node capacitance at band 9
Cw_bank9n bank9n vss {0.15f*wire_scale}
Nsw10p bank10p t10 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb10p outp bank10p {0.640f*cap_scale}  $ 5.4% of the node capacitance at band 10
Cw_bank10p bank10p vss {0.15f*wire_scale}
Nsw10n bank10n t10 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb10n outn bank10n {0.640f*cap_scale}  $ 5.4% of the node capacitance at band 10
Cw_bank10n bank10n vss {0.15f*wire_scale}
Nsw11p bank11p t11 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb11p outp bank11p {0.674f*cap_scale}  $ 5.4% of the node capacitance at band 11
Cw_bank11p bank11p vss {0.15f*wire_scale}
Nsw11n bank11n t11 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb11n outn bank11n {0.674f*cap_scale}  $ 5.4% of the node capacitance at band 11
Cw_bank11n bank11n vss {0.15f*wire_scale}
Nsw12p bank12p t12 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb12p outp bank12p {0.711f*cap_scale}  $ 5.4% of the node capacitance at band 12
Cw_bank12p bank12p vss {0.15f*wire_scale}
Nsw12n bank12n t12 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb12n outn bank12n {0.711f*cap_scale}  $ 5.4% of the node capacitance at band 12
Cw_bank12n bank12n vss {0.15f*wire_scale}
Nsw13p bank13p t13 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb13p outp bank13p {0.749f*cap_scale}  $ 5.4% of the node capacitance at band 13
Cw_bank13p bank13p vss {0.15f*wire_scale}
Nsw13n bank13n t13 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb13n outn bank13n {0.749f*cap_scale}  $ 5.4% of the node capacitance at band 13
Cw_bank13n bank13n vss {0.15f*wire_scale}
Nsw14p bank14p t14 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb14p outp bank14p {0.789f*cap_scale}  $ 5.4% of the node capacitance at band 14
Cw_bank14p bank14p vss {0.15f*wire_scale}
Nsw14n bank14n t14 vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, so its off junction adds little to the node
Cb14n outn bank14n {0.789f*cap_scale}  $ 5.4% of the node capacitance at band 14
Cw_bank14n bank14n vss {0.15f*wire_scale}

* wire load
Cw_tail tail vss {0.15f*wire_scale}
.ends ilro_stage
