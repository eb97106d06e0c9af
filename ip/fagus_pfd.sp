* FAGUS phase-frequency detector
.subckt fagus_pfd ref fb up upb dn dnb vdd vss
* Each side is a set-reset latch set by a short pulse at the rising clock edge (clock AND
* its inverse delayed by five gates), which acts as a D = 1 flip-flop; rst clears both.
* rst is q_up AND q_dn delayed through an RC, which sets the up/dn overlap in lock.
* Every stack holds a DC path in the idle state (no node between two off devices).
* Fins are twice the first cut's throughout: the detector's own threshold mismatch set
* most of the static phase spread over the seeds (8-13 ps worst at ss_hot).
* The set pulse spans five gates: with three, a latch under mismatch could lose the race
* between its NOR pull-up and the end of the pulse and set up to 30 ps late.

* ref input buffer, sized as the fb side's: both inputs are alike, so the detector carries no
* sizing for one reference source; ref_d1-ref_d5 delay the inverted clock five gates for the set pulse
Nri_n ref_b ref vss vss nmos_rvt nfin=4 l=21n
Nri_p ref_b ref vdd vdd pmos_rvt nfin=4 l=21n
Nrc_n ref_c ref_b vss vss nmos_rvt nfin=4 l=21n
Nrc_p ref_c ref_b vdd vdd pmos_rvt nfin=4 l=21n
Nrd1_n ref_d1 ref_c vss vss nmos_rvt nfin=2 l=21n
Nrd1_p ref_d1 ref_c vdd vdd pmos_rvt nfin=2 l=21n
Nrd2_n ref_d2 ref_d1 vss vss nmos_rvt nfin=2 l=21n
Nrd2_p ref_d2 ref_d1 vdd vdd pmos_rvt nfin=2 l=21n
Nrd3_n ref_d3 ref_d2 vss vss nmos_rvt nfin=2 l=21n
Nrd3_p ref_d3 ref_d2 vdd vdd pmos_rvt nfin=2 l=21n
Nrd4_n ref_d4 ref_d3 vss vss nmos_rvt nfin=2 l=21n
Nrd4_p ref_d4 ref_d3 vdd vdd pmos_rvt nfin=2 l=21n
Nrd5_n ref_d5 ref_d4 vss vss nmos_rvt nfin=2 l=21n
Nrd5_p ref_d5 ref_d4 vdd vdd pmos_rvt nfin=2 l=21n

* up state latch: q_up_b = NOT(ref_c AND ref_d5 OR q_up), q_up = NOR(rst, q_up_b)
* the clock device sits above the delayed one so that the stack node holds vss between edges
Nrs_n1 q_up_b ref_c r_set vss nmos_rvt nfin=4 l=21n
Nrs_n2 r_set ref_d5 vss vss nmos_rvt nfin=4 l=21n
Nrs_n3 q_up_b q_up vss vss nmos_rvt nfin=2 l=21n
Nrs_p1 r_hold ref_c vdd vdd pmos_rvt nfin=4 l=21n
Nrs_p2 r_hold ref_d5 vdd vdd pmos_rvt nfin=4 l=21n
Nrs_p3 q_up_b q_up r_hold vdd pmos_rvt nfin=4 l=21n
Nrq_n1 q_up rst vss vss nmos_rvt nfin=4 l=21n
Nrq_n2 q_up q_up_b vss vss nmos_rvt nfin=2 l=21n
Nrq_p1 r_clear rst vdd vdd pmos_rvt nfin=4 l=21n
Nrq_p2 q_up q_up_b r_clear vdd pmos_rvt nfin=4 l=21n

* fb input buffer, 4 fins; fb_d1-fb_d5 delay the inverted clock five gates for the set pulse
Nfi_n fb_b fb vss vss nmos_rvt nfin=4 l=21n
Nfi_p fb_b fb vdd vdd pmos_rvt nfin=4 l=21n
Nfc_n fb_c fb_b vss vss nmos_rvt nfin=4 l=21n
Nfc_p fb_c fb_b vdd vdd pmos_rvt nfin=4 l=21n
Nfd1_n fb_d1 fb_c vss vss nmos_rvt nfin=2 l=21n
Nfd1_p fb_d1 fb_c vdd vdd pmos_rvt nfin=2 l=21n
Nfd2_n fb_d2 fb_d1 vss vss nmos_rvt nfin=2 l=21n
Nfd2_p fb_d2 fb_d1 vdd vdd pmos_rvt nfin=2 l=21n
Nfd3_n fb_d3 fb_d2 vss vss nmos_rvt nfin=2 l=21n
Nfd3_p fb_d3 fb_d2 vdd vdd pmos_rvt nfin=2 l=21n
Nfd4_n fb_d4 fb_d3 vss vss nmos_rvt nfin=2 l=21n
Nfd4_p fb_d4 fb_d3 vdd vdd pmos_rvt nfin=2 l=21n
Nfd5_n fb_d5 fb_d4 vss vss nmos_rvt nfin=2 l=21n
Nfd5_p fb_d5 fb_d4 vdd vdd pmos_rvt nfin=2 l=21n

