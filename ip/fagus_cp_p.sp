* FAGUS proportional charge pump
.subckt fagus_cp_p up upb dn dnb en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp vdd vss

* trimmed reference, Iref = (12 + trim) fins of the 8-fin nb diode
* 42n like that diode, so Iref tracks the bias at every corner
Ntrim_base pg nb vss vss nmos_rvt nfin=12 l=42n
Ntrim4 trimd4 nb vss vss nmos_rvt nfin=16 l=42n
Ntrim3 trimd3 nb vss vss nmos_rvt nfin=8 l=42n
Ntrim2 trimd2 nb vss vss nmos_rvt nfin=4 l=42n
Ntrim1 trimd1 nb vss vss nmos_rvt nfin=2 l=42n
Ntrim0 trimd0 nb vss vss nmos_rvt nfin=1 l=42n

* trim switches, fins in proportion to the group current
Nswitch4 pg trim4 trimd4 vss nmos_slvt nfin=8 l=21n
Nswitch3 pg trim3 trimd3 vss nmos_slvt nfin=4 l=21n
Nswitch2 pg trim2 trimd2 vss nmos_slvt nfin=2 l=21n
Nswitch1 pg trim1 trimd1 vss nmos_slvt nfin=1 l=21n
Nswitch0 pg trim0 trimd0 vss nmos_slvt nfin=1 l=21n

* cascode gate lines: a local diode each, fed by eight fins on nb or pb (10 uA at tt)
* The 16-fin diodes run at ten times the cascodes' current density, so the sources and mirrors
* keep about 70 mV of drain voltage at ss_cold (110-130 mV at ss_hot) and the cascodes the rest:
* at ss_cold and vp = vcm + 0.15 V the cascode keeps 98 mV, at vp = vcm - 0.15 V the sink's
* 117 mV. Lines from the untrimmed bias cannot lock at zero current, as lines from pg or ng would.
* Eight times the current of the first one-fin feed holds the lines at 5.4 kohm (vcp) and
* 4.2 kohm (vcn) at tt against 43 and 33: a switching kick through a cascode's drain leaves
* a charge error of about the kick over the line's gm, which a capacitor would only spread.
* No decoupling capacitor: with 100 fF on each line the operating point failed at ff_cold.
Nbias_p vcp vcp vdd vdd pmos_rvt nfin=16 l=84n
Nbias_pull vcp nb vss vss nmos_rvt nfin=8 l=42n
Nbias_n vcn vcn vss vss nmos_rvt nfin=16 l=84n
Nbias_push vcn pb vdd vdd pmos_rvt nfin=8 l=42n

* source reference diode, cascoded like the sources
* 1704 fins against 1200 of source: Ip = 0.7 Iref, 25 uA at trim 16; 168n like the source
Nrefp refpm pg vdd vdd pmos_rvt nfin=1704 l=168n
Nrefp_cascode pg vcp refpm vdd pmos_rvt nfin=568 l=84n

* sink reference: a copy of the source current into the ng diode
* Up/down match (DR-9): the source, mirror, ng diode and sink set it. At 25 uA they sit deep in
* weak inversion, where gm/I is at its ceiling (about 40 /V at ss_cold) whatever the length, so
* only fins cut it: 1200 fins a device sum to 4.9 % sigma at ss_cold (6.0 % with 800 fins at
* 84n, 5.7 % with 800 at 168n; 20 mV / sqrt(nfin) threshold on each device, one at a time).
Nmirror mirrorm pg vdd vdd pmos_rvt nfin=1200 l=168n
Nmirror_cascode ng vcp mirrorm vdd pmos_rvt nfin=400 l=84n
Nrefn_cascode ng vcn refnm vss nmos_rvt nfin=400 l=84n
Nrefn refnm ng vss vss nmos_rvt nfin=1200 l=168n

* source and its cascode, split 3:1 for the force
* The cascodes hold the sources' drains at the reference's, so Ip stays put over the vp window.
Nsource sourcem pg vdd vdd pmos_rvt nfin=1200 l=168n
Nsource_three sourcet vcp sourcem vdd pmos_rvt nfin=300 l=84n
Nsource_quarter sourceq vcp sourcem vdd pmos_rvt nfin=100 l=84n

* sink, as the source
Nsink sinkm ng vss vss nmos_rvt nfin=1200 l=168n
Nsink_three sinkt vcn sinkm vss nmos_rvt nfin=300 l=84n
Nsink_quarter sinkq vcn sinkm vss nmos_rvt nfin=100 l=84n

* quarter link and force
* with a force the quarter leaves the shared steering node for vp alone;
* the nmos force switch takes frc_up itself, as vp stays near vcm when forced
Nsource_link sourceq frc_up sourcet vdd pmos_slvt nfin=16 l=21n
Nsource_force vp frc_up sourceq vss nmos_slvt nfin=8 l=21n
Nsink_link sinkq frc_dnb sinkt vss nmos_slvt nfin=16 l=21n
Nsink_force vp frc_dn sinkq vss nmos_slvt nfin=8 l=21n

* enable: with en = 0 both currents go to vcm
* static and in series with the steering switch: six times as wide, as at ss_hot
* and vp = vcm + 0.15 V the source keeps only 0.18 V for itself and both switches
Nsource_enable sourcet enb sources vdd pmos_slvt nfin=96 l=21n
Nsource_park vcm en sourcet vdd pmos_slvt nfin=16 l=21n
Nsink_enable sinkt en sinks vss nmos_slvt nfin=96 l=21n
Nsink_park vcm enb sinkt vss nmos_slvt nfin=16 l=21n

* steering: the current flows on, to vp or to vcm, so the steering node stays put
* slvt for the 0.3-0.4 V gate drive at mid-rail; 16 fins, the PFD's budget with cp_i
Nsource_up vp upb sources vdd pmos_slvt nfin=16 l=21n
Nsource_dump vcm up sources vdd pmos_slvt nfin=16 l=21n
Nsink_dn vp dn sinks vss nmos_slvt nfin=16 l=21n
Nsink_dump vcm dnb sinks vss nmos_slvt nfin=16 l=21n

* control inverters
Nenb_n enb en vss vss nmos_rvt nfin=1 l=21n
Nenb_p enb en vdd vdd pmos_rvt nfin=1 l=21n
Nfrc_dnb_n frc_dnb frc_dn vss vss nmos_rvt nfin=1 l=21n
Nfrc_dnb_p frc_dnb frc_dn vdd vdd pmos_rvt nfin=1 l=21n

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
Cw_sourcet sourcet vss {cwire}
Cw_sourceq sourceq vss {cwire}
Cw_sources sources vss {cwire}
Cw_sinkm sinkm vss {cwire}
Cw_sinkt sinkt vss {cwire}
Cw_sinkq sinkq vss {cwire}
Cw_sinks sinks vss {cwire}
Cw_enb enb vss {cwire}
Cw_frc_dnb frc_dnb vss {cwire}
.ends fagus_cp_p
