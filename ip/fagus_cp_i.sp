* FAGUS integral charge pump
.subckt fagus_cp_i up upb dn dnb en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd vss

* trimmed reference, the unit cells of fagus_cp_p
Ntrim_base pg nb vss vss nmos_rvt nfin=12 l=42n
Ntrim4 trimd4 nb vss vss nmos_rvt nfin=16 l=42n
Ntrim3 trimd3 nb vss vss nmos_rvt nfin=8 l=42n
Ntrim2 trimd2 nb vss vss nmos_rvt nfin=4 l=42n
Ntrim1 trimd1 nb vss vss nmos_rvt nfin=2 l=42n
Ntrim0 trimd0 nb vss vss nmos_rvt nfin=1 l=42n

* trim switches
Nswitch4 pg trim4 trimd4 vss nmos_slvt nfin=8 l=21n
Nswitch3 pg trim3 trimd3 vss nmos_slvt nfin=4 l=21n
Nswitch2 pg trim2 trimd2 vss nmos_slvt nfin=2 l=21n
Nswitch1 pg trim1 trimd1 vss nmos_slvt nfin=1 l=21n
Nswitch0 pg trim0 trimd0 vss nmos_slvt nfin=1 l=21n

* cascode gate lines as in fagus_cp_p
* At ss_cold and vi = 0.65 vdd the source keeps 105 mV and its cascode 112 mV; at
* vi = 0.35 vdd the sink keeps 88 mV and its cascode 136 mV.
* 16 fins of feed (20 uA at tt) into 32-fin diodes, the density ratio of the first 2-fin feed:
* the lines sit at 2.7 kohm (vcp) and 2.1 kohm (vcn) at tt against 22 and 17, so a switching
* kick through a cascode's drain leaves an eighth of the charge error; no capacitor, as in
* fagus_cp_p.
Nbias_p vcp vcp vdd vdd pmos_rvt nfin=32 l=84n
Nbias_pull vcp nb vss vss nmos_rvt nfin=16 l=42n
Nbias_n vcn vcn vss vss nmos_rvt nfin=32 l=84n
Nbias_push vcn pb vdd vdd pmos_rvt nfin=16 l=42n

* source reference diode, cascoded like the sources
* 3420 fins against 960 of source, Ii = Iref*960/3420 against Ip = Iref*1200/1704 in
* fagus_cp_p: Ip/Ii = 2.51 by fins, as before. With 4560 against 1280 the operating point
* of the code sweep failed at ff_cold, at 84n and at 168n alike.
Nrefp refpm pg vdd vdd pmos_rvt nfin=3420 l=168n
Nrefp_cascode pg vcp refpm vdd pmos_rvt nfin=2280 l=84n

* sink reference at twice the sink's current, 1920 fins each, into a 2:1 ng mirror
* Up/down match (DR-9): source, mirror, ng diode and sink set it, and at 10 uA all four sit
* deep in weak inversion, where gm/I is at its ceiling (about 43 /V at ss_cold) at any length,
* so only fins cut it. 960-fin source and sink with 1920-fin mirror and diode sum to 5.1 %
* sigma at ss_cold (7.3 % with all four 640 fins at 84n, 5.9 % with all 960 at 168n; 20 mV /
* sqrt(nfin) on each device, one at a time). The mirror branch costs 10 uA more.
Nmirror mirrorm pg vdd vdd pmos_rvt nfin=1920 l=168n
Nmirror_cascode ng vcp mirrorm vdd pmos_rvt nfin=1280 l=84n
Nrefn_cascode ng vcn refnm vss nmos_rvt nfin=1280 l=84n
Nrefn refnm ng vss vss nmos_rvt nfin=1920 l=168n

* source and sink with their cascodes
* Cascodes at the current density of the first ones, which were as wide as their sources: at
* twice that density the model bench's operating points failed at ff_cold (NaN at a trim step).
Nsource sourcem pg vdd vdd pmos_rvt nfin=960 l=168n
Nsource_cascode sources vcp sourcem vdd pmos_rvt nfin=640 l=84n
Nsink sinkm ng vss vss nmos_rvt nfin=960 l=168n
Nsink_cascode sinks vcn sinkm vss nmos_rvt nfin=640 l=84n

* steering to vi or to the dump node held at vi
* 6 fins: fagus_cp_p's 16 scaled to the current, within the PFD's budget
Nsource_up vix upb sources vdd pmos_slvt nfin=6 l=21n
Nsource_dump dump up sources vdd pmos_slvt nfin=6 l=21n
Nsink_dn vix dn sinks vss nmos_slvt nfin=6 l=21n
Nsink_dump dump dnb sinks vss nmos_slvt nfin=6 l=21n

