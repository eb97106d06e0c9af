* FAGUS loop filter
.subckt fagus_lf vp vi vcm hold holdb vdd vss
* Proportional path: Rp to the vcm buffer, Cp sets wp = 10 wc
Rp vp vcm {4k*rscale}
Cp vp vss {0.6p*cscale}
* Integral path
Ci vi vss {5p*cscale}
* Hold switch vi <-> vcm, on while hold = 1
* Both ends sit near vdd/2, so the off gates see -vdd/2. Off leakage (GIDL) grows
* with fin count, not length: 2 fins hold vi within ~2 mV over 1 us at ff_hot.
Nholdn vi hold vcm vss nmos_rvt nfin=2 l=42n
Nholdp vi holdb vcm vdd pmos_rvt nfin=2 l=42n
.ends fagus_lf
