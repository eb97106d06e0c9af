* FAGUS phase sampler
.subckt fagus_sampler clk d q vdd vss
* complement of d: the pair compares d against its own inverse
Ndi_n db d vss vss nmos_rvt nfin=2 l=21n
Ndi_p db d vdd vdd pmos_rvt nfin=2 l=21n
* StrongARM latch, evaluates on the rising clk; 4-fin pair and tail for a few ps of
* regeneration, latch at 2 fins to keep the clock load and power small
Ntail st clk vss vss nmos_rvt nfin=4 l=21n
Nin_p sa d st vss nmos_rvt nfin=4 l=21n
Nin_n sb db st vss nmos_rvt nfin=4 l=21n
Nlt_n1 on op sa vss nmos_rvt nfin=2 l=21n
Nlt_n2 op on sb vss nmos_rvt nfin=2 l=21n
Nlt_p1 on op vdd vdd pmos_rvt nfin=2 l=21n
Nlt_p2 op on vdd vdd pmos_rvt nfin=2 l=21n
* precharge while clk is low, 1 fin: 2 ns to do it
Npre_on on clk vdd vdd pmos_rvt nfin=1 l=21n
Npre_op op clk vdd vdd pmos_rvt nfin=1 l=21n
Npre_sa sa clk vdd vdd pmos_rvt nfin=1 l=21n
Npre_sb sb clk vdd vdd pmos_rvt nfin=1 l=21n
* SR latch of NANDs: on low (d high) sets q
Nsr1_n1 q on srm1 vss nmos_rvt nfin=2 l=21n
Nsr1_n2 srm1 qb vss vss nmos_rvt nfin=2 l=21n
Nsr1_p1 q on vdd vdd pmos_rvt nfin=2 l=21n
Nsr1_p2 q qb vdd vdd pmos_rvt nfin=2 l=21n
Nsr2_n1 qb op srm2 vss nmos_rvt nfin=2 l=21n
Nsr2_n2 srm2 q vss vss nmos_rvt nfin=2 l=21n
Nsr2_p1 qb op vdd vdd pmos_rvt nfin=2 l=21n
Nsr2_p2 qb q vdd vdd pmos_rvt nfin=2 l=21n
* wire loads
Cw_db db vss {cwire}
Cw_st st vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_on on vss {cwire}
Cw_op op vss {cwire}
Cw_qb qb vss {cwire}
Cw_srm1 srm1 vss {cwire}
Cw_srm2 srm2 vss {cwire}
.ends fagus_sampler
