* FAGUS behavioural oscillator and divider
* Bench model only, for the settling run. The ring's frequency is linear in vi and vp about the
* point fitted at the corner, and the divider is folded in: the model runs at the feedback rate,
* as a quadrature pair whose phase is the ring's phase divided by N.
.subckt fagus_vco_behav vp vi rst fb vdd vss
+ f0=5e9 vi0=0.35 vp0=0.35 kvi=2.4e9 kvp=8.5e9 ndiv=20

* ring frequency
Bfreq freq vss V = f0 + kvi*(v(vi) - vi0) + kvp*(v(vp) - vp0)
Rfreq freq vss 1meg

* feedback phase, held at -90 degrees while rst is high: the first fb rising edge then
* comes a quarter of a feedback period after the release
Cx x vss 1n
Cy y vss 1n
Bx vss x I = 1n*(v(rst) < 0.5*v(vdd) ? (-6.283185*v(freq)/ndiv*v(y) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) : -1e10*v(x))
By vss y I = 1n*(v(rst) < 0.5*v(vdd) ? (6.283185*v(freq)/ndiv*v(x) + 1e8*(1 - v(x)*v(x) - v(y)*v(y))*v(y)) : -1e10*(1 + v(y)))

* fb with real edges and drive
Bfb fbs vss V = 0.5*v(vdd)*(1 + tanh(40*v(y)))
Rfb fbs fb 300
.ends fagus_vco_behav
