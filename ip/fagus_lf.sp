* FAGUS loop filter
.subckt fagus_lf vp vi vcm hold holdb vdd vss
* Proportional path: Rp to the vcm buffer, Cp sets wp = 10 wc
Rp vp vcm {4k*rscale}
Cp vp vss {0.6p*cscale}
* Integral path
Ci vi vss {5p*cscale}
* Hold switch vi <-> vcm, on while hold = 1
* Both ends sit near vdd/2, so the off gates see -vdd/2. Off leakage (GIDL) grows
* with fin count, not length. 2 fins, vcm at vdd/2 and vi at 0.35 vdd or 0.105 V above
* vcm, operating point at ff_hot: 0.5 pA and 5.9 pA (3.5 pA at tt), which moves
* vi on Ci by about 1 uV in 1 us (a leakage deck at ff_hot and tt, 22 December).
Nholdn vi hold vcm vss nmos_rvt nfin=2 l=42n
Nholdp vi holdb vcm vdd pmos_rvt nfin=2 l=42n
.ends fagus_lf
