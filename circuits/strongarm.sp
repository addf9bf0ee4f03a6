* StrongARM comparator with SR latch
.subckt strongarm inp inn clk outp outn vdd vss

* clocked tail
Ntail tail clk vss vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins discharge the drains in a few ps yet keep the clock load small

* input pair
Ninp_a drain_p inp tail vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ each side two two-fin fingers, so the offset sigma is about the 15 mV of one device
Ninp_b drain_p inp tail vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the inp side
Ninn_a drain_n inn tail vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ first finger of the inn side
Ninn_b drain_n inn tail vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ second finger of the inn side

* cross-coupled pair
Nlatch_np latch_p latch_n drain_p vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins resolve 0.1 mV within about 110 ps at tt
Nlatch_nn latch_n latch_p drain_n vss nmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlatch_np
Nlatch_pp latch_p latch_n vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ two fins restore the winning side to the rail
Nlatch_pn latch_n latch_p vdd vdd pmos_lvt nfin=2 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nlatch_pp

* precharge
Npre_lp latch_p clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin resets about 1 fF well inside a quarter period at 4.4 GHz
Npre_ln latch_n clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npre_lp
Npre_dp drain_p clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ resets the drain too, so no charge is left from the last decision
Npre_dn drain_n clk vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Npre_dp

* isolation buffers, so the SR latch state never loads one latch node more than the other
Niso_pn sense_p latch_p vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter, both sides start every decision in the same state
Niso_pp sense_p latch_p vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum inverter
Niso_nn sense_n latch_n vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Niso_pn
Niso_np sense_n latch_n vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Niso_pp
Nset_pn set_p sense_p vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ restores the active-low set for the NAND latch
Nset_pp set_p sense_p vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ restores the active-low set for the NAND latch
Nset_nn set_n sense_n vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nset_pn
Nset_np set_n sense_n vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nset_pp

* SR latch, NAND pair
Nsr_pa outp set_p vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum gate, the logic input is the only load
Nsr_pb outp outn vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum gate
Nsr_na outp set_p stack_p vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum gate
Nsr_nb stack_p outn vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ minimum gate
Nsr_qa outn set_n vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsr_pa
Nsr_qb outn outp vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsr_pb
Nsr_ma outn set_n stack_n vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsr_na
Nsr_mb stack_n outp vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ mirror of Nsr_nb

* wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_drain_p drain_p vss {0.15f*wire_scale}
Cw_drain_n drain_n vss {0.15f*wire_scale}
Cw_latch_p latch_p vss {0.15f*wire_scale}
Cw_latch_n latch_n vss {0.15f*wire_scale}
Cw_sense_p sense_p vss {0.15f*wire_scale}
Cw_sense_n sense_n vss {0.15f*wire_scale}
Cw_set_p set_p vss {0.15f*wire_scale}
Cw_set_n set_n vss {0.15f*wire_scale}
Cw_stack_p stack_p vss {0.15f*wire_scale}
Cw_stack_n stack_n vss {0.15f*wire_scale}
.ends strongarm
