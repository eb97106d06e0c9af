* FAGUS bias start-up bench
* Starts of fagus_bias, fast held at 1: (1) supply ramp 0 -> vdd in 10 ns, then (2) the
* same instance on a 1 ms ramp (alterparam, second run); (3) steady supply from the
* zero-current state, alongside. For (3) .ic holds the core's nodes at zero current
* through the operating point and lets go at t = 0: uic would leave the OSDI devices'
* internal drain nodes at 0 V and kick the core at t = 0.
* Each output current is read in a replica of its diode (same device, drain
* copied from the gate), so it equals the diode current.
* start_ns: worst time from the supply reaching vdd until every current is at 90 % of its final value.

.param ramp=10n
vsup1 sup1 0 pwl(0 0 {ramp} {vdd})
vsup3 sup3 0 {vdd}

* starts 1 and 2
x1 sup1 nb1 pb1 ncml1 nbank1 sup1 0 fagus_bias
* replica loads
enb1 dnb1 0 nb1 0 1
vinb1 dnb1 rnb1 0
Nrnb1 rnb1 nb1 0 0 nmos_rvt nfin=8 l=42n
epb1 dpb1 0 pb1 0 1
vipb1 rpb1 dpb1 0
Nrpb1 rpb1 pb1 sup1 sup1 pmos_rvt nfin=8 l=42n
encml1 dncml1 0 ncml1 0 1
vincml1 dncml1 rncml1 0
Nrncml1 rncml1 ncml1 0 0 nmos_rvt nfin=4 l=21n
enbank1 dnbank1 0 nbank1 0 1
vinbank1 dnbank1 rnbank1 0
Nrnbank1 rnbank1 nbank1 0 0 nmos_rvt nfin=4 l=42n
* mirror gates of the consumers
cnb1 nb1 0 20f
cpb1 pb1 sup1 20f
cncml1 ncml1 0 20f
cnbank1 nbank1 0 20f

* start 3
x3 sup3 nb3 pb3 ncml3 nbank3 sup3 0 fagus_bias
* replica loads
enb3 dnb3 0 nb3 0 1
vinb3 dnb3 rnb3 0
Nrnb3 rnb3 nb3 0 0 nmos_rvt nfin=8 l=42n
epb3 dpb3 0 pb3 0 1
vipb3 rpb3 dpb3 0
Nrpb3 rpb3 pb3 sup3 sup3 pmos_rvt nfin=8 l=42n
encml3 dncml3 0 ncml3 0 1
vincml3 dncml3 rncml3 0
Nrncml3 rncml3 ncml3 0 0 nmos_rvt nfin=4 l=21n
enbank3 dnbank3 0 nbank3 0 1
vinbank3 dnbank3 rnbank3 0
Nrnbank3 rnbank3 nbank3 0 0 nmos_rvt nfin=4 l=42n
* mirror gates of the consumers
cnb3 nb3 0 20f
cpb3 pb3 sup3 20f
cncml3 ncml3 0 20f
cnbank3 nbank3 0 20f

