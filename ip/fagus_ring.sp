* FAGUS ring oscillator
.subckt fagus_ring vp vi band3 band2 band1 band0 nbank rst outp outn vdd vss

* stage 1
* slvt pull-downs lift the shared tail to 0.25-0.41 V. With lvt ones it fell to 0.23 V at ss_hot,
* the vi device left saturation and the top bands lost their overlap.
Nmain_p1 p1 outp tail vss nmos_slvt nfin=192 l=42n
NPmain_p1 p1 outp vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n1 n1 outn tail vss nmos_slvt nfin=192 l=42n
NPmain_n1 n1 outn vdd vdd pmos_lvt nfin=96 l=42n
* keepers at 0.42 of main
Nkeep_p1 p1 n1 tail vss nmos_slvt nfin=80 l=42n
NPkeep_p1 p1 n1 vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n1 n1 p1 tail vss nmos_slvt nfin=80 l=42n
NPkeep_n1 n1 p1 vdd vdd pmos_lvt nfin=40 l=42n
* MOS load: sets the ring's speed, so that band 0 at ff_hot (about 3.9 GHz) and band 15 at
* ss_hot (about 5.1 GHz) keep equal margins to 4.0 and 5.0 GHz
* Each load device has its drain and source on the stage node and its gate on the far rail. Written
* with drain, source and bulk on one rail, its internal nodes were singular and the ring decks'
* operating point ended in NaN.
Nload_p1 p1 vdd p1 vss nmos_rvt nfin=184 l=42n
NPload_p1 p1 vss p1 vdd pmos_rvt nfin=184 l=42n
Nload_n1 n1 vdd n1 vss nmos_rvt nfin=184 l=42n
NPload_n1 n1 vss n1 vdd pmos_rvt nfin=184 l=42n

* stage 2
Nmain_p2 p2 p1 tail vss nmos_slvt nfin=192 l=42n
NPmain_p2 p2 p1 vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n2 n2 n1 tail vss nmos_slvt nfin=192 l=42n
NPmain_n2 n2 n1 vdd vdd pmos_lvt nfin=96 l=42n
Nkeep_p2 p2 n2 tail vss nmos_slvt nfin=80 l=42n
NPkeep_p2 p2 n2 vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n2 n2 p2 tail vss nmos_slvt nfin=80 l=42n
NPkeep_n2 n2 p2 vdd vdd pmos_lvt nfin=40 l=42n
Nload_p2 p2 vdd p2 vss nmos_rvt nfin=184 l=42n
NPload_p2 p2 vss p2 vdd pmos_rvt nfin=184 l=42n
Nload_n2 n2 vdd n2 vss nmos_rvt nfin=184 l=42n
NPload_n2 n2 vss n2 vdd pmos_rvt nfin=184 l=42n

* stage 3
Nmain_p3 outp p2 tail vss nmos_slvt nfin=192 l=42n
NPmain_p3 outp p2 vdd vdd pmos_lvt nfin=96 l=42n
Nmain_n3 outn n2 tail vss nmos_slvt nfin=192 l=42n
NPmain_n3 outn n2 vdd vdd pmos_lvt nfin=96 l=42n
Nkeep_p3 outp outn tail vss nmos_slvt nfin=80 l=42n
NPkeep_p3 outp outn vdd vdd pmos_lvt nfin=40 l=42n
Nkeep_n3 outn outp tail vss nmos_slvt nfin=80 l=42n
NPkeep_n3 outn outp vdd vdd pmos_lvt nfin=40 l=42n
* smaller load: buffer and divider inputs make up the rest (the buffer's two current
* comparators, 48 fins of 42n gate on each output)
Nload_p3 outp vdd outp vss nmos_rvt nfin=160 l=42n
NPload_p3 outp vss outp vdd pmos_rvt nfin=160 l=42n
Nload_n3 outn vdd outn vss nmos_rvt nfin=160 l=42n
NPload_n3 outn vss outn vdd pmos_rvt nfin=160 l=42n

