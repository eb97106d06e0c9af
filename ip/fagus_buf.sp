* FAGUS clock output buffer
.subckt fagus_buf outp outn clk_out vdd vss

* The ring's outputs swing from its tail (about 0.29 V) to vdd, and each one alone is not
* symmetric about any fixed threshold. Two current comparators switch close to where outp and outn
* cross, which is where the ring's own duty cycle is 50 %.
* Neither has positive feedback, so every static input pair has one DC state.

* comparator a: high when outp > outn
* 24 fins for a small offset; 42 nm length keeps the current low and the off side nearly off
* at 0.29 V
Nin_a sense_a outp vss vss nmos_rvt nfin=24 l=42n
* mirror twice the input fins: the diode stays above 0.2 V at the full input current
NPsense_a sense_a sense_a vdd vdd pmos_rvt nfin=48 l=21n
NPmirror_a a sense_a vdd vdd pmos_rvt nfin=48 l=21n
Nout_a a outn vss vss nmos_rvt nfin=24 l=42n

* comparator b: high when outn > outp
* the mirror image of a, so outp and outn carry equal loads
Nin_b sense_b outn vss vss nmos_rvt nfin=24 l=42n
NPsense_b sense_b sense_b vdd vdd pmos_rvt nfin=48 l=21n
NPmirror_b b sense_b vdd vdd pmos_rvt nfin=48 l=21n
Nout_b b outp vss vss nmos_rvt nfin=24 l=42n

* restoring inverters
* Their trip point sits above the comparators' balance level (the sense node, 0.24-0.35 V over
* the corners), which shortens the high time of a and b alike. The P size centres the corners:
* with 16 fins ss_cold read 48.5 % and ff_hot 50.3 %.
Nrestore_a restore_a a vss vss nmos_rvt nfin=8 l=21n
NPrestore_a restore_a a vdd vdd pmos_rvt nfin=13 l=21n
Nrestore_b restore_b b vss vss nmos_rvt nfin=8 l=21n
NPrestore_b restore_b b vdd vdd pmos_rvt nfin=13 l=21n

* second inverters, scaled up by 1.5
Nshape_a shape_a restore_a vss vss nmos_rvt nfin=12 l=21n
NPshape_a shape_a restore_a vdd vdd pmos_rvt nfin=24 l=21n
Nshape_b shape_b restore_b vss vss nmos_rvt nfin=12 l=21n
NPshape_b shape_b restore_b vdd vdd pmos_rvt nfin=24 l=21n

* driver chain, 20 fF in about 5 ps at tt; clk_out follows outn
Ndrive drive shape_b vss vss nmos_lvt nfin=24 l=21n
NPdrive drive shape_b vdd vdd pmos_lvt nfin=32 l=21n
Nout clk_out drive vss vss nmos_lvt nfin=64 l=21n
NPout clk_out drive vdd vdd pmos_lvt nfin=84 l=21n

* dummy driver on shape_a, so both sides see the same load
* A whole inverter: a gate-only dummy (drain on its source) left its internal nodes singular.
Ndummy dummy shape_a vss vss nmos_lvt nfin=24 l=21n
NPdummy dummy shape_a vdd vdd pmos_lvt nfin=32 l=21n
* the dummy's load: the output stage's gate charge at tt (6.2 fC over 0.7 V), as a capacitor
* Left with its own drains alone, the dummy's output switched in under a picosecond at ff_cold
* and the transient's step collapsed at 2 ps in every deck that holds the buffer. MOS capacitors
* (drain and source on the node) cured that but left the ring's reset operating point singular.
* It is an ideal capacitor, so it takes the corners' capacitor spread (cscale) like the others.
Cdummy_load dummy vss {8.8f*cscale}

* wire loads
Cw_sense_a sense_a vss {cwire}
Cw_sense_b sense_b vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_restore_a restore_a vss {cwire}
Cw_restore_b restore_b vss {cwire}
Cw_shape_a shape_a vss {cwire}
Cw_shape_b shape_b vss {cwire}
Cw_drive drive vss {cwire}
Cw_dummy dummy vss {cwire}
.ends fagus_buf
