* FAGUS common-mode reference
.subckt fagus_vref vcm vwlo vwhi vdd vss
* Ladder 7:3:3:7 from vdd, 200 kohm, 3.5 uA: taps at 0.65, 0.5, 0.35 vdd
Rl1 vdd vwhi {70k*rscale}
Rl2 vwhi vcmtap {30k*rscale}
Rl3 vcmtap vwlo {30k*rscale}
Rl4 vwlo vss {70k*rscale}
* Tap filter ahead of the buffer: (50k + 100k) * 20p, corner 53 kHz, settles in ~15 us
Rf vcmtap vcmf {100k*rscale}
Cf vcmf vss {20p*cscale}
* Bias: ~1.2 uA from Rb
Rb vdd nbias {300k*rscale}
Nbias nbias nbias vss vss nmos_rvt nfin=2 l=84n
* Error amplifier: NMOS pair, ~10 uA a side: its thermal noise sets vcm's noise
* slvt for tail headroom at vdd/2; long mirror for low gm and offset
Ntail tail nbias vss vss nmos_rvt nfin=32 l=84n
Nref drive vcmf tail vss nmos_slvt nfin=48 l=168n
Nfb mirror vcm tail vss nmos_slvt nfin=48 l=168n
Nmirror1 mirror mirror vdd vdd pmos_rvt nfin=16 l=168n
Nmirror2 drive mirror vdd vdd pmos_rvt nfin=16 l=168n
* Output: push-pull inverter driven by the amplifier, class AB, ~15 uA at tt
* The PMOS is wide so the amplifier output stays above its tail when sourcing 50 uA.
Nsource vcm drive vdd vdd pmos_rvt nfin=64 l=42n
Nshunt vcm drive vss vss nmos_rvt nfin=24 l=42n
* Miller compensation, small decoupling
Cc drive vcm {1.5p*cscale}
Cdec vcm vss {2p*cscale}
* Wire loads
Cw_vcmtap vcmtap vss {cwire}
Cw_vcmf vcmf vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_tail tail vss {cwire}
Cw_drive drive vss {cwire}
Cw_mirror mirror vss {cwire}
.ends fagus_vref
