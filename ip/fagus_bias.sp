* FAGUS bias generator
.subckt fagus_bias fast nb pb ncml nbank vdd vss
* Core: beta multiplier, 8:1 in weak inversion, PTAT, 5 uA a branch
* 84n devices for output resistance; Rdegen sets I = n*VT*ln(8)/R.
Npcore1 pcore pcore vdd vdd pmos_rvt nfin=8 l=84n
Npcore2 ncore pcore vdd vdd pmos_rvt nfin=8 l=84n
Nm1 ncore ncore vss vss nmos_rvt nfin=4 l=84n
Nm2 pcore ncore degen vss nmos_rvt nfin=32 l=84n
Rdegen degen vss {16k*rscale}
Cpcore vdd pcore {0.3p*cscale}
* Start-up, static: Nkick pulls pcore low until M1 carries a quarter of the core
* current (Npsense, 2 of 8 fins, against Nnsense, the size of M1); at zero
* current Rsu holds startup high. The operating point has startup at ~20 mV.
Rsu vdd startup {4meg*rscale}
Npsense startup pcore vdd vdd pmos_rvt nfin=2 l=84n
Nnsense startup ncore vss vss nmos_rvt nfin=4 l=84n
Nkick pcore startup vss vss nmos_rvt nfin=4 l=42n
* CTAT current: Vgs of Nvgs (at a quarter of the core current) across Rc,
* held by the Nfollow loop; slvt keeps Nfollow's gate below vdd at ss_cold.
Npvgs ctatgate pcore vdd vdd pmos_rvt nfin=2 l=84n
Nvgs ctatgate vctat vss vss nmos_lvt nfin=4 l=84n
Nfollow pctat ctatgate vctat vss nmos_slvt nfin=8 l=42n
Rc vctat vss {45k*rscale}
Npctat pctat pctat vdd vdd pmos_rvt nfin=16 l=84n
* Pump sink branch: nb diode, 10 uA
Npnb nb pcore vdd vdd pmos_rvt nfin=16 l=84n
Nnb nb nb vss vss nmos_rvt nfin=8 l=42n
Cnb nb vss {0.5p*cscale}
* Pump source branch: its own NMOS diode, then the pb diode, 10 uA
Nppdrive pdrive pcore vdd vdd pmos_rvt nfin=16 l=84n
Nnpdrive pdrive pdrive vss vss nmos_rvt nfin=8 l=42n
Cpdrive pdrive vss {0.2p*cscale}
Nnpb pb pdrive vss vss nmos_rvt nfin=8 l=42n
Npb pb pb vdd vdd pmos_rvt nfin=8 l=42n
Cpb vdd pb {0.5p*cscale}
* CML tail branch: ncml diode, 20 uA
Npcml ncml pcore vdd vdd pmos_rvt nfin=32 l=84n
Ncml ncml ncml vss vss nmos_rvt nfin=4 l=21n
Cncml ncml vss {0.5p*cscale}
* Bank branch: CTAT alone (60 fins, ~20 uA) into the bank diode. The bank falls about 11 %
* from -40 to 125 C, against the ring's vi and vp devices, whose standing current rises with
* temperature: with a flat bank, band 15 missed 5.0 GHz at ss_cold and the top bands lost their
* overlap at ss_hot (see fagus_ring).
Npbankc bank pctat vdd vdd pmos_rvt nfin=60 l=84n
Nbank bank bank vss vss nmos_rvt nfin=4 l=42n
* Start boost: while fast = 1, three more copies of the branch, sources and diode alike,
* charge Cf at four times the current and the same voltage.
Npbankc_fast boost_p pctat vdd vdd pmos_rvt nfin=180 l=84n
Nboost_p bank fastb boost_p vdd pmos_rvt nfin=16 l=42n
Nbank_fast boost_n bank vss vss nmos_rvt nfin=12 l=42n
Nboost_n bank fast boost_n vss nmos_rvt nfin=16 l=42n
* RC low-pass to nbank: 1M * 5.4p, 29.5 kHz at tt.
* The ring's bank gates leak about 1 nA, so Rf stays small: 20 Mohm dropped nbank by 25 mV.
Rf bank nbank {1meg*rscale}
Cf nbank vss {5.4p*cscale}
* Bypass of Rf while fast = 1
Nbypassn bank fast nbank vss nmos_rvt nfin=48 l=42n
Nbypassp bank fastb nbank vdd pmos_rvt nfin=48 l=42n
Nfastn fastb fast vss vss nmos_rvt nfin=1 l=42n
Nfastp fastb fast vdd vdd pmos_rvt nfin=1 l=42n
* Wire loads
Cw_pcore pcore vss {cwire}
Cw_boost_p boost_p vss {cwire}
Cw_boost_n boost_n vss {cwire}
Cw_ncore ncore vss {cwire}
Cw_degen degen vss {cwire}
Cw_startup startup vss {cwire}
Cw_ctatgate ctatgate vss {cwire}
Cw_vctat vctat vss {cwire}
Cw_pctat pctat vss {cwire}
Cw_pdrive pdrive vss {cwire}
Cw_bank bank vss {cwire}
Cw_fastb fastb vss {cwire}
.ends fagus_bias
