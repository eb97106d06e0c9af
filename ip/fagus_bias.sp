* FAGUS bias generator
.subckt fagus_bias fast nb pb ncml nbank vdd vss
* Core: beta multiplier, 8:1 in weak inversion, PTAT, 20 uA a branch
* 84n devices for output resistance; Rdegen sets I = n*VT*ln(8)/R.
* Four times the fins and current of a 5 uA core at the same density, so pcore and the
* branch mirrors below are unchanged and the core's mismatch is halved.
Npcore1 pcore pcore vdd vdd pmos_rvt nfin=32 l=84n
Npcore2 ncore pcore vdd vdd pmos_rvt nfin=32 l=84n
Nm1 ncore ncore vss vss nmos_rvt nfin=16 l=84n
Nm2 pcore ncore degen vss nmos_rvt nfin=128 l=84n
Rdegen degen vss {4k*rscale}
Cpcore vdd pcore {1.2p*cscale}
* Start-up, static: Nkick pulls pcore low until M1 carries a quarter of the core
* current (Npsense, 8 of 32 fins, against Nnsense, the size of M1); at zero
* current Rsu holds startup high.
Rsu vdd startup {1meg*rscale}
Npsense startup pcore vdd vdd pmos_rvt nfin=8 l=84n
Nnsense startup ncore vss vss nmos_rvt nfin=16 l=84n
Nkick pcore startup vss vss nmos_rvt nfin=16 l=42n

* CTAT current
* Vgs of Nvgs across Rc and Nser, held by the Nfollow loop: about 90 uA at tt. slvt keeps Nfollow's gate
* below vdd at ss_cold. Nvgs is 64 fins (0.9 % of bank current for one sigma, against 3.6 % with 4).
* Its bias is half from the core (PTAT) and half a copy of the CTAT current itself, so the
* core's mismatch reaches the bank diluted. With Rc alone, the PTAT half held the bank's fall
* from -40 to 125 C to 1.16:1 (ss) and 1.18:1 (ff); with a quarter from the core it fell 1.18:1
* and 1.21:1. Nser steepens it to 1.27:1 (ss) and 1.32:1 (ff).
Npvgs ctatgate pcore vdd vdd pmos_rvt nfin=16 l=84n
Npvgsc ctatgate pctat svgs vdd pmos_rvt nfin=22 l=84n
Rsvgs vdd svgs {9236*rscale}
Nvgs ctatgate vctat vss vss nmos_lvt nfin=64 l=84n
Nfollow ctatref ctatgate vctat vss nmos_slvt nfin=64 l=42n
Rc vctat vser {2000*rscale}
* Nser takes about 30 % of the drop at tt (rvt in triode, gate on vdd), so the CTAT current follows
* rscale about as weakly as the ring's vi swing, whose degeneration is part 1/gm. With Rc alone the
* bank moved 1.46x from rscale 1.2 to 0.8 against the swing's 1.36x, and fell short of 5.0 GHz with
* fast devices and slow resistors and of 3 % overlap with the reverse. Its resistance follows the
* transistors (0.65x at ff_cold, 1.6x at ss_hot against tt), which steepens the bank's fall with
* temperature. 14 fins of 84n: one sigma moves the bank 0.3 %.
Nser vser vdd vss vss nmos_rvt nfin=14 l=84n

* CTAT mirror, degenerated
* Npctat and Npbankc are 1:6 in fins and 6:1 in source resistance (about 0.1 V across each), so
* the ratio holds over rscale and temperature. The resistor takes the place of gm/I: one sigma
* on 160 fins moves the bank by 0.9-1.0 %, where the 16-fin diode in weak inversion moved it 11 %.
* pctat cannot be Npctat's own drain: with 0.1 V of degeneration and Vsg near 0.39 V at
* ss_cold, it would sit below vctat and starve Nfollow. Nlevel lifts ctatref about 0.2 V
* above pctat instead, which keeps Npctat's drain within 0.1 V of Npbankc's at every corner.
Npctat ctatref pctat sref vdd pmos_rvt nfin=160 l=84n
Rsref vdd sref {1270*rscale}
Nlevel vdd ctatref pctat vss nmos_slvt nfin=16 l=42n
Nlevelsink pctat ncore vss vss nmos_rvt nfin=8 l=84n
* ctatref sets the loop's dominant pole
Cctatref ctatref vss {1p*cscale}

* Pump sink branch: nb diode, 10 uA
Npnb nb pcore vdd vdd pmos_rvt nfin=16 l=84n
Nnb nb nb vss vss nmos_rvt nfin=8 l=42n
Cnb nb vss {0.5p*cscale}
* Pump source branch: its own NMOS diode, then the pb diode, 10 uA
Nppdrive pdrive pcore vdd vdd pmos_rvt nfin=16 l=84n
Nnpdrive pdrive pdrive vss vss nmos_rvt nfin=8 l=42n
Cpdrive pdrive vss {0.2p*cscale}
Nnpb pb pdrive vss vss nmos_rvt nfin=8 l=42n
Npb pb pb vdd vdd pmos_rvt nfin=8 l=42n
Cpb vdd pb {0.5p*cscale}
* CML tail branch: ncml diode, 20 uA
Npcml ncml pcore vdd vdd pmos_rvt nfin=32 l=84n
Ncml ncml ncml vss vss nmos_rvt nfin=4 l=21n
Cncml ncml vss {0.5p*cscale}

* Bank branch: CTAT alone into the bank diode. The bank falls 21-24 % from -40 to 125 C,
* against the ring's vi and vp devices, whose standing current rises with temperature: with a
* flat bank, band 15 missed 5.0 GHz at ss_cold and the top bands lost their overlap at ss_hot
* (see fagus_ring).
* The diode matches the ring's bank devices (rvt, 42n, 4.9 uA a fin at tt), so its size is set
* by matching alone: one sigma on 96 fins moves the bank by 2.3 %, about 500 uA at tt.
Npbankc bank pctat sbank vdd pmos_rvt nfin=960 l=84n
Rsbank vdd sbank {211.7*rscale}
Nbank bank bank vss vss nmos_rvt nfin=96 l=42n
* RC low-pass to nbank: 1M * 5.4p, 29.5 kHz at tt.
* The ring's bank gates leak about 1 nA, so Rf stays small: 20 Mohm dropped nbank by 25 mV.
Rf bank nbank {1meg*rscale}
Cf nbank vss {5.4p*cscale}
* Bypass of Rf while fast = 1
Nbypassn bank fast nbank vss nmos_rvt nfin=48 l=42n
Nbypassp bank fastb nbank vdd pmos_rvt nfin=48 l=42n
Nfastn fastb fast vss vss nmos_rvt nfin=1 l=42n
Nfastp fastb fast vdd vdd pmos_rvt nfin=1 l=42n

* Wire loads
Cw_pcore pcore vss {cwire}
Cw_ncore ncore vss {cwire}
Cw_degen degen vss {cwire}
Cw_startup startup vss {cwire}
Cw_ctatgate ctatgate vss {cwire}
Cw_vctat vctat vss {cwire}
Cw_vser vser vss {cwire}
Cw_ctatref ctatref vss {cwire}
Cw_pctat pctat vss {cwire}
Cw_svgs svgs vss {cwire}
Cw_sref sref vss {cwire}
Cw_pdrive pdrive vss {cwire}
Cw_bank bank vss {cwire}
Cw_sbank sbank vss {cwire}
Cw_fastb fastb vss {cwire}
.ends fagus_bias
