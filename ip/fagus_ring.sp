* FAGUS ring oscillator
.subckt fagus_ring vp vi band3 band2 band1 band0 nbank rst outp outn vdd vss

* stage 1
* lvt pull-downs keep the shared tail near 0.2-0.3 V, headroom for the mirrors and the vi, vp devices
Nmain_p1 p1 outp tail vss nmos_lvt nfin=192 l=42n
NPmain_p1 p1 outp vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n1 n1 outn tail vss nmos_lvt nfin=192 l=42n
NPmain_n1 n1 outn vdd vdd pmos_lvt nfin=96 l=42n
* keepers at 0.42 of main
Nkeep_p1 p1 n1 tail vss nmos_lvt nfin=80 l=42n
NPkeep_p1 p1 n1 vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n1 n1 p1 tail vss nmos_lvt nfin=80 l=42n
NPkeep_n1 n1 p1 vdd vdd pmos_lvt nfin=40 l=42n
* MOS load: sets 5 GHz at about 0.9 mA of tail current
Nload_p1 vss p1 vss vss nmos_rvt nfin=192 l=42n
NPload_p1 vdd p1 vdd vdd pmos_rvt nfin=192 l=42n
Nload_n1 vss n1 vss vss nmos_rvt nfin=192 l=42n
NPload_n1 vdd n1 vdd vdd pmos_rvt nfin=192 l=42n

* stage 2
Nmain_p2 p2 p1 tail vss nmos_lvt nfin=192 l=42n
NPmain_p2 p2 p1 vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n2 n2 n1 tail vss nmos_lvt nfin=192 l=42n
NPmain_n2 n2 n1 vdd vdd pmos_lvt nfin=96 l=42n
Nkeep_p2 p2 n2 tail vss nmos_lvt nfin=80 l=42n
NPkeep_p2 p2 n2 vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n2 n2 p2 tail vss nmos_lvt nfin=80 l=42n
NPkeep_n2 n2 p2 vdd vdd pmos_lvt nfin=40 l=42n
Nload_p2 vss p2 vss vss nmos_rvt nfin=192 l=42n
NPload_p2 vdd p2 vdd vdd pmos_rvt nfin=192 l=42n
Nload_n2 vss n2 vss vss nmos_rvt nfin=192 l=42n
NPload_n2 vdd n2 vdd vdd pmos_rvt nfin=192 l=42n

* stage 3
Nmain_p3 outp p2 tail vss nmos_lvt nfin=192 l=42n
NPmain_p3 outp p2 vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n3 outn n2 tail vss nmos_lvt nfin=192 l=42n
NPmain_n3 outn n2 vdd vdd pmos_lvt nfin=96 l=42n
Nkeep_p3 outp outn tail vss nmos_lvt nfin=80 l=42n
NPkeep_p3 outp outn vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n3 outn outp tail vss nmos_lvt nfin=80 l=42n
NPkeep_n3 outn outp vdd vdd pmos_lvt nfin=40 l=42n
* smaller load: buffer and divider inputs make up the rest
Nload_p3 vss outp vss vss nmos_rvt nfin=176 l=42n
NPload_p3 vdd outp vdd vdd pmos_rvt nfin=176 l=42n
Nload_n3 vss outn vss vss nmos_rvt nfin=176 l=42n
NPload_n3 vdd outn vdd vdd pmos_rvt nfin=176 l=42n

* reset
* rst pulls p1 up and outn up, so n1 is driven low: stage 1 sits apart and outp = outn = vdd.
* Both pull-ups fight only starved pull-downs, but each must hold against the whole tail current.
* Off copies on n1 and outp keep the loads equal.
Ninv_rst rstb rst vss vss nmos_rvt nfin=2 l=21n
NPinv_rst rstb rst vdd vdd pmos_rvt nfin=2 l=21n
NPrst_p1 p1 rstb vdd vdd pmos_lvt nfin=64 l=21n
NPrst_outn outn rstb vdd vdd pmos_lvt nfin=64 l=21n
NPdummy_n1 n1 vdd vdd vdd pmos_lvt nfin=64 l=21n
NPdummy_outp outp vdd vdd vdd pmos_lvt nfin=64 l=21n

* base, always on
Nbase tail nbank vss vss nmos_rvt nfin=2 l=42n

* band bank, 8 fins a unit (about 36 uA)
Ninv_b3 bandb3 band3 vss vss nmos_rvt nfin=2 l=21n
NPinv_b3 bandb3 band3 vdd vdd pmos_rvt nfin=2 l=21n
Npass_b3 gate3 band3 nbank vss nmos_rvt nfin=2 l=21n
NPpass_b3 gate3 bandb3 nbank vdd pmos_rvt nfin=2 l=21n
Noff_b3 gate3 bandb3 vss vss nmos_rvt nfin=2 l=21n
Nbank_b3 tail gate3 vss vss nmos_rvt nfin=64 l=42n

Ninv_b2 bandb2 band2 vss vss nmos_rvt nfin=2 l=21n
NPinv_b2 bandb2 band2 vdd vdd pmos_rvt nfin=2 l=21n
Npass_b2 gate2 band2 nbank vss nmos_rvt nfin=2 l=21n
NPpass_b2 gate2 bandb2 nbank vdd pmos_rvt nfin=2 l=21n
Noff_b2 gate2 bandb2 vss vss nmos_rvt nfin=2 l=21n
Nbank_b2 tail gate2 vss vss nmos_rvt nfin=32 l=42n

Ninv_b1 bandb1 band1 vss vss nmos_rvt nfin=2 l=21n
NPinv_b1 bandb1 band1 vdd vdd pmos_rvt nfin=2 l=21n
Npass_b1 gate1 band1 nbank vss nmos_rvt nfin=2 l=21n
NPpass_b1 gate1 bandb1 nbank vdd pmos_rvt nfin=2 l=21n
Noff_b1 gate1 bandb1 vss vss nmos_rvt nfin=2 l=21n
Nbank_b1 tail gate1 vss vss nmos_rvt nfin=16 l=42n

Ninv_b0 bandb0 band0 vss vss nmos_rvt nfin=2 l=21n
NPinv_b0 bandb0 band0 vdd vdd pmos_rvt nfin=2 l=21n
Npass_b0 gate0 band0 nbank vss nmos_rvt nfin=2 l=21n
NPpass_b0 gate0 bandb0 nbank vdd pmos_rvt nfin=2 l=21n
Noff_b0 gate0 bandb0 vss vss nmos_rvt nfin=2 l=21n
Nbank_b0 tail gate0 vss vss nmos_rvt nfin=8 l=42n

* integral and proportional devices
* slvt so that the whole vi window is above threshold. Both are degenerated alike, 34:119 fins
* and 800:228.6 ohm, so Kvp/Kvi = 3.5 by geometry.
Nvi tail vi deg_i vss nmos_slvt nfin=34 l=42n
Rvi deg_i vss {800*rscale}
Nvp tail vp deg_p vss nmos_slvt nfin=119 l=42n
Rvp deg_p vss {228.6*rscale}

* wire loads
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_tail tail vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_deg_i deg_i vss {cwire}
Cw_deg_p deg_p vss {cwire}
Cw_bandb3 bandb3 vss {cwire}
Cw_bandb2 bandb2 vss {cwire}
Cw_bandb1 bandb1 vss {cwire}
Cw_bandb0 bandb0 vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate0 gate0 vss {cwire}
.ends fagus_ring
