* FAGUS vi window comparators
.subckt fagus_viwin vi vwlo vwhi vi_lo vi_hi vdd vss
* Bias: ~0.4 uA reference from Rb, one PMOS copy
Rb vdd nbias {800k*rscale}
Nbias nbias nbias vss vss nmos_rvt nfin=2 l=84n
Npbias pbias pbias vdd vdd pmos_rvt nfin=2 l=84n
Nbiasp pbias nbias vss vss nmos_rvt nfin=2 l=84n
* Low comparator, vi_lo = 1 when vi < vwlo
* PMOS pair (inputs near 0.35 vdd), lvt for tail headroom at 0.665 V, 8 fins for offset
Nptaillo taillo pbias vdd vdd pmos_rvt nfin=2 l=84n
Npvilo dlo vi taillo vdd pmos_lvt nfin=8 l=84n
Npreflo olo vwlo taillo vdd pmos_lvt nfin=8 l=84n
Nloadlo1 dlo dlo vss vss nmos_rvt nfin=2 l=84n
Nloadlo2 olo dlo vss vss nmos_rvt nfin=2 l=84n
* Second stage copies the load at half the tail current: it trips where the pair balances
Ngainlo o2lo olo vss vss nmos_rvt nfin=2 l=84n
Npgainlo o2lo pbias vdd vdd pmos_rvt nfin=1 l=84n
Nilo1n alo o2lo vss vss nmos_rvt nfin=1 l=42n
Nilo1p alo o2lo vdd vdd pmos_rvt nfin=1 l=42n
Nilo2n vi_lo alo vss vss nmos_rvt nfin=1 l=42n
Nilo2p vi_lo alo vdd vdd pmos_rvt nfin=1 l=42n
* High comparator, vi_hi = 1 when vi > vwhi
* NMOS pair (inputs near 0.65 vdd)
Nntailhi tailhi nbias vss vss nmos_rvt nfin=2 l=84n
Nnvihi dhi vi tailhi vss nmos_lvt nfin=8 l=84n
Nnrefhi ohi vwhi tailhi vss nmos_lvt nfin=8 l=84n
Nloadhi1 dhi dhi vdd vdd pmos_rvt nfin=2 l=84n
Nloadhi2 ohi dhi vdd vdd pmos_rvt nfin=2 l=84n
Npgainhi o2hi ohi vdd vdd pmos_rvt nfin=2 l=84n
Ngainhi o2hi nbias vss vss nmos_rvt nfin=1 l=84n
Nihi1n ahi o2hi vss vss nmos_rvt nfin=1 l=42n
Nihi1p ahi o2hi vdd vdd pmos_rvt nfin=1 l=42n
Nihi2n bhi ahi vss vss nmos_rvt nfin=1 l=42n
Nihi2p bhi ahi vdd vdd pmos_rvt nfin=1 l=42n
Nihi3n vi_hi bhi vss vss nmos_rvt nfin=1 l=42n
Nihi3p vi_hi bhi vdd vdd pmos_rvt nfin=1 l=42n
* Wire loads
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_taillo taillo vss {cwire}
Cw_dlo dlo vss {cwire}
Cw_olo olo vss {cwire}
Cw_o2lo o2lo vss {cwire}
Cw_alo alo vss {cwire}
Cw_tailhi tailhi vss {cwire}
Cw_dhi dhi vss {cwire}
Cw_ohi ohi vss {cwire}
Cw_o2hi o2hi vss {cwire}
Cw_ahi ahi vss {cwire}
Cw_bhi bhi vss {cwire}
.ends fagus_viwin
