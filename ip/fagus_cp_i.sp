* FAGUS integral charge pump
.subckt fagus_cp_i up upb dn dnb en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd vss
* control
Nenb_n enb en vss vss nmos_rvt nfin=1 l=21n
Nenb_p enb en vdd vdd pmos_rvt nfin=1 l=21n
* late dn complement for the sink's dump switch, as in fagus_cp_p
Ndnl_n dnl dn vss vss nmos_rvt nfin=1 l=21n
Ndnl_p dnl dn vdd vdd pmos_rvt nfin=1 l=21n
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
* sources: the cp_p stacks, 8 fins a unit against 20 (Ii = Ip/2.5)
Nsi1_base si1 pb vdd vdd pmos_rvt nfin=96 l=161n
Nsi1_t4 si1 gp_t4 vdd vdd pmos_rvt nfin=128 l=161n
Nsi1_t3 si1 gp_t3 vdd vdd pmos_rvt nfin=64 l=161n
Nsi1_t2 si1 gp_t2 vdd vdd pmos_rvt nfin=32 l=161n
Nsi1_t1 si1 gp_t1 vdd vdd pmos_rvt nfin=16 l=161n
Nsi1_t0 si1 gp_t0 vdd vdd pmos_rvt nfin=8 l=161n
Nsi2_base si2 pb si1 vdd pmos_rvt nfin=96 l=161n
Nsi2_t4 si2 gp_t4 si1 vdd pmos_rvt nfin=128 l=161n
Nsi2_t3 si2 gp_t3 si1 vdd pmos_rvt nfin=64 l=161n
Nsi2_t2 si2 gp_t2 si1 vdd pmos_rvt nfin=32 l=161n
Nsi2_t1 si2 gp_t1 si1 vdd pmos_rvt nfin=16 l=161n
Nsi2_t0 si2 gp_t0 si1 vdd pmos_rvt nfin=8 l=161n
Nsi3_base si3 pb si2 vdd pmos_rvt nfin=96 l=161n
Nsi3_t4 si3 gp_t4 si2 vdd pmos_rvt nfin=128 l=161n
Nsi3_t3 si3 gp_t3 si2 vdd pmos_rvt nfin=64 l=161n
Nsi3_t2 si3 gp_t2 si2 vdd pmos_rvt nfin=32 l=161n
Nsi3_t1 si3 gp_t1 si2 vdd pmos_rvt nfin=16 l=161n
Nsi3_t0 si3 gp_t0 si2 vdd pmos_rvt nfin=8 l=161n
Nsi4_base si4 pb si3 vdd pmos_rvt nfin=96 l=161n
Nsi4_t4 si4 gp_t4 si3 vdd pmos_rvt nfin=128 l=161n
Nsi4_t3 si4 gp_t3 si3 vdd pmos_rvt nfin=64 l=161n
Nsi4_t2 si4 gp_t2 si3 vdd pmos_rvt nfin=32 l=161n
Nsi4_t1 si4 gp_t1 si3 vdd pmos_rvt nfin=16 l=161n
Nsi4_t0 si4 gp_t0 si3 vdd pmos_rvt nfin=8 l=161n
Nsi5_base si5 pb si4 vdd pmos_rvt nfin=96 l=161n
Nsi5_t4 si5 gp_t4 si4 vdd pmos_rvt nfin=128 l=161n
Nsi5_t3 si5 gp_t3 si4 vdd pmos_rvt nfin=64 l=161n
Nsi5_t2 si5 gp_t2 si4 vdd pmos_rvt nfin=32 l=161n
Nsi5_t1 si5 gp_t1 si4 vdd pmos_rvt nfin=16 l=161n
Nsi5_t0 si5 gp_t0 si4 vdd pmos_rvt nfin=8 l=161n
Nsi6_base si6 pb si5 vdd pmos_rvt nfin=96 l=161n
Nsi6_t4 si6 gp_t4 si5 vdd pmos_rvt nfin=128 l=161n
Nsi6_t3 si6 gp_t3 si5 vdd pmos_rvt nfin=64 l=161n
Nsi6_t2 si6 gp_t2 si5 vdd pmos_rvt nfin=32 l=161n
Nsi6_t1 si6 gp_t1 si5 vdd pmos_rvt nfin=16 l=161n
Nsi6_t0 si6 gp_t0 si5 vdd pmos_rvt nfin=8 l=161n
Nsi7_base si7 pb si6 vdd pmos_rvt nfin=96 l=161n
Nsi7_t4 si7 gp_t4 si6 vdd pmos_rvt nfin=128 l=161n
Nsi7_t3 si7 gp_t3 si6 vdd pmos_rvt nfin=64 l=161n
Nsi7_t2 si7 gp_t2 si6 vdd pmos_rvt nfin=32 l=161n
Nsi7_t1 si7 gp_t1 si6 vdd pmos_rvt nfin=16 l=161n
Nsi7_t0 si7 gp_t0 si6 vdd pmos_rvt nfin=8 l=161n
Nsi8_base six pb si7 vdd pmos_rvt nfin=96 l=161n
Nsi8_t4 six gp_t4 si7 vdd pmos_rvt nfin=128 l=161n
Nsi8_t3 six gp_t3 si7 vdd pmos_rvt nfin=64 l=161n
Nsi8_t2 six gp_t2 si7 vdd pmos_rvt nfin=32 l=161n
Nsi8_t1 six gp_t1 si7 vdd pmos_rvt nfin=16 l=161n
Nsi8_t0 six gp_t0 si7 vdd pmos_rvt nfin=8 l=161n
* sinks
Nki1_base ki1 nb vss vss nmos_rvt nfin=96 l=158n
Nki1_t4 ki1 gn_t4 vss vss nmos_rvt nfin=128 l=158n
Nki1_t3 ki1 gn_t3 vss vss nmos_rvt nfin=64 l=158n
Nki1_t2 ki1 gn_t2 vss vss nmos_rvt nfin=32 l=158n
Nki1_t1 ki1 gn_t1 vss vss nmos_rvt nfin=16 l=158n
Nki1_t0 ki1 gn_t0 vss vss nmos_rvt nfin=8 l=158n
Nki2_base ki2 nb ki1 vss nmos_rvt nfin=96 l=158n
Nki2_t4 ki2 gn_t4 ki1 vss nmos_rvt nfin=128 l=158n
Nki2_t3 ki2 gn_t3 ki1 vss nmos_rvt nfin=64 l=158n
Nki2_t2 ki2 gn_t2 ki1 vss nmos_rvt nfin=32 l=158n
Nki2_t1 ki2 gn_t1 ki1 vss nmos_rvt nfin=16 l=158n
Nki2_t0 ki2 gn_t0 ki1 vss nmos_rvt nfin=8 l=158n
Nki3_base ki3 nb ki2 vss nmos_rvt nfin=96 l=158n
Nki3_t4 ki3 gn_t4 ki2 vss nmos_rvt nfin=128 l=158n
Nki3_t3 ki3 gn_t3 ki2 vss nmos_rvt nfin=64 l=158n
Nki3_t2 ki3 gn_t2 ki2 vss nmos_rvt nfin=32 l=158n
Nki3_t1 ki3 gn_t1 ki2 vss nmos_rvt nfin=16 l=158n
Nki3_t0 ki3 gn_t0 ki2 vss nmos_rvt nfin=8 l=158n
Nki4_base ki4 nb ki3 vss nmos_rvt nfin=96 l=158n
Nki4_t4 ki4 gn_t4 ki3 vss nmos_rvt nfin=128 l=158n
Nki4_t3 ki4 gn_t3 ki3 vss nmos_rvt nfin=64 l=158n
Nki4_t2 ki4 gn_t2 ki3 vss nmos_rvt nfin=32 l=158n
Nki4_t1 ki4 gn_t1 ki3 vss nmos_rvt nfin=16 l=158n
Nki4_t0 ki4 gn_t0 ki3 vss nmos_rvt nfin=8 l=158n
Nki5_base ki5 nb ki4 vss nmos_rvt nfin=96 l=158n
Nki5_t4 ki5 gn_t4 ki4 vss nmos_rvt nfin=128 l=158n
Nki5_t3 ki5 gn_t3 ki4 vss nmos_rvt nfin=64 l=158n
Nki5_t2 ki5 gn_t2 ki4 vss nmos_rvt nfin=32 l=158n
Nki5_t1 ki5 gn_t1 ki4 vss nmos_rvt nfin=16 l=158n
Nki5_t0 ki5 gn_t0 ki4 vss nmos_rvt nfin=8 l=158n
Nki6_base ki6 nb ki5 vss nmos_rvt nfin=96 l=158n
Nki6_t4 ki6 gn_t4 ki5 vss nmos_rvt nfin=128 l=158n
Nki6_t3 ki6 gn_t3 ki5 vss nmos_rvt nfin=64 l=158n
Nki6_t2 ki6 gn_t2 ki5 vss nmos_rvt nfin=32 l=158n
Nki6_t1 ki6 gn_t1 ki5 vss nmos_rvt nfin=16 l=158n
Nki6_t0 ki6 gn_t0 ki5 vss nmos_rvt nfin=8 l=158n
Nki7_base ki7 nb ki6 vss nmos_rvt nfin=96 l=158n
Nki7_t4 ki7 gn_t4 ki6 vss nmos_rvt nfin=128 l=158n
Nki7_t3 ki7 gn_t3 ki6 vss nmos_rvt nfin=64 l=158n
Nki7_t2 ki7 gn_t2 ki6 vss nmos_rvt nfin=32 l=158n
Nki7_t1 ki7 gn_t1 ki6 vss nmos_rvt nfin=16 l=158n
Nki7_t0 ki7 gn_t0 ki6 vss nmos_rvt nfin=8 l=158n
Nki8_base kix nb ki7 vss nmos_rvt nfin=96 l=158n
Nki8_t4 kix gn_t4 ki7 vss nmos_rvt nfin=128 l=158n
Nki8_t3 kix gn_t3 ki7 vss nmos_rvt nfin=64 l=158n
Nki8_t2 kix gn_t2 ki7 vss nmos_rvt nfin=32 l=158n
Nki8_t1 kix gn_t1 ki7 vss nmos_rvt nfin=16 l=158n
Nki8_t0 kix gn_t0 ki7 vss nmos_rvt nfin=8 l=158n
* steering: to vi with up and en, else to the dump node held at vi, so the switch
* nodes never move and share no charge with vi (there is no vcm port here); slvt, 6 fins;
* two switches in series on each path (one always on), so both paths drop alike;
* the static ones three times wider for the stacks' headroom at ss_hot
Nsi_vp sim upb six vdd pmos_slvt nfin=6 l=21n
Nsi_vpen vi enb sim vdd pmos_slvt nfin=18 l=21n
Nsi_dm sid up six vdd pmos_slvt nfin=6 l=21n
Nsi_dmon dump vss sid vdd pmos_slvt nfin=18 l=21n
Nsi_dmen dump en six vdd pmos_slvt nfin=6 l=21n
Nki_vp kim dn kix vss nmos_slvt nfin=6 l=21n
Nki_vpen vi en kim vss nmos_slvt nfin=18 l=21n
Nki_dm kid dnl kix vss nmos_slvt nfin=6 l=21n
Nki_dmon dump vdd kid vss nmos_slvt nfin=18 l=21n
Nki_dmen dump enb kix vss nmos_slvt nfin=6 l=21n
* dump buffer: unity-gain OTA, slvt pmos pair for vi up to 0.65 vdd
* the dump takes the idle difference of source and sink (about 1 % of Ii) at its
* closed-loop output resistance 1/gm, and every mV of offset moves the static phase by
* about 1 ps: tail 10 uA (a copy of the pb reference) for gm; loads at 168n for gain
Nbt bt pb vdd vdd pmos_rvt nfin=8 l=42n
Nbin_p bd1 vi bt vdd pmos_slvt nfin=8 l=42n
Nbin_m dump dump bt vdd pmos_slvt nfin=8 l=42n
Nbld bd1 bd1 vss vss nmos_rvt nfin=16 l=168n
Nblo dump bd1 vss vss nmos_rvt nfin=16 l=168n
* takes the steering kicks the slow buffer cannot
Cdec_dump dump vss {100f*cscale}
* wire loads
Cw_enb enb vss {cwire}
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
Cw_si1 si1 vss {cwire}
Cw_si2 si2 vss {cwire}
Cw_si3 si3 vss {cwire}
Cw_si4 si4 vss {cwire}
Cw_si5 si5 vss {cwire}
Cw_si6 si6 vss {cwire}
Cw_si7 si7 vss {cwire}
Cw_six six vss {cwire}
Cw_ki1 ki1 vss {cwire}
Cw_ki2 ki2 vss {cwire}
Cw_ki3 ki3 vss {cwire}
Cw_ki4 ki4 vss {cwire}
Cw_ki5 ki5 vss {cwire}
Cw_ki6 ki6 vss {cwire}
Cw_ki7 ki7 vss {cwire}
Cw_kix kix vss {cwire}
Cw_sim sim vss {cwire}
Cw_sid sid vss {cwire}
Cw_kim kim vss {cwire}
Cw_kid kid vss {cwire}
Cw_bt bt vss {cwire}
Cw_bd1 bd1 vss {cwire}
Cw_dump dump vss {cwire}
.ends fagus_cp_i
