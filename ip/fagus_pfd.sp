* FAGUS phase-frequency detector
.subckt fagus_pfd ref fb up upb dn dnb vdd vss
* input buffers, 2 then 3 fins: sharp clock edges into the kit flip-flops
Nrefi_n refb ref vss vss nmos_rvt nfin=2 l=21n
Nrefi_p refb ref vdd vdd pmos_rvt nfin=2 l=21n
Nrefo_n refc refb vss vss nmos_rvt nfin=3 l=21n
Nrefo_p refc refb vdd vdd pmos_rvt nfin=3 l=21n
Nfbi_n fbb fb vss vss nmos_rvt nfin=2 l=21n
Nfbi_p fbb fb vdd vdd pmos_rvt nfin=2 l=21n
Nfbo_n fbc fbb vss vss nmos_rvt nfin=3 l=21n
Nfbo_p fbc fbb vdd vdd pmos_rvt nfin=3 l=21n
* state flip-flops, D = 1
Xup vss vdd refc vdd rstb vdd qnu DFFASRHQNx1_ASAP7_75t_R
Xdn vss vdd fbc vdd rstb vdd qnd DFFASRHQNx1_ASAP7_75t_R
* up AND dn detect, 4-fin pull-up stack against the series pair
Nrnor_n1 rst qnu vss vss nmos_rvt nfin=2 l=21n
Nrnor_n2 rst qnd vss vss nmos_rvt nfin=2 l=21n
Nrnor_p1 rstm qnu vdd vdd pmos_rvt nfin=4 l=21n
Nrnor_p2 rst qnd rstm vdd pmos_rvt nfin=4 l=21n
* kill: up AND dn, delayed, ends both pulses; the kit flip-flops reset some 65 ps later,
* too slow to set a 25-40 ps overlap themselves
Nrd1_n rstb rst vss vss nmos_rvt nfin=2 l=21n
Nrd1_p rstb rst vdd vdd pmos_rvt nfin=2 l=21n
Nrd2_n kill rstb vss vss nmos_rvt nfin=2 l=21n
Nrd2_p kill rstb vdd vdd pmos_rvt nfin=2 l=21n
* up gate: up = !qnu and no kill
Nugn_n1 xu qnu vss vss nmos_rvt nfin=2 l=21n
Nugn_n2 xu kill vss vss nmos_rvt nfin=2 l=21n
Nugn_p1 xum kill vdd vdd pmos_rvt nfin=4 l=21n
Nugn_p2 xu qnu xum vdd pmos_rvt nfin=4 l=21n
* dn gate
Ndgn_n1 xd qnd vss vss nmos_rvt nfin=2 l=21n
Ndgn_n2 xd kill vss vss nmos_rvt nfin=2 l=21n
Ndgn_p1 xdm kill vdd vdd pmos_rvt nfin=4 l=21n
Ndgn_p2 xd qnd xdm vdd pmos_rvt nfin=4 l=21n
* up drivers: upb one stage, up two; the upb pull-up and dn pull-down are
* wider to end the switch-gate pulses (upb, dn) as early as up and dnb
Nupbo_n upb xu vss vss nmos_rvt nfin=4 l=21n
Nupbo_p upb xu vdd vdd pmos_rvt nfin=6 l=21n
Nupi_n xua xu vss vss nmos_rvt nfin=2 l=21n
Nupi_p xua xu vdd vdd pmos_rvt nfin=2 l=21n
Nupo_n up xua vss vss nmos_rvt nfin=4 l=21n
Nupo_p up xua vdd vdd pmos_rvt nfin=4 l=21n
* dn drivers
Ndnbo_n dnb xd vss vss nmos_rvt nfin=4 l=21n
Ndnbo_p dnb xd vdd vdd pmos_rvt nfin=4 l=21n
Ndni_n xda xd vss vss nmos_rvt nfin=2 l=21n
Ndni_p xda xd vdd vdd pmos_rvt nfin=2 l=21n
Ndno_n dn xda vss vss nmos_rvt nfin=6 l=21n
Ndno_p dn xda vdd vdd pmos_rvt nfin=4 l=21n
* wire loads
Cw_refb refb vss {cwire}
Cw_refc refc vss {cwire}
Cw_fbb fbb vss {cwire}
Cw_fbc fbc vss {cwire}
Cw_qnu qnu vss {cwire}
Cw_qnd qnd vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstm rstm vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_kill kill vss {cwire}
Cw_xu xu vss {cwire}
Cw_xum xum vss {cwire}
Cw_xd xd vss {cwire}
Cw_xdm xdm vss {cwire}
Cw_xua xua vss {cwire}
Cw_xda xda vss {cwire}
.ends fagus_pfd