* Time marks every 0.1 ns over the first 20 ns hold the step small while
* the steady start kicks in, also in the 1 ms run.
vmark mark 0 pwl(
+ 0.0n 0 0.1n 1m 0.2n 0 0.3n 1m 0.4n 0 0.5n 1m 0.6n 0 0.7n 1m 0.8n 0 0.9n 1m
+ 1.0n 0 1.1n 1m 1.2n 0 1.3n 1m 1.4n 0 1.5n 1m 1.6n 0 1.7n 1m 1.8n 0 1.9n 1m
+ 2.0n 0 2.1n 1m 2.2n 0 2.3n 1m 2.4n 0 2.5n 1m 2.6n 0 2.7n 1m 2.8n 0 2.9n 1m
+ 3.0n 0 3.1n 1m 3.2n 0 3.3n 1m 3.4n 0 3.5n 1m 3.6n 0 3.7n 1m 3.8n 0 3.9n 1m
+ 4.0n 0 4.1n 1m 4.2n 0 4.3n 1m 4.4n 0 4.5n 1m 4.6n 0 4.7n 1m 4.8n 0 4.9n 1m
+ 5.0n 0 5.1n 1m 5.2n 0 5.3n 1m 5.4n 0 5.5n 1m 5.6n 0 5.7n 1m 5.8n 0 5.9n 1m
+ 6.0n 0 6.1n 1m 6.2n 0 6.3n 1m 6.4n 0 6.5n 1m 6.6n 0 6.7n 1m 6.8n 0 6.9n 1m
+ 7.0n 0 7.1n 1m 7.2n 0 7.3n 1m 7.4n 0 7.5n 1m 7.6n 0 7.7n 1m 7.8n 0 7.9n 1m
+ 8.0n 0 8.1n 1m 8.2n 0 8.3n 1m 8.4n 0 8.5n 1m 8.6n 0 8.7n 1m 8.8n 0 8.9n 1m
+ 9.0n 0 9.1n 1m 9.2n 0 9.3n 1m 9.4n 0 9.5n 1m 9.6n 0 9.7n 1m 9.8n 0 9.9n 1m
+ 10.0n 0 10.1n 1m 10.2n 0 10.3n 1m 10.4n 0 10.5n 1m 10.6n 0 10.7n 1m 10.8n 0 10.9n 1m
+ 11.0n 0 11.1n 1m 11.2n 0 11.3n 1m 11.4n 0 11.5n 1m 11.6n 0 11.7n 1m 11.8n 0 11.9n 1m
+ 12.0n 0 12.1n 1m 12.2n 0 12.3n 1m 12.4n 0 12.5n 1m 12.6n 0 12.7n 1m 12.8n 0 12.9n 1m
+ 13.0n 0 13.1n 1m 13.2n 0 13.3n 1m 13.4n 0 13.5n 1m 13.6n 0 13.7n 1m 13.8n 0 13.9n 1m
+ 14.0n 0 14.1n 1m 14.2n 0 14.3n 1m 14.4n 0 14.5n 1m 14.6n 0 14.7n 1m 14.8n 0 14.9n 1m
+ 15.0n 0 15.1n 1m 15.2n 0 15.3n 1m 15.4n 0 15.5n 1m 15.6n 0 15.7n 1m 15.8n 0 15.9n 1m
+ 16.0n 0 16.1n 1m 16.2n 0 16.3n 1m 16.4n 0 16.5n 1m 16.6n 0 16.7n 1m 16.8n 0 16.9n 1m
+ 17.0n 0 17.1n 1m 17.2n 0 17.3n 1m 17.4n 0 17.5n 1m 17.6n 0 17.7n 1m 17.8n 0 17.9n 1m
+ 18.0n 0 18.1n 1m 18.2n 0 18.3n 1m 18.4n 0 18.5n 1m 18.6n 0 18.7n 1m 18.8n 0 18.9n 1m
+ 19.0n 0 19.1n 1m 19.2n 0 19.3n 1m 19.4n 0 19.5n 1m 19.6n 0 19.7n 1m 19.8n 0 19.9n 1m
+ 20.0n 0)
rmark mark 0 1k

* zero-current state of start 3
.ic v(sup3)={vdd} v(x3.pcore)={vdd} v(x3.ncore)=0 v(x3.degen)=0 v(x3.startup)={vdd}
+ v(x3.ctatgate)=0 v(x3.vctat)=0 v(x3.pctat)={vdd} v(x3.pdrive)=0 v(x3.bank)=0 v(x3.fastb)=0
+ v(nb3)=0 v(pb3)={vdd} v(ncml3)=0 v(nbank3)=0

.option method=trap
.control
let fail = 0
let worst = 0
* starts 1 and 3
tran 0.05n 600n 0 0.2n
let tend = time[length(time)-1]
if tend < 599.9e-9
  echo error: short transient did not finish
  let fail = 1
end
let nom = vector(4)
let nom[0] = 10u
let nom[1] = 10u
let nom[2] = 20u
let nom[3] = 20u
let fin1 = vector(4)
let tstart = 0
let cur = i(vinb1)
let last = cur[length(cur)-1]
if last < 0.4*nom[0]
  echo error: start ramp 10 ns: nb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 10e-9
if tdone < 0
  let tdone = 0
