* FAGUS clock output buffer
.subckt fagus_buf outp outn clk_out vdd vss

* input inverters
* strong pull-ups put the threshold near the middle of the ring swing (about 0.28-0.7 V)
Nin_p inb_p outp vss vss nmos_rvt nfin=8 l=21n
NPin_p inb_p outp vdd vdd pmos_rvt nfin=32 l=21n
Nin_n inb_n outn vss vss nmos_rvt nfin=8 l=21n
NPin_n inb_n outn vdd vdd pmos_rvt nfin=32 l=21n

* first equalisers
Neq1_p inb_p inb_n vss vss nmos_rvt nfin=8 l=21n
NPeq1_p inb_p inb_n vdd vdd pmos_rvt nfin=12 l=21n
Neq1_n inb_n inb_p vss vss nmos_rvt nfin=8 l=21n
NPeq1_n inb_n inb_p vdd vdd pmos_rvt nfin=12 l=21n

* second inverters
Nmid_p mid_p inb_p vss vss nmos_rvt nfin=12 l=21n
NPmid_p mid_p inb_p vdd vdd pmos_rvt nfin=16 l=21n
Nmid_n mid_n inb_n vss vss nmos_rvt nfin=12 l=21n
NPmid_n mid_n inb_n vdd vdd pmos_rvt nfin=16 l=21n

* second equalisers
Neq2_p mid_p mid_n vss vss nmos_rvt nfin=8 l=21n
NPeq2_p mid_p mid_n vdd vdd pmos_rvt nfin=12 l=21n
Neq2_n mid_n mid_p vss vss nmos_rvt nfin=8 l=21n
NPeq2_n mid_n mid_p vdd vdd pmos_rvt nfin=12 l=21n

* driver chain, 20 fF in about 11 ps at ss_hot
Ndrv1 drv mid_n vss vss nmos_lvt nfin=24 l=21n
NPdrv1 drv mid_n vdd vdd pmos_lvt nfin=32 l=21n
Ndrv2 clk_out drv vss vss nmos_lvt nfin=64 l=21n
NPdrv2 clk_out drv vdd vdd pmos_lvt nfin=84 l=21n

* matching load on mid_p
Ndummy vss mid_p vss vss nmos_lvt nfin=24 l=21n
NPdummy vdd mid_p vdd vdd pmos_lvt nfin=32 l=21n

* wire loads
Cw_inb_p inb_p vss {cwire}
Cw_inb_n inb_n vss {cwire}
Cw_mid_p mid_p vss {cwire}
Cw_mid_n mid_n vss {cwire}
Cw_drv drv vss {cwire}
.ends fagus_buf
