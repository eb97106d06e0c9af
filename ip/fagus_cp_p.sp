* FAGUS proportional charge pump
.subckt fagus_cp_p up upb dn dnb en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp vdd vss
* control: dynamic steering only with en and no force
Nenb_n enb en vss vss nmos_rvt nfin=1 l=21n
Nenb_p enb en vdd vdd pmos_rvt nfin=1 l=21n
Nsen_n1 sen enb vss vss nmos_rvt nfin=1 l=21n
Nsen_n2 sen frc_up vss vss nmos_rvt nfin=1 l=21n
Nsen_n3 sen frc_dn vss vss nmos_rvt nfin=1 l=21n
Nsen_p1 senm1 enb vdd vdd pmos_rvt nfin=2 l=21n
Nsen_p2 senm2 frc_up senm1 vdd pmos_rvt nfin=2 l=21n
Nsen_p3 sen frc_dn senm2 vdd pmos_rvt nfin=2 l=21n
Nsenb_n senb sen vss vss nmos_rvt nfin=1 l=21n
Nsenb_p senb sen vdd vdd pmos_rvt nfin=1 l=21n
Nfub_n frc_upb frc_up vss vss nmos_rvt nfin=1 l=21n
Nfub_p frc_upb frc_up vdd vdd pmos_rvt nfin=1 l=21n
Nfdb_n frc_dnb frc_dn vss vss nmos_rvt nfin=1 l=21n
Nfdb_p frc_dnb frc_dn vdd vdd pmos_rvt nfin=1 l=21n
* late dn complement: the PFD's dnb leads dn by a stage, upb leads up; gating the sink's
* vcm path from dn through one more stage gives the sink the source's order of edges
* (vp path on, then vcm path off; vp off, then vcm on), so their edge charges cancel
Ndnl_n dnl dn vss vss nmos_rvt nfin=3 l=21n
Ndnl_p dnl dn vdd vdd pmos_rvt nfin=3 l=21n
* trim: a group's gates follow the bias line or sit at the rail
Ntinv_t4_n tb_t4 trim4 vss vss nmos_rvt nfin=1 l=21n
Ntinv_t4_p tb_t4 trim4 vdd vdd pmos_rvt nfin=1 l=21n
Ngp_t4_pass gp_t4 trim4 pb vss nmos_rvt nfin=2 l=21n
Ngp_t4_off gp_t4 trim4 vdd vdd pmos_rvt nfin=2 l=21n
Ngn_t4_pass gn_t4 trim4 nb vss nmos_rvt nfin=2 l=21n
Ngn_t4_off gn_t4 tb_t4 vss vss nmos_rvt nfin=2 l=21n
Ntinv_t3_n tb_t3 trim3 vss vss nmos_rvt nfin=1 l=21n
Ntinv_t3_p tb_t3 trim3 vdd vdd pmos_rvt nfin=1 l=21n
Ngp_t3_pass gp_t3 trim3 pb vss nmos_rvt nfin=2 l=21n
Ngp_t3_off gp_t3 trim3 vdd vdd pmos_rvt nfin=2 l=21n
Ngn_t3_pass gn_t3 trim3 nb vss nmos_rvt nfin=2 l=21n
Ngn_t3_off gn_t3 tb_t3 vss vss nmos_rvt nfin=2 l=21n
Ntinv_t2_n tb_t2 trim2 vss vss nmos_rvt nfin=1 l=21n
Ntinv_t2_p tb_t2 trim2 vdd vdd pmos_rvt nfin=1 l=21n
Ngp_t2_pass gp_t2 trim2 pb vss nmos_rvt nfin=2 l=21n
Ngp_t2_off gp_t2 trim2 vdd vdd pmos_rvt nfin=2 l=21n
Ngn_t2_pass gn_t2 trim2 nb vss nmos_rvt nfin=2 l=21n
Ngn_t2_off gn_t2 tb_t2 vss vss nmos_rvt nfin=2 l=21n
Ntinv_t1_n tb_t1 trim1 vss vss nmos_rvt nfin=1 l=21n
Ntinv_t1_p tb_t1 trim1 vdd vdd pmos_rvt nfin=1 l=21n
Ngp_t1_pass gp_t1 trim1 pb vss nmos_rvt nfin=2 l=21n
Ngp_t1_off gp_t1 trim1 vdd vdd pmos_rvt nfin=2 l=21n
Ngn_t1_pass gn_t1 trim1 nb vss nmos_rvt nfin=2 l=21n
Ngn_t1_off gn_t1 tb_t1 vss vss nmos_rvt nfin=2 l=21n
Ntinv_t0_n tb_t0 trim0 vss vss nmos_rvt nfin=1 l=21n
Ntinv_t0_p tb_t0 trim0 vdd vdd pmos_rvt nfin=1 l=21n
Ngp_t0_pass gp_t0 trim0 pb vss nmos_rvt nfin=2 l=21n
Ngp_t0_off gp_t0 trim0 vdd vdd pmos_rvt nfin=2 l=21n
Ngn_t0_pass gn_t0 trim0 nb vss nmos_rvt nfin=2 l=21n
Ngn_t0_off gn_t0 tb_t0 vss vss nmos_rvt nfin=2 l=21n
* sources: 8-deep stacks of l=161n (a long device that tracks the 42n reference across corners,
* its top devices the cascode); the stack drain is the steering node
* 5 fins a quarter unit; quarter branch sq, three-quarter branch st
Nsq1_base sq1 pb vdd vdd pmos_rvt nfin=60 l=161n
Nsq1_t4 sq1 gp_t4 vdd vdd pmos_rvt nfin=80 l=161n
Nsq1_t3 sq1 gp_t3 vdd vdd pmos_rvt nfin=40 l=161n
Nsq1_t2 sq1 gp_t2 vdd vdd pmos_rvt nfin=20 l=161n
Nsq1_t1 sq1 gp_t1 vdd vdd pmos_rvt nfin=10 l=161n
Nsq1_t0 sq1 gp_t0 vdd vdd pmos_rvt nfin=5 l=161n
Nsq2_base sq2 pb sq1 vdd pmos_rvt nfin=60 l=161n
Nsq2_t4 sq2 gp_t4 sq1 vdd pmos_rvt nfin=80 l=161n
Nsq2_t3 sq2 gp_t3 sq1 vdd pmos_rvt nfin=40 l=161n
Nsq2_t2 sq2 gp_t2 sq1 vdd pmos_rvt nfin=20 l=161n
Nsq2_t1 sq2 gp_t1 sq1 vdd pmos_rvt nfin=10 l=161n
Nsq2_t0 sq2 gp_t0 sq1 vdd pmos_rvt nfin=5 l=161n
Nsq3_base sq3 pb sq2 vdd pmos_rvt nfin=60 l=161n
Nsq3_t4 sq3 gp_t4 sq2 vdd pmos_rvt nfin=80 l=161n
Nsq3_t3 sq3 gp_t3 sq2 vdd pmos_rvt nfin=40 l=161n
Nsq3_t2 sq3 gp_t2 sq2 vdd pmos_rvt nfin=20 l=161n
Nsq3_t1 sq3 gp_t1 sq2 vdd pmos_rvt nfin=10 l=161n
Nsq3_t0 sq3 gp_t0 sq2 vdd pmos_rvt nfin=5 l=161n
Nsq4_base sq4 pb sq3 vdd pmos_rvt nfin=60 l=161n
Nsq4_t4 sq4 gp_t4 sq3 vdd pmos_rvt nfin=80 l=161n
Nsq4_t3 sq4 gp_t3 sq3 vdd pmos_rvt nfin=40 l=161n
Nsq4_t2 sq4 gp_t2 sq3 vdd pmos_rvt nfin=20 l=161n
Nsq4_t1 sq4 gp_t1 sq3 vdd pmos_rvt nfin=10 l=161n
Nsq4_t0 sq4 gp_t0 sq3 vdd pmos_rvt nfin=5 l=161n
Nsq5_base sq5 pb sq4 vdd pmos_rvt nfin=60 l=161n
Nsq5_t4 sq5 gp_t4 sq4 vdd pmos_rvt nfin=80 l=161n
Nsq5_t3 sq5 gp_t3 sq4 vdd pmos_rvt nfin=40 l=161n
Nsq5_t2 sq5 gp_t2 sq4 vdd pmos_rvt nfin=20 l=161n
Nsq5_t1 sq5 gp_t1 sq4 vdd pmos_rvt nfin=10 l=161n
Nsq5_t0 sq5 gp_t0 sq4 vdd pmos_rvt nfin=5 l=161n
Nsq6_base sq6 pb sq5 vdd pmos_rvt nfin=60 l=161n
Nsq6_t4 sq6 gp_t4 sq5 vdd pmos_rvt nfin=80 l=161n
Nsq6_t3 sq6 gp_t3 sq5 vdd pmos_rvt nfin=40 l=161n
Nsq6_t2 sq6 gp_t2 sq5 vdd pmos_rvt nfin=20 l=161n
Nsq6_t1 sq6 gp_t1 sq5 vdd pmos_rvt nfin=10 l=161n
Nsq6_t0 sq6 gp_t0 sq5 vdd pmos_rvt nfin=5 l=161n
Nsq7_base sq7 pb sq6 vdd pmos_rvt nfin=60 l=161n
Nsq7_t4 sq7 gp_t4 sq6 vdd pmos_rvt nfin=80 l=161n
Nsq7_t3 sq7 gp_t3 sq6 vdd pmos_rvt nfin=40 l=161n
Nsq7_t2 sq7 gp_t2 sq6 vdd pmos_rvt nfin=20 l=161n
Nsq7_t1 sq7 gp_t1 sq6 vdd pmos_rvt nfin=10 l=161n
Nsq7_t0 sq7 gp_t0 sq6 vdd pmos_rvt nfin=5 l=161n
Nsq8_base sqx pb sq7 vdd pmos_rvt nfin=60 l=161n
Nsq8_t4 sqx gp_t4 sq7 vdd pmos_rvt nfin=80 l=161n
Nsq8_t3 sqx gp_t3 sq7 vdd pmos_rvt nfin=40 l=161n
Nsq8_t2 sqx gp_t2 sq7 vdd pmos_rvt nfin=20 l=161n
Nsq8_t1 sqx gp_t1 sq7 vdd pmos_rvt nfin=10 l=161n
Nsq8_t0 sqx gp_t0 sq7 vdd pmos_rvt nfin=5 l=161n
Nst1_base st1 pb vdd vdd pmos_rvt nfin=180 l=161n
Nst1_t4 st1 gp_t4 vdd vdd pmos_rvt nfin=240 l=161n
Nst1_t3 st1 gp_t3 vdd vdd pmos_rvt nfin=120 l=161n
Nst1_t2 st1 gp_t2 vdd vdd pmos_rvt nfin=60 l=161n
Nst1_t1 st1 gp_t1 vdd vdd pmos_rvt nfin=30 l=161n
Nst1_t0 st1 gp_t0 vdd vdd pmos_rvt nfin=15 l=161n
Nst2_base st2 pb st1 vdd pmos_rvt nfin=180 l=161n
Nst2_t4 st2 gp_t4 st1 vdd pmos_rvt nfin=240 l=161n
Nst2_t3 st2 gp_t3 st1 vdd pmos_rvt nfin=120 l=161n
Nst2_t2 st2 gp_t2 st1 vdd pmos_rvt nfin=60 l=161n
Nst2_t1 st2 gp_t1 st1 vdd pmos_rvt nfin=30 l=161n
Nst2_t0 st2 gp_t0 st1 vdd pmos_rvt nfin=15 l=161n
Nst3_base st3 pb st2 vdd pmos_rvt nfin=180 l=161n
Nst3_t4 st3 gp_t4 st2 vdd pmos_rvt nfin=240 l=161n
Nst3_t3 st3 gp_t3 st2 vdd pmos_rvt nfin=120 l=161n
Nst3_t2 st3 gp_t2 st2 vdd pmos_rvt nfin=60 l=161n
Nst3_t1 st3 gp_t1 st2 vdd pmos_rvt nfin=30 l=161n
Nst3_t0 st3 gp_t0 st2 vdd pmos_rvt nfin=15 l=161n
Nst4_base st4 pb st3 vdd pmos_rvt nfin=180 l=161n
Nst4_t4 st4 gp_t4 st3 vdd pmos_rvt nfin=240 l=161n
Nst4_t3 st4 gp_t3 st3 vdd pmos_rvt nfin=120 l=161n
Nst4_t2 st4 gp_t2 st3 vdd pmos_rvt nfin=60 l=161n
Nst4_t1 st4 gp_t1 st3 vdd pmos_rvt nfin=30 l=161n
Nst4_t0 st4 gp_t0 st3 vdd pmos_rvt nfin=15 l=161n
Nst5_base st5 pb st4 vdd pmos_rvt nfin=180 l=161n
Nst5_t4 st5 gp_t4 st4 vdd pmos_rvt nfin=240 l=161n
Nst5_t3 st5 gp_t3 st4 vdd pmos_rvt nfin=120 l=161n
Nst5_t2 st5 gp_t2 st4 vdd pmos_rvt nfin=60 l=161n
Nst5_t1 st5 gp_t1 st4 vdd pmos_rvt nfin=30 l=161n
Nst5_t0 st5 gp_t0 st4 vdd pmos_rvt nfin=15 l=161n
Nst6_base st6 pb st5 vdd pmos_rvt nfin=180 l=161n
Nst6_t4 st6 gp_t4 st5 vdd pmos_rvt nfin=240 l=161n
Nst6_t3 st6 gp_t3 st5 vdd pmos_rvt nfin=120 l=161n
Nst6_t2 st6 gp_t2 st5 vdd pmos_rvt nfin=60 l=161n
Nst6_t1 st6 gp_t1 st5 vdd pmos_rvt nfin=30 l=161n
Nst6_t0 st6 gp_t0 st5 vdd pmos_rvt nfin=15 l=161n
Nst7_base st7 pb st6 vdd pmos_rvt nfin=180 l=161n
Nst7_t4 st7 gp_t4 st6 vdd pmos_rvt nfin=240 l=161n
Nst7_t3 st7 gp_t3 st6 vdd pmos_rvt nfin=120 l=161n
Nst7_t2 st7 gp_t2 st6 vdd pmos_rvt nfin=60 l=161n
Nst7_t1 st7 gp_t1 st6 vdd pmos_rvt nfin=30 l=161n
Nst7_t0 st7 gp_t0 st6 vdd pmos_rvt nfin=15 l=161n
Nst8_base stx pb st7 vdd pmos_rvt nfin=180 l=161n
Nst8_t4 stx gp_t4 st7 vdd pmos_rvt nfin=240 l=161n
Nst8_t3 stx gp_t3 st7 vdd pmos_rvt nfin=120 l=161n
Nst8_t2 stx gp_t2 st7 vdd pmos_rvt nfin=60 l=161n
Nst8_t1 stx gp_t1 st7 vdd pmos_rvt nfin=30 l=161n
Nst8_t0 stx gp_t0 st7 vdd pmos_rvt nfin=15 l=161n
* sinks
Nkq1_base kq1 nb vss vss nmos_rvt nfin=60 l=158n
Nkq1_t4 kq1 gn_t4 vss vss nmos_rvt nfin=80 l=158n
Nkq1_t3 kq1 gn_t3 vss vss nmos_rvt nfin=40 l=158n
Nkq1_t2 kq1 gn_t2 vss vss nmos_rvt nfin=20 l=158n
Nkq1_t1 kq1 gn_t1 vss vss nmos_rvt nfin=10 l=158n
Nkq1_t0 kq1 gn_t0 vss vss nmos_rvt nfin=5 l=158n
Nkq2_base kq2 nb kq1 vss nmos_rvt nfin=60 l=158n
Nkq2_t4 kq2 gn_t4 kq1 vss nmos_rvt nfin=80 l=158n
Nkq2_t3 kq2 gn_t3 kq1 vss nmos_rvt nfin=40 l=158n
Nkq2_t2 kq2 gn_t2 kq1 vss nmos_rvt nfin=20 l=158n
Nkq2_t1 kq2 gn_t1 kq1 vss nmos_rvt nfin=10 l=158n
Nkq2_t0 kq2 gn_t0 kq1 vss nmos_rvt nfin=5 l=158n
Nkq3_base kq3 nb kq2 vss nmos_rvt nfin=60 l=158n
Nkq3_t4 kq3 gn_t4 kq2 vss nmos_rvt nfin=80 l=158n
Nkq3_t3 kq3 gn_t3 kq2 vss nmos_rvt nfin=40 l=158n
Nkq3_t2 kq3 gn_t2 kq2 vss nmos_rvt nfin=20 l=158n
Nkq3_t1 kq3 gn_t1 kq2 vss nmos_rvt nfin=10 l=158n
Nkq3_t0 kq3 gn_t0 kq2 vss nmos_rvt nfin=5 l=158n
Nkq4_base kq4 nb kq3 vss nmos_rvt nfin=60 l=158n
Nkq4_t4 kq4 gn_t4 kq3 vss nmos_rvt nfin=80 l=158n
Nkq4_t3 kq4 gn_t3 kq3 vss nmos_rvt nfin=40 l=158n
Nkq4_t2 kq4 gn_t2 kq3 vss nmos_rvt nfin=20 l=158n
Nkq4_t1 kq4 gn_t1 kq3 vss nmos_rvt nfin=10 l=158n
Nkq4_t0 kq4 gn_t0 kq3 vss nmos_rvt nfin=5 l=158n
Nkq5_base kq5 nb kq4 vss nmos_rvt nfin=60 l=158n
Nkq5_t4 kq5 gn_t4 kq4 vss nmos_rvt nfin=80 l=158n
Nkq5_t3 kq5 gn_t3 kq4 vss nmos_rvt nfin=40 l=158n
Nkq5_t2 kq5 gn_t2 kq4 vss nmos_rvt nfin=20 l=158n
Nkq5_t1 kq5 gn_t1 kq4 vss nmos_rvt nfin=10 l=158n
Nkq5_t0 kq5 gn_t0 kq4 vss nmos_rvt nfin=5 l=158n
Nkq6_base kq6 nb kq5 vss nmos_rvt nfin=60 l=158n
Nkq6_t4 kq6 gn_t4 kq5 vss nmos_rvt nfin=80 l=158n
Nkq6_t3 kq6 gn_t3 kq5 vss nmos_rvt nfin=40 l=158n
Nkq6_t2 kq6 gn_t2 kq5 vss nmos_rvt nfin=20 l=158n
Nkq6_t1 kq6 gn_t1 kq5 vss nmos_rvt nfin=10 l=158n
Nkq6_t0 kq6 gn_t0 kq5 vss nmos_rvt nfin=5 l=158n
Nkq7_base kq7 nb kq6 vss nmos_rvt nfin=60 l=158n
Nkq7_t4 kq7 gn_t4 kq6 vss nmos_rvt nfin=80 l=158n
Nkq7_t3 kq7 gn_t3 kq6 vss nmos_rvt nfin=40 l=158n
Nkq7_t2 kq7 gn_t2 kq6 vss nmos_rvt nfin=20 l=158n
Nkq7_t1 kq7 gn_t1 kq6 vss nmos_rvt nfin=10 l=158n
Nkq7_t0 kq7 gn_t0 kq6 vss nmos_rvt nfin=5 l=158n
Nkq8_base kqx nb kq7 vss nmos_rvt nfin=60 l=158n
Nkq8_t4 kqx gn_t4 kq7 vss nmos_rvt nfin=80 l=158n
Nkq8_t3 kqx gn_t3 kq7 vss nmos_rvt nfin=40 l=158n
Nkq8_t2 kqx gn_t2 kq7 vss nmos_rvt nfin=20 l=158n
Nkq8_t1 kqx gn_t1 kq7 vss nmos_rvt nfin=10 l=158n
Nkq8_t0 kqx gn_t0 kq7 vss nmos_rvt nfin=5 l=158n
Nkt1_base kt1 nb vss vss nmos_rvt nfin=180 l=158n
Nkt1_t4 kt1 gn_t4 vss vss nmos_rvt nfin=240 l=158n
Nkt1_t3 kt1 gn_t3 vss vss nmos_rvt nfin=120 l=158n
Nkt1_t2 kt1 gn_t2 vss vss nmos_rvt nfin=60 l=158n
Nkt1_t1 kt1 gn_t1 vss vss nmos_rvt nfin=30 l=158n
Nkt1_t0 kt1 gn_t0 vss vss nmos_rvt nfin=15 l=158n
Nkt2_base kt2 nb kt1 vss nmos_rvt nfin=180 l=158n
Nkt2_t4 kt2 gn_t4 kt1 vss nmos_rvt nfin=240 l=158n
Nkt2_t3 kt2 gn_t3 kt1 vss nmos_rvt nfin=120 l=158n
Nkt2_t2 kt2 gn_t2 kt1 vss nmos_rvt nfin=60 l=158n
Nkt2_t1 kt2 gn_t1 kt1 vss nmos_rvt nfin=30 l=158n
Nkt2_t0 kt2 gn_t0 kt1 vss nmos_rvt nfin=15 l=158n
Nkt3_base kt3 nb kt2 vss nmos_rvt nfin=180 l=158n
Nkt3_t4 kt3 gn_t4 kt2 vss nmos_rvt nfin=240 l=158n
Nkt3_t3 kt3 gn_t3 kt2 vss nmos_rvt nfin=120 l=158n
Nkt3_t2 kt3 gn_t2 kt2 vss nmos_rvt nfin=60 l=158n
Nkt3_t1 kt3 gn_t1 kt2 vss nmos_rvt nfin=30 l=158n
Nkt3_t0 kt3 gn_t0 kt2 vss nmos_rvt nfin=15 l=158n
Nkt4_base kt4 nb kt3 vss nmos_rvt nfin=180 l=158n
Nkt4_t4 kt4 gn_t4 kt3 vss nmos_rvt nfin=240 l=158n
Nkt4_t3 kt4 gn_t3 kt3 vss nmos_rvt nfin=120 l=158n
Nkt4_t2 kt4 gn_t2 kt3 vss nmos_rvt nfin=60 l=158n
Nkt4_t1 kt4 gn_t1 kt3 vss nmos_rvt nfin=30 l=158n
Nkt4_t0 kt4 gn_t0 kt3 vss nmos_rvt nfin=15 l=158n
Nkt5_base kt5 nb kt4 vss nmos_rvt nfin=180 l=158n
Nkt5_t4 kt5 gn_t4 kt4 vss nmos_rvt nfin=240 l=158n
Nkt5_t3 kt5 gn_t3 kt4 vss nmos_rvt nfin=120 l=158n
Nkt5_t2 kt5 gn_t2 kt4 vss nmos_rvt nfin=60 l=158n
Nkt5_t1 kt5 gn_t1 kt4 vss nmos_rvt nfin=30 l=158n
Nkt5_t0 kt5 gn_t0 kt4 vss nmos_rvt nfin=15 l=158n
Nkt6_base kt6 nb kt5 vss nmos_rvt nfin=180 l=158n
Nkt6_t4 kt6 gn_t4 kt5 vss nmos_rvt nfin=240 l=158n
Nkt6_t3 kt6 gn_t3 kt5 vss nmos_rvt nfin=120 l=158n
Nkt6_t2 kt6 gn_t2 kt5 vss nmos_rvt nfin=60 l=158n
Nkt6_t1 kt6 gn_t1 kt5 vss nmos_rvt nfin=30 l=158n
Nkt6_t0 kt6 gn_t0 kt5 vss nmos_rvt nfin=15 l=158n
Nkt7_base kt7 nb kt6 vss nmos_rvt nfin=180 l=158n
Nkt7_t4 kt7 gn_t4 kt6 vss nmos_rvt nfin=240 l=158n
Nkt7_t3 kt7 gn_t3 kt6 vss nmos_rvt nfin=120 l=158n
Nkt7_t2 kt7 gn_t2 kt6 vss nmos_rvt nfin=60 l=158n
Nkt7_t1 kt7 gn_t1 kt6 vss nmos_rvt nfin=30 l=158n
Nkt7_t0 kt7 gn_t0 kt6 vss nmos_rvt nfin=15 l=158n
Nkt8_base ktx nb kt7 vss nmos_rvt nfin=180 l=158n
Nkt8_t4 ktx gn_t4 kt7 vss nmos_rvt nfin=240 l=158n
Nkt8_t3 ktx gn_t3 kt7 vss nmos_rvt nfin=120 l=158n
Nkt8_t2 ktx gn_t2 kt7 vss nmos_rvt nfin=60 l=158n
Nkt8_t1 ktx gn_t1 kt7 vss nmos_rvt nfin=30 l=158n
Nkt8_t0 ktx gn_t0 kt7 vss nmos_rvt nfin=15 l=158n
* steering switches: slvt, as their gates see only 0.3-0.4 V at mid-rail. The PFD drives
* 12 fins (a quarter branch 4); the static switches in series are three times wider, as at
* ss_hot the stacks keep only 0.13 V at the window's edge and each mV of drop counts
* source three-quarter branch: to vp with up and sen, else to vcm through as many
* switches (one always on), so the stack drain sits at one level in both states
Nst_vp stm upb stx vdd pmos_slvt nfin=12 l=21n
Nst_vpen vp senb stm vdd pmos_slvt nfin=36 l=21n
Nst_cm stc up stx vdd pmos_slvt nfin=12 l=21n
Nst_cmon vcm vss stc vdd pmos_slvt nfin=36 l=21n
Nst_cmen vcm sen stx vdd pmos_slvt nfin=12 l=21n
* source quarter branch: as above, and to vp alone under frc_up
Nsq_vp sqm upb sqx vdd pmos_slvt nfin=4 l=21n
Nsq_vpen vp senb sqm vdd pmos_slvt nfin=12 l=21n
Nsq_frc vp frc_upb sqx vdd pmos_slvt nfin=12 l=21n
Nsq_cmfrc sqn frc_up sqx vdd pmos_slvt nfin=12 l=21n
Nsq_cm vcm up sqn vdd pmos_slvt nfin=4 l=21n
Nsq_cmen vcm sen sqn vdd pmos_slvt nfin=4 l=21n
* sink three-quarter branch
Nkt_vp ktm dn ktx vss nmos_slvt nfin=12 l=21n
Nkt_vpen vp sen ktm vss nmos_slvt nfin=36 l=21n
Nkt_cm ktc dnl ktx vss nmos_slvt nfin=12 l=21n
Nkt_cmon vcm vdd ktc vss nmos_slvt nfin=36 l=21n
Nkt_cmen vcm senb ktx vss nmos_slvt nfin=12 l=21n
* sink quarter branch
Nkq_vp kqm dn kqx vss nmos_slvt nfin=4 l=21n
Nkq_vpen vp sen kqm vss nmos_slvt nfin=12 l=21n
Nkq_frc vp frc_dn kqx vss nmos_slvt nfin=12 l=21n
Nkq_cmfrc kqn frc_dnb kqx vss nmos_slvt nfin=12 l=21n
Nkq_cm vcm dnl kqn vss nmos_slvt nfin=4 l=21n
Nkq_cmen vcm senb kqn vss nmos_slvt nfin=4 l=21n
* wire loads
Cw_enb enb vss {cwire}
Cw_sen sen vss {cwire}
Cw_senm1 senm1 vss {cwire}
Cw_senm2 senm2 vss {cwire}
Cw_senb senb vss {cwire}
Cw_frc_upb frc_upb vss {cwire}
Cw_frc_dnb frc_dnb vss {cwire}
Cw_dnl dnl vss {cwire}
Cw_tb_t4 tb_t4 vss {cwire}
Cw_gp_t4 gp_t4 vss {cwire}
Cw_gn_t4 gn_t4 vss {cwire}
Cw_tb_t3 tb_t3 vss {cwire}
Cw_gp_t3 gp_t3 vss {cwire}
Cw_gn_t3 gn_t3 vss {cwire}
Cw_tb_t2 tb_t2 vss {cwire}
Cw_gp_t2 gp_t2 vss {cwire}
Cw_gn_t2 gn_t2 vss {cwire}
Cw_tb_t1 tb_t1 vss {cwire}
Cw_gp_t1 gp_t1 vss {cwire}
Cw_gn_t1 gn_t1 vss {cwire}
Cw_tb_t0 tb_t0 vss {cwire}
Cw_gp_t0 gp_t0 vss {cwire}
Cw_gn_t0 gn_t0 vss {cwire}
Cw_sq1 sq1 vss {cwire}
Cw_sq2 sq2 vss {cwire}
Cw_sq3 sq3 vss {cwire}
Cw_sq4 sq4 vss {cwire}
Cw_sq5 sq5 vss {cwire}
Cw_sq6 sq6 vss {cwire}
Cw_sq7 sq7 vss {cwire}
Cw_sqx sqx vss {cwire}
Cw_st1 st1 vss {cwire}
Cw_st2 st2 vss {cwire}
Cw_st3 st3 vss {cwire}
Cw_st4 st4 vss {cwire}
Cw_st5 st5 vss {cwire}
Cw_st6 st6 vss {cwire}
Cw_st7 st7 vss {cwire}
Cw_stx stx vss {cwire}
Cw_kq1 kq1 vss {cwire}
Cw_kq2 kq2 vss {cwire}
Cw_kq3 kq3 vss {cwire}
Cw_kq4 kq4 vss {cwire}
Cw_kq5 kq5 vss {cwire}
Cw_kq6 kq6 vss {cwire}
Cw_kq7 kq7 vss {cwire}
Cw_kqx kqx vss {cwire}
Cw_kt1 kt1 vss {cwire}
Cw_kt2 kt2 vss {cwire}
Cw_kt3 kt3 vss {cwire}
Cw_kt4 kt4 vss {cwire}
Cw_kt5 kt5 vss {cwire}
Cw_kt6 kt6 vss {cwire}
Cw_kt7 kt7 vss {cwire}
Cw_ktx ktx vss {cwire}
Cw_stm stm vss {cwire}
Cw_stc stc vss {cwire}
Cw_sqm sqm vss {cwire}
Cw_sqn sqn vss {cwire}
Cw_ktm ktm vss {cwire}
Cw_ktc ktc vss {cwire}
Cw_kqm kqm vss {cwire}
Cw_kqn kqn vss {cwire}
.ends fagus_cp_p