* reset
* rst pulls p1 up and outn up, so n1 is driven low and stage 1 sits apart. outn sits 0.03-0.09 V
* below vdd. Both pull-ups fight only starved pull-downs, but each must hold against the whole
* tail current. rst also ties outp to the tail: held by the stage 3 keeper alone, outp sat within
* 30 mV of outn at tt, and the buffer and the CML cell started near their balance point.
* Off copies keep the loads equal.
Ninv_rst rstb rst vss vss nmos_rvt nfin=2 l=21n
NPinv_rst rstb rst vdd vdd pmos_rvt nfin=2 l=21n
NPrst_p1 p1 rstb vdd vdd pmos_lvt nfin=64 l=21n
NPrst_outn outn rstb vdd vdd pmos_lvt nfin=64 l=21n
NPdummy_n1 n1 vdd vdd vdd pmos_lvt nfin=64 l=21n
NPdummy_outp outp vdd vdd vdd pmos_lvt nfin=64 l=21n
Nrst_outp outp rst tail vss nmos_slvt nfin=64 l=21n
Ndummy_outn outn vss tail vss nmos_slvt nfin=64 l=21n

* base, always on
* Small; without it the loop bench's ring decks with a capacitive shunt found no operating point.
Nbase tail nbank vss vss nmos_rvt nfin=2 l=42n

* band bank, 9 fins a unit (about 44 uA at tt)
* Every bank gate stays on nbank; the band bit switches the drain. A band change then moves no
* charge out of the nbank filter (1 Mohm, 5.4 pF, 5.4 us) but only the small drain node, from the
* tail. An off unit's drain sits at vss through its own bank device, its DC path.
* The switches are lvt, one fin a bank fin: 40-47 mV drop at the ss corners, band 15, which
* leaves the bank drains at 0.21 V.
* nbank falls with temperature (CTAT alone in fagus_bias, 1.27-1.32:1 from -40 to 125 C) against
* the vi and vp devices, whose standing current rises with it: the bank is larger where the ring
* is slow and cold (band 15 at ss_cold), and its steps smaller where the vi window is narrow
* (the top bands at ss_hot).
Nswitch_b3 tail band3 drain3 vss nmos_lvt nfin=72 l=21n
Nbank_b3 drain3 nbank vss vss nmos_rvt nfin=72 l=42n
Nswitch_b2 tail band2 drain2 vss nmos_lvt nfin=36 l=21n
Nbank_b2 drain2 nbank vss vss nmos_rvt nfin=36 l=42n
Nswitch_b1 tail band1 drain1 vss nmos_lvt nfin=18 l=21n
Nbank_b1 drain1 nbank vss vss nmos_rvt nfin=18 l=42n
Nswitch_b0 tail band0 drain0 vss nmos_lvt nfin=9 l=21n
Nbank_b0 drain0 nbank vss vss nmos_rvt nfin=9 l=42n

* integral and proportional devices
* slvt so that the whole vi window is above threshold. Both are degenerated alike, 52:182 fins
* and 1182:337.7 ohm, so Kvp/Kvi = 3.5 by geometry. Their standing current at vcm, with the
* base, is band 0 (3.92 GHz at ff_hot), so the degeneration is the least that keeps Kvi within
* about 1.3x over the window at ss_cold; 28 fins over 970 ohm gave 1.48x there. That current
* moves band 0 by 11-17 % over 60 C, more than the lower bands' vi window can take back.
Nvi tail vi deg_i vss nmos_slvt nfin=52 l=42n
Rvi deg_i vss {1182*rscale}
Nvp tail vp deg_p vss nmos_slvt nfin=182 l=42n
Rvp deg_p vss {337.7*rscale}

* wire loads
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_tail tail vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_deg_i deg_i vss {cwire}
Cw_deg_p deg_p vss {cwire}
Cw_drain3 drain3 vss {cwire}
Cw_drain2 drain2 vss {cwire}
Cw_drain1 drain1 vss {cwire}
Cw_drain0 drain0 vss {cwire}
.ends fagus_ring