* enable: one switch shared by source and sink, parked on the dump with en = 0
* Stopping the currents instead would leave the pair midpoints between two off
* devices. Wide for its 0.23 V gate drive at vi = 0.65 vdd, ss_cold.
Nenable vi en vix vss nmos_slvt nfin=48 l=21n
Npark dump en vix vdd pmos_slvt nfin=8 l=21n

* dump buffer: a two-stage follower of vi
* Every mV between dump and vi puts about 7 aC a cycle on vi (0.7 ps at tt), and vi
* spans 0.35-0.65 vdd: a one-stage buffer sat 5-50 mV off at the window edges.
* Here the first stage sees equal drain voltages at any vi, as its output sits at
* the gate of a copy of its loads: slvt loads and copy, four 168n in series, 32 fins
* at half the 4-fin tail against 192 fins at the 12-fin pb copy, the same density.
* Sized for mismatch: a 32-fin pair on single 8-fin loads left 10-13 mV of offset
* (10 ps of static phase) in three of four seeds at tt. The 128-fin pair has 2.5 mV
* sigma, the four-long loads run at a low gm and add ~1.3 mV. They keep the W/L, so
* the Vgs, of the single loads: 8 fins four long took the pair's headroom at vi = 0.35 vdd.
Ntail tail pb vdd vdd pmos_rvt nfin=4 l=42n
Nbuffer_fb bufferd dump tail vdd pmos_slvt nfin=128 l=84n
Nbuffer_in bufferx vi tail vdd pmos_slvt nfin=128 l=84n
Nbuffer_diode1 bufferd bufferd diode1 vss nmos_slvt nfin=32 l=168n
Nbuffer_diode2 diode1 bufferd diode2 vss nmos_slvt nfin=32 l=168n
Nbuffer_diode3 diode2 bufferd diode3 vss nmos_slvt nfin=32 l=168n
Nbuffer_diode4 diode3 bufferd vss vss nmos_slvt nfin=32 l=168n
Nbuffer_load1 bufferx bufferd load1 vss nmos_slvt nfin=32 l=168n
Nbuffer_load2 load1 bufferd load2 vss nmos_slvt nfin=32 l=168n
Nbuffer_load3 load2 bufferd load3 vss nmos_slvt nfin=32 l=168n
Nbuffer_load4 load3 bufferd vss vss nmos_slvt nfin=32 l=168n
* output stage: it carries all of Ii while up or dn is held, up to 1.5 times
* the pb line at trim 31, so 12 fins against the 8-fin pb diode
Nbuffer_out1 dump bufferx out1 vss nmos_slvt nfin=192 l=168n
Nbuffer_out2 out1 bufferx out2 vss nmos_slvt nfin=192 l=168n
Nbuffer_out3 out2 bufferx out3 vss nmos_slvt nfin=192 l=168n
Nbuffer_out4 out3 bufferx vss vss nmos_slvt nfin=192 l=168n
Nbuffer_source dump pb vdd vdd pmos_rvt nfin=12 l=42n
Cmiller bufferx dump {50f*cscale}
* takes the steering kicks the buffer is too slow for
Cdump dump vss {100f*cscale}

* wire loads
Cw_pg pg vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vcn vcn vss {cwire}
Cw_ng ng vss {cwire}
Cw_trimd4 trimd4 vss {cwire}
Cw_trimd3 trimd3 vss {cwire}
Cw_trimd2 trimd2 vss {cwire}
Cw_trimd1 trimd1 vss {cwire}
Cw_trimd0 trimd0 vss {cwire}
Cw_refpm refpm vss {cwire}
Cw_refnm refnm vss {cwire}
Cw_mirrorm mirrorm vss {cwire}
Cw_sourcem sourcem vss {cwire}
Cw_sources sources vss {cwire}
Cw_sinkm sinkm vss {cwire}
Cw_sinks sinks vss {cwire}
Cw_tail tail vss {cwire}
Cw_bufferd bufferd vss {cwire}
Cw_bufferx bufferx vss {cwire}
Cw_diode1 diode1 vss {cwire}
Cw_diode2 diode2 vss {cwire}
Cw_diode3 diode3 vss {cwire}
Cw_load1 load1 vss {cwire}
Cw_load2 load2 vss {cwire}
Cw_load3 load3 vss {cwire}
Cw_out1 out1 vss {cwire}
Cw_out2 out2 vss {cwire}
Cw_out3 out3 vss {cwire}
Cw_dump dump vss {cwire}
Cw_vix vix vss {cwire}
.ends fagus_cp_i