* dn state latch: q_dn_b = NOT(fb_c AND fb_d5 OR q_dn), q_dn = NOR(rst, q_dn_b)
* the clock device sits above the delayed one so that the stack node holds vss between edges
Nfs_n1 q_dn_b fb_c f_set vss nmos_rvt nfin=4 l=21n
Nfs_n2 f_set fb_d5 vss vss nmos_rvt nfin=4 l=21n
Nfs_n3 q_dn_b q_dn vss vss nmos_rvt nfin=2 l=21n
Nfs_p1 f_hold fb_c vdd vdd pmos_rvt nfin=4 l=21n
Nfs_p2 f_hold fb_d5 vdd vdd pmos_rvt nfin=4 l=21n
Nfs_p3 q_dn_b q_dn f_hold vdd pmos_rvt nfin=4 l=21n
Nfq_n1 q_dn rst vss vss nmos_rvt nfin=4 l=21n
Nfq_n2 q_dn q_dn_b vss vss nmos_rvt nfin=2 l=21n
Nfq_p1 f_clear rst vdd vdd pmos_rvt nfin=4 l=21n
Nfq_p2 q_dn q_dn_b f_clear vdd pmos_rvt nfin=4 l=21n

* reset: both = q_up AND q_dn from two mirrored pass gates, so that each state sees the same
* load; then an inverter, an RC and an inverter. The first inverter trips low (4-fin slvt
* pull-down against 2 fins) so that rst rises before either latch reaches its metastable
* point: the operating point then has no solution with both latches half set.
Nand_un both q_up q_dn vss nmos_rvt nfin=2 l=21n
Nand_up both q_up_b q_dn vdd pmos_rvt nfin=2 l=21n
Nand_uoff both q_up_b vss vss nmos_rvt nfin=2 l=21n
Nand_dn both q_dn q_up vss nmos_rvt nfin=2 l=21n
Nand_dp both q_dn_b q_up vdd pmos_rvt nfin=2 l=21n
Nand_doff both q_dn_b vss vss nmos_rvt nfin=2 l=21n
Ndel_n both_b both vss vss nmos_slvt nfin=4 l=21n
Ndel_p both_b both vdd vdd pmos_rvt nfin=2 l=21n
* reset delay: Rdelay into the gates of the rst inverter sets most of the pulse.
* A chain of gates spread 1.75x over the corners (24.7-43 ps). The ideal resistor spreads
* 1.5x with rscale, but the slvt gate takes more charge where it is fast (lower threshold,
* higher vdd), so the RC into it spreads about 1.3x: 29-36 ps with the pumps as load.
Rdelay both_b slow {5k*rscale}
* rst inverter: 32 fins each, its gates the delay's capacitance; it drives four NOR inputs
Nrst_n rst slow vss vss nmos_slvt nfin=32 l=21n
Nrst_p rst slow vdd vdd pmos_slvt nfin=32 l=21n

* up outputs: the pass gate in the upb path stands for the inverter in the up path
Nupi_n up_i q_up vss vss nmos_rvt nfin=2 l=21n
Nupi_p up_i q_up vdd vdd pmos_rvt nfin=4 l=21n
Nupt_n up_t vdd q_up vss nmos_rvt nfin=2 l=21n
Nupt_p up_t vss q_up vdd pmos_rvt nfin=2 l=21n
Nupo_n up up_i vss vss nmos_rvt nfin=8 l=21n
Nupo_p up up_i vdd vdd pmos_rvt nfin=8 l=21n
Nupbo_n upb up_t vss vss nmos_rvt nfin=8 l=21n
Nupbo_p upb up_t vdd vdd pmos_rvt nfin=8 l=21n

* dn outputs: the pass gate in the dnb path stands for the inverter in the dn path
Ndni_n dn_i q_dn vss vss nmos_rvt nfin=2 l=21n
Ndni_p dn_i q_dn vdd vdd pmos_rvt nfin=4 l=21n
Ndnt_n dn_t vdd q_dn vss nmos_rvt nfin=2 l=21n
Ndnt_p dn_t vss q_dn vdd pmos_rvt nfin=2 l=21n
Ndno_n dn dn_i vss vss nmos_rvt nfin=8 l=21n
Ndno_p dn dn_i vdd vdd pmos_rvt nfin=8 l=21n
Ndnbo_n dnb dn_t vss vss nmos_rvt nfin=8 l=21n
Ndnbo_p dnb dn_t vdd vdd pmos_rvt nfin=8 l=21n

* wire loads
Cw_ref_b ref_b vss {cwire}
Cw_ref_c ref_c vss {cwire}
Cw_ref_d1 ref_d1 vss {cwire}
Cw_ref_d2 ref_d2 vss {cwire}
Cw_ref_d3 ref_d3 vss {cwire}
Cw_ref_d4 ref_d4 vss {cwire}
Cw_ref_d5 ref_d5 vss {cwire}
Cw_q_up_b q_up_b vss {cwire}
Cw_q_up q_up vss {cwire}
Cw_r_set r_set vss {cwire}
Cw_r_hold r_hold vss {cwire}
Cw_r_clear r_clear vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_fb_c fb_c vss {cwire}
Cw_fb_d1 fb_d1 vss {cwire}
Cw_fb_d2 fb_d2 vss {cwire}
Cw_fb_d3 fb_d3 vss {cwire}
Cw_fb_d4 fb_d4 vss {cwire}
Cw_fb_d5 fb_d5 vss {cwire}
Cw_q_dn_b q_dn_b vss {cwire}
Cw_q_dn q_dn vss {cwire}
Cw_f_set f_set vss {cwire}
Cw_f_hold f_hold vss {cwire}
Cw_f_clear f_clear vss {cwire}
Cw_both both vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_rst rst vss {cwire}
Cw_slow slow vss {cwire}
Cw_up_i up_i vss {cwire}
Cw_up_t up_t vss {cwire}
Cw_dn_i dn_i vss {cwire}
Cw_dn_t dn_t vss {cwire}
.ends fagus_pfd