end
let fin1[0] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vipb1)
let last = cur[length(cur)-1]
if last < 0.4*nom[1]
  echo error: start ramp 10 ns: pb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 10e-9
if tdone < 0
  let tdone = 0
end
let fin1[1] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vincml1)
let last = cur[length(cur)-1]
if last < 0.4*nom[2]
  echo error: start ramp 10 ns: ncml current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 10e-9
if tdone < 0
  let tdone = 0
end
let fin1[2] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vinbank1)
let last = cur[length(cur)-1]
if last < 0.4*nom[3]
  echo error: start ramp 10 ns: nbank current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 10e-9
if tdone < 0
  let tdone = 0
end
let fin1[3] = last
if tdone > tstart
  let tstart = tdone
end
let tstart1 = tstart*1e9
echo bias start, ramp 10 ns: $&tstart1 ns
if tstart1 > worst
  let worst = tstart1
end
let fin3 = vector(4)
let tstart = 0
let cur = i(vinb3)
let last = cur[length(cur)-1]
if last < 0.4*nom[0]
  echo error: start steady supply: nb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 0
if tdone < 0
  let tdone = 0
end
let fin3[0] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vipb3)
let last = cur[length(cur)-1]
if last < 0.4*nom[1]
  echo error: start steady supply: pb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 0
if tdone < 0
  let tdone = 0
end
let fin3[1] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vincml3)
let last = cur[length(cur)-1]
if last < 0.4*nom[2]
  echo error: start steady supply: ncml current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 0
if tdone < 0
  let tdone = 0
end
let fin3[2] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vinbank3)
let last = cur[length(cur)-1]
if last < 0.4*nom[3]
  echo error: start steady supply: nbank current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 0
if tdone < 0
  let tdone = 0
end
let fin3[3] = last
if tdone > tstart
  let tstart = tdone
end
let tstart3 = tstart*1e9
echo bias start, steady supply: $&tstart3 ns
if tstart3 > worst
  let worst = tstart3
end
* start 3 must reach the same currents as start 1
let dev = vecmax(abs(fin3/fin1 - 1))
if dev > 0.02
  echo error: steady start settles off the ramp start by $&dev
  let fail = 1
end
* start 2, slow ramp
set keepworst = "$&worst"
set keepfail = "$&fail"
alterparam ramp=1m
reset
tran 0.05n 1.0006m 0 10n
let tend = time[length(time)-1]
let worst = $keepworst
let fail = $keepfail
let nom = vector(4)
let nom[0] = 10u
let nom[1] = 10u
let nom[2] = 20u
let nom[3] = 20u
let fin2 = vector(4)
if tend < 1.00059e-3
  echo error: slow transient did not finish
  let fail = 1
end
let tstart = 0
let cur = i(vinb1)
let last = cur[length(cur)-1]
if last < 0.4*nom[0]
  echo error: start ramp 1 ms: nb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 1e-3
if tdone < 0
  let tdone = 0
end
let fin2[0] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vipb1)
let last = cur[length(cur)-1]
if last < 0.4*nom[1]
  echo error: start ramp 1 ms: pb current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 1e-3
if tdone < 0
  let tdone = 0
end
let fin2[1] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vincml1)
let last = cur[length(cur)-1]
if last < 0.4*nom[2]
  echo error: start ramp 1 ms: ncml current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 1e-3
if tdone < 0
  let tdone = 0
end
let fin2[2] = last
if tdone > tstart
  let tstart = tdone
end
let cur = i(vinbank1)
let last = cur[length(cur)-1]
if last < 0.4*nom[3]
  echo error: start ramp 1 ms: nbank current $&last A, not started
  let fail = 1
end
let below = cur lt 0.9*last
let tdone = vecmax(below*time) - 1e-3
if tdone < 0
  let tdone = 0
end
let fin2[3] = last
if tdone > tstart
  let tstart = tdone
end
let tstart2 = tstart*1e9
echo bias start, ramp 1 ms: $&tstart2 ns
if tstart2 > worst
  let worst = tstart2
end
echo bias currents nb pb ncml nbank, A: $&fin2
if fail = 0
  echo start_ns = $&worst
else
  echo error: no figure
end
.endc

.end
