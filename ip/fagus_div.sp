* FAGUS feedback divider

.subckt fagus_div inp inn p3 p2 p1 p0 rst ncml fb vdd vss
* N = 16 + p0 + 2*p1 + 4*p2 + 8*p3. rst is asserted at once and released on the second
* rising edge of inp after it falls (where it falls at least 35 ps after an edge), so every
* cell leaves reset on the same input edge and the first fb edge comes a fixed count of
* input periods after the release.

* reset retiming on the input clock
Xsync inp rst rst_sync rst_cells vdd vss fagus_div_sync

* chain
Xcml inp inn p0 modin0 rst_sync ncml cml_p cml_n modout0 vdd vss fagus_div_cml23
Xc2s cml_p cml_n clock1 clock1_b vdd vss fagus_c2s
Xcell1 clock1 clock1_b p1 modin1 rst_cells clock2 clock2_b modin0 vdd vss fagus_div_srpt23
Xcell2 clock2 clock2_b p2 modin2 rst_cells clock3 clock3_b modin1 vdd vss fagus_div_srpt23
* last cell: modin tied high
Xcell3 clock3 clock3_b p3 vdd rst_cells last_out last_out_b modin2 vdd vss fagus_div_srpt23

* fb: last modulus output, buffered for the PFD and the sampler
Nfb1_n fb_b modin2 vss vss nmos_rvt nfin=2 l=21n
Nfb1_p fb_b modin2 vdd vdd pmos_rvt nfin=3 l=21n
Nfb2_n fb fb_b vss vss nmos_rvt nfin=4 l=21n
Nfb2_p fb fb_b vdd vdd pmos_rvt nfin=6 l=21n

* wire loads, one a local net
Cw_rst_sync rst_sync vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_rst_cells rst_cells vss {cwire}
Cw_cml_p cml_p vss {cwire}
Cw_cml_n cml_n vss {cwire}
Cw_modout0 modout0 vss {cwire}
Cw_modin0 modin0 vss {cwire}
Cw_clock1 clock1 vss {cwire}
Cw_clock1_b clock1_b vss {cwire}
Cw_modin1 modin1 vss {cwire}
Cw_clock2 clock2 vss {cwire}
Cw_clock2_b clock2_b vss {cwire}
Cw_modin2 modin2 vss {cwire}
Cw_clock3 clock3 vss {cwire}
Cw_clock3_b clock3_b vss {cwire}
Cw_last_out last_out vss {cwire}
Cw_last_out_b last_out_b vss {cwire}
.ends fagus_div
