* FAGUS behavioural ring
* Bench model only: a quadrature oscillator whose rate follows the band code, vp and vi.
.subckt fagus_ring_behav vp vi band3 band2 band1 band0 nbank rst outp outn vdd vss
+ flow=3.3e9 ratio=1.045 kvp=7e9 kvi=2.2e9

* frequency from band, vp and vi
Bfreq freq vss V = flow*pow(ratio, (v(band3)>0.5*v(vdd))*8 + (v(band2)>0.5*v(vdd))*4
+ + (v(band1)>0.5*v(vdd))*2 + (v(band0)>0.5*v(vdd))) + kvp*(v(vp)-0.5*v(vdd)) + kvi*(v(vi)-0.5*v(vdd))

* quadrature pair with amplitude control, held at x = 1 while rst is high
Cx x vss 1n
Cy y vss 1n
Bx vss x I = 1n*(v(rst) < 0.5*v(vdd) ? (-6.2832*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) : 1e10*(1 - v(x)))
By vss y I = 1n*(v(rst) < 0.5*v(vdd) ? (6.2832*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y)) : -1e10*v(y))
.ic v(x)=1 v(y)=0

* outputs with finite edges and drive
Bp sp vss V = 0.5*v(vdd)*(1 + tanh(4*v(y)))
Bn sn vss V = 0.5*v(vdd)*(1 - tanh(4*v(y)))
Rp sp outp 500
Rn sn outn 500
.ends fagus_ring_behav
