# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

## Ring oscillator (fagus_ring)

**All-rvt ring lost its band overlap at ss_hot.** The top bands overlapped by only 1.7 %. The shared
tail sat at 0.15 V, so the vi device ran in triode and the ring was nearly unstarved. The main and keeper
devices are now lvt, which lifts the tail to 0.2-0.3 V, and the bank unit is smaller.

**vi gain not linear enough.** With 22 fins over 636 ohm, Kvi varied 1.35x over the vi window at tt.
34 fins over 800 ohm give 1.24x. The extra standing current pushed fmin at ff_hot to 4.07 GHz, so the
base device went from 11 fins to 2 and the bank unit to 8 fins, with larger MOS loads.

**Reset too weak.** 24-fin rvt pull-ups could not hold stage 1 apart against the whole tail current; at
ss_hot stage 1 even settled reversed. The pull-ups are now 64-fin lvt.

**ngspice crashed on alterparam loops.** A loop of `alterparam` and `reset` over the OSDI models ended in
a segmentation fault. Each bench point is now its own deck.

**Transient abort at ss_cold.** A ring bench started from its operating point stopped at the first time
point with "trouble with node nbank" and still exited 0. Ring benches start from `.ic` on nbank with
`uic`, and every bench reads the end of its log.

**Band 0 too high at ff_hot.** At the hold level band 0 is the standing current of the vi and vp devices
alone, which varies 2.7x from ss_cold to ff_hot (vcm follows vdd, the slvt threshold and rscale move);
band 0 ran at 4.12 GHz. The vi and vp gain went to 0.82x and the bank unit from 8 to 9 fins: band 0 is
3.94 GHz at ff_hot.

**Too little degeneration broke Kvi linearity.** 28 fins over 970 ohm gave 1.48x over the vi window at
ss_cold, whose low end sits near the slvt threshold. 52 fins over 1182 ohm give 1.32x.

**Top bands lost overlap at ss_hot.** With lvt pull-downs the tail fell to 0.23 V in band 15, the vi device
left saturation, Kvi at 5 GHz dropped to 1.2 GHz/V and the overlap to 2.7 %. slvt pull-downs lift the tail
about 25 mV, for 3.0 %.

**Ring operating point at ss_cold.** With the larger tails of the upper bands the transient's operating
point failed at ss_cold although `.op` converged from the nodeset; more iterations (`itl1=1000`) or a
start from band 0 get through. The loop bench tries its decks from three starts in turn (codes as they
are, with a nodeset of the reset state, from band 0 with the nodeset).

**The bank missed the range at the hold level.** Band 15 ran 4.96 GHz at ss_cold and band 0 4.09 GHz
at ff_hot with vi = vcm, and at ss_hot the top bands overlapped by only 2.98 %: near 5 GHz there the
vi window reaches only about 2.6 % either way (Kvi 1.35 GHz/V) against a 2.3 % step. A larger unit or
longer bank devices raised band 15 but cut the overlap to 2.2-2.7 %, and wider pull-downs slowed
ss_cold by 10 %. The bank branch of fagus_bias is now CTAT alone, so the bank unit falls about 11 %
from -40 to 125 C, against the vi and vp standing current, which rises with temperature: the bank is
larger where the ring is slow and cold and its steps smaller where the window is narrow.

**The new buffer slowed the ring 2.5 %.** Its comparators put 48 fins of 42n gate on each output and
band 15 fell to 5.03 GHz at ss_hot. The MOS loads were trimmed (stages 1-2 from 192 to 184 fins,
stage 3 from 176 to 160), which balances the margins of band 0 at ff_hot and band 15 at ss_hot.

**Removing the base device lost the operating point.** Without the 2-fin base the loop bench's ring
decks with the capacitive shunt found no operating point from any start at tt. It stays.

**The vco bench's start test was too easy.** An .ic on the outputs alone started the ring at once,
because the operating point had already pulled the inner stages apart. Every stage pair now starts
equal (p1 = n1, p2 = n2, outp = outn). Band 0 at ss_cold (1.7 GHz) also needed longer count windows
(2.6 ns).

**MOS loads with no terminal current stopped the operating point.** Every load device of the ring was
written with drain, source and bulk on one rail. Their internal nodes (the model's drain and thermal
nodes) came out singular during gmin stepping, and the ring decks' operating point ended in NaN at
scattered vi values (at tt, band 12, two of six trial decks converged). Each load now has drain and
source on the stage node and its gate on the far rail, for the same capacitance (band 12 moves
0.2 %). Six of six trial decks then converged at tt, and with the bias nodeset at ss_cold, ss_hot and
ff_hot; at ff_cold none did (see the closed loop's entry). The same singular nodes appeared with
gate-only dummies in the buffer and in a bench's loads.

**The reset left outp and outn 30 mV apart.** rst pulled p1 and outn up, and outp was held down by the
stage 3 keeper alone, against a pull-up driven by the tail voltage: at tt, band 12, outp sat at
0.649 V and outn at 0.619 V, so the buffer and the CML cell started near their balance point. rst
now also ties outp to the tail through a 64-fin slvt device.

**The vco bench needs 1 ps steps at ff_cold.** From the symmetric start the time step collapses at
2 ps, with the old ring and bias as with the new; the 1 ps retry passes at 548 s of CPU, over the
bench's 6-minute aim. Not fixed.

**The band-0 reset point fails for some seeds at ss_cold.** For seeds 1 and 2 every solver setting
failed at 35-40 s an attempt, where a run's own operating point at its band got through. The buffer
bench tries the plain start first and solves the band-0 reset point only when that fails.

**The oscillator bench's step sets its CPU.** The step sat at its 2 ps maximum 99 % of the time. It is
now 3 ps, 51.7 steps a cycle at the top of the bank (6.45 GHz at ff_cold); the bench checks the top
frequency against 50 steps a cycle and reruns at 2 ps, then 1 ps, where it falls short. band_settle_ns
resolves only one ring period, so it moved with the shorter slots (0.23 to 0.11 ns at tt).
**The bank missed the range where the passives cross the transistors.** `make crossings` runs the
oscillator bench at points that no corner holds. With fast transistors and slow passives (ff_cold,
rscale 1.2, cscale 1.1, cwire 0.165 fF) the bank topped out at 4.87 GHz, and with slow transistors and
fast passives (ss_hot, rscale 0.8, cscale 0.9, cwire 0.135 fF) bands 14 and 15 overlapped by 2.71 %
(commit c95b076). The bank current is set by resistors in fagus_bias, so it moves about as 1/rscale,
1.46 times from rscale 1.2 to 0.8 at ss_hot in the bias alone. The degenerated vi device's swing moves
only about 1.36 times, because part of its gain is 1/gm. The corners pair fast transistors with fast
passives, so the crossings put the bank about 20 % low against fast devices and 25 % high against slow
ones, where the top bands' overlap, set by twice the vi swing less one bank step, runs out.
The first attempt made the vi and vp pair 1.115 times wider with resistors 1.115 times smaller
(58:203 fins, 1059.7:302.8 ohm). The current density, and with it the shape of Kvi over the window,
stays the same, and so does Kvp/Kvi (3.5). Each band then spans 11.5 % more, which adds overlap and
top-band reach. With 60:210 fins band 0 at ff_hot read 4.02 GHz with vi low, above 4.0 (scratch
deck), so the pair's standing current sets how far this can go.
The oscillator bench with the wider pair (`signoff sim signoff/fagus.toml vco`, 22 December, one run a corner)
read:

| Where | fmin GHz | fmax GHz | Overlap % | Spread % | Power mW | Worst seed margin |
|---|---|---|---|---|---|---|
| ss_hot, fast passives | 3.43 | 6.23 | 3.04 | 1.49 | 0.54 | |
| ff_cold, slow passives | 2.17 | 5.06 | 6.96 | 1.93 | 0.76 | 2.2 % under 5.0 GHz (5 of 10 seeds) |
| tt | 2.76 | 6.05 | 4.93 | 1.55 | 0.64 | |
| ss_cold | | | | | | no operating point from any of six starts |
| ss_hot | 2.91 | 5.36 | 3.66 | 1.05 | 0.54 | |
| ff_cold | 2.80 | 6.71 | 6.02 | 1.72 | 0.80 | |
| ff_hot | 3.93 | 6.60 | 4.19 | 1.43 | 0.74 | 0.7 % over 4.0 GHz (2 of 10 seeds) |

The ring keeps the 52:182 pair. With the wider pair the nominal sweep at ss_cold found no operating
point from any start (gmin and source stepping fail, then the transient operating point ends in NaN). The deck on
c95b076 fails the plain start there as well and gets through from the reset snapshot
(oscillator bench at ss_cold, 22 December: 5.34 GHz at the top, 4.62 % overlap), so the operating point was fragile before and the wider pair tipped
it over. Band 0 at ff_hot moved from 3.69 to 3.93 GHz, and two seeds there no longer reach 4.0 GHz.
The crossing at ff_cold improved from a 5.9 % to a 2.2 % shortfall under mismatch. The top of the
bank at ff_cold rose to 6.71 GHz, past 50 steps a cycle at 3 ps, so that corner ran at 2 ps and took
1155 s of CPU against 537 s. A ring-only change cannot close both crossings with margin. Band 0
at ff_hot (the pair's standing current) and the top bands' overlap at ss_hot with fast passives (the
pair's swing against a resistor-set bank step) pull the pair's size in opposite directions. The
bank current in fagus_bias has to follow the vi swing more closely over rscale, or to fall more
steeply with temperature. That is the next change to try.
The second attempt changed fagus_bias alone. An rvt device in triode (Nser, 14 fins of 84n, gate
on vdd) now sits in series with Rc in the CTAT loop, and Rc went from 3056 to 2000 ohm. Nser takes
about 30 % of the CTAT drop at tt (90 uA), and its resistance follows the transistors, not rscale
(0.65 times its tt value at ff_cold, 1.6 times at ss_hot). The bank current then depends on rscale
about as weakly as the vi swing, whose degeneration is part 1/gm, and it falls more steeply with
temperature (1.27:1 at ss and 1.32:1 at ff from -40 to 125 C, against 1.16:1 and 1.18:1). The ring
is unchanged, so Kvi and Kvp are set as before. A DC deck of the bias with a 9-fin bank unit and the
vi device beside it read the unit's current against the vi swing (from vwlo to vwhi) as 0.364 with
slow devices and fast passives (0.427 with Rc alone) and 0.386 at ss_hot (0.405), and the unit 24 %
higher with fast devices and slow passives. Nominal sweeps of the same deck as the oscillator bench
(no seeds) then compared two splits: Rc 1950 ohm with 15 fins left ss_hot at 5.21 GHz with 3.32 %
overlap and the crossing at 3.30 %, and 2000 ohm with 14 fins gave 5.15 GHz and 3.50 %, and 3.46 % at
the crossing. The second balances the two overlaps, and was kept. One sigma on Nser moves the bank by
0.3 % (tt). The oscillator bench (`signoff sim signoff/fagus.toml vco`, 22 December 2026, one run at
each place) read, at the crossings on 47bb36f and at the corners on 27e0f12 (the same circuit):

| Where | fmin GHz | fmax GHz | Overlap % | Spread % | Power mW | Worst seed below 4.0 / above 5.0 % |
|---|---|---|---|---|---|---|
| ss_hot, fast passives | 3.20 | 5.87 | 3.46 | 0.87 | 0.53 | 18.1 / 16.4 |
| ff_cold, slow passives | 1.99 | 5.37 | 4.63 | 1.93 | 0.80 | 48.7 / 3.8 |
| tt | 2.55 | 5.98 | 4.05 | 1.36 | 0.62 | 34.5 / 17.6 |
| ss_cold | 1.72 | 5.44 | 4.30 | 1.53 | 0.54 | 55.3 / 6.6 |
| ss_hot | 2.72 | 5.15 | 3.50 | 0.74 | 0.54 | 30.5 / 2.0 |
| ff_cold | 2.57 | 6.83 | 4.50 | 1.56 | 0.80 | 33.8 / 33.3 |
| ff_hot | 3.68 | 6.42 | 3.78 | 0.95 | 0.73 | 6.3 / 27.1 |

Both crossings and every row at the five corners are met, and the change is kept. The nominal sweep
at ss_cold got through from the plain start, and two of its ten seeds from the band-0 start. What it
costs: at ss_hot the bank is 4.7 % lower, so the top fell from 5.23 to 5.15 GHz and the worst seed's
reach above 5.0 GHz from 2.7 to 2.0 %, and 5.0 GHz now sits in band 15 at the hold level (5.02 GHz,
Kvi 1.39 GHz/V), against band 14 in the loop bench's ring runs of the CI run on 74a1a29. At ff_cold
the bank is 12 % higher and the top rose from 6.49 to 6.83 GHz, past 50 steps a cycle at 3 ps, so
that corner's sweep and seeds ran at 2 ps (712 s of CPU against 537 s). The overlap at tt fell from
4.36 to 4.05 % and at ss_cold from 4.62 to 4.30 %. The bias and vref draw 810 uA at tt, against
779 uA. The bias bench read the same starts at ss_cold and ss_hot (57.3 and 52.5 ns, 22 December, on
27e0f12). The buffer and pump benches, run on 27e0f12 the same day, meet their rows at ff_cold with
slow passives (band 14 for 5.0 GHz, duty 49.35-51.49 %, lock at vi 0.368 V, static phase 11.9 ps,
spur -57.2 dBc) and at ss_hot in band 15 (duty 49.51-51.68 %, lock at vi 0.322 V, static phase
8.0 ps, spur -60.5 dBc, Kvi 1.45 and Kvp 5.19 GHz/V, where the loop bench's ring runs of the CI run
on 74a1a29 read 1.45 and 5.02 in band 14). The loop and model benches were not run again. No third
attempt was made.

## Output buffer (fagus_buf)

**Slow edges and a skewed duty cycle.** The first cut gave 25 ps edges and a 1.7 % duty error, because
the ring swings 0.28-0.7 V and the input inverters switched at mid-rail. The input PMOS is now four times
the NMOS, the equalisers are stronger, and the driver is lvt (64/84 fins).

**Duty moved with mismatch.** With single-ended input inverters and cross-coupled equalisers, seed 1
at tt read 53.17 %, 1.7 points of it from the buffer's own devices, while the ring's differential
crossing stayed within 49.8-50.1 %. The equalisers made a latch whose switching point follows device
mismatch, and whose DC state under the ring's reset levels was not unique. The input is now two
mirrored current comparators of outp against outn, with no positive feedback; the .dc sweep of
outp - outn at ss_cold reads the same up and down.

**Gate-only dummies left singular nodes.** A dummy with drain, source and bulk on one rail gave a
singular matrix at its internal node, and the .dc sweep aborted near balance. The dummy is now a whole
inverter with its own output net.

**Latch-free combining did not converge.** Weak cross-coupled equalisers (a quarter of the inverter),
and a second comparator of a against b, both made the ss_cold .dc sweep abort within 1-3 mV of
balance. Both were dropped.

**Systematic offset at ss_cold.** The restoring inverters tripped 50-100 mV above the comparators'
balance level, which shortened the high time to 48.5 % at ss_cold. Their PMOS went from 16 to 13 fins,
which centres the corners.

**An unloaded dummy stopped every deck at ff_cold.** The dummy inverter's output carried only its own
drains and the 0.14 fF wire load. At ff_cold it switched in under a picosecond, and the transient
diverged at a maximum step of 2 ps: the dummy's output, restore_a and shape_a jumped to several volts
and the step collapsed. This happened in the ring trials, the jitter estimate's ISF run and the
transistor loop run. At 1 ps the same deck ran cleanly. A 1 fF capacitor on that node alone also
cured it. The dummy now carries the output stage's gates as MOS capacitors (64 and 84 fins, drain and
source on the node), so shape_a sees the load that shape_b does. The trial deck then runs at 4 ps.

**The buffer bench spent half of every run on its operating point.** At tt a 3 ns run took 26 s,
about 10 s of it in the operating point (direct Newton fails, then gmin stepping, then source
stepping), and the plain start failed on 4 of 11 samples' first runs. A sample's first run now keeps
its own solved reset point and later runs start from it as initial conditions (tt 709 to 329 CPU s).

**The buffer retune ran the same deck again.** At ss_cold seed 3 tops out at 4.71 GHz in band 15 with
vi at the top of its window, and the retune asked for that band and vi three times. A retune that
repeats a band and vi already run now fails at once.

**The buffer bench at ff_cold ran out of time one sample at a time.** Most samples' plain start fails
there (8-16 s each) and each then solved its band-0 reset point; at 849 CPU s, five samples in, it hit
the 15-minute limit. The samples now run four at once.

**ff_cold seed 4 found no operating point, and the bench timed out trying.** The seed's ring deck
failed from every start, solver setting and vi nudge, and each sample's retries were bounded only by
the list of starts, the band-0 reset point's solves and the nudges (for seed 4 alone, 25 failed runs
of 3-21 s of CPU and 8 failed reset point solves). In the clean-clone CI run the bench reached its
30-minute time-out. The bench now tries the held start first: every stage's two outputs are held
equal at 0.8 vdd by .ic while the operating point is solved, then released at t = 0 with the ring
still in reset, as the oscillator bench starts its seeds. On the earlier run's band 9 decks at
ff_cold (vi 0.358 V) the held start's operating point took 4-10 s for the nominal die and all ten
seeds, against 13-19 s for the plain start, which failed on every one of them.
The held start does not find every point either. In the bench it failed for seed 1 at ff_cold (vi
0.359 V; the plain start failed too, so the seed ran from its own band-0 reset point) and for the
nominal sweep at ss_cold (where the plain start got through). A sample now fails, and with it the
bench, at its eleventh run that finds no operating point. With this start the bench measured every
sample at ff_cold (48.99-50.88 %, seed 4 50.24 %) in 291-353 s of CPU over two runs, and read the
same duty cycles as before, within 0.03 points, at the other four corners.

## Bias (fagus_bias)

**Temperature compensation inside the core would not start.** A resistor across the core's NMOS diode,
meant to add a CTAT current, gave either no started operating point or a half-started one. The core is
now plain PTAT, and the CTAT current comes from a separate Vgs-across-resistor loop summed into the bank
branch only.

**Start-up could stop halfway.** The first start-up sensed the core gate against a weak kick and left the
core at the start-up's own current. It now keeps kicking until the core's NMOS carries a quarter of the
core current.

**Slow start at ss_hot.** With a 4-fin bypass of the nbank filter, the start took 76 ns. 12 fins give
56 ns.

**`uic` gave a false start in the bias bench.** With `.ic` and `uic`, the devices' internal drain nodes
start at 0 V and the core's PMOS gate jumped to 1.4 V at t = 0. The steady-supply start uses `.ic`
without `uic`, which holds the nodes through the operating point and releases them at t = 0.

**1 ms ramp aborted.** With a 5-10 ns maximum step, the slow-ramp run stopped with "timestep too small"
during the steady start. A source with time marks every 0.1 ns over the first 20 ns fixes it.

**nbank filter starved by gate leakage.** The first nbank filter was 20 Mohm and 1 pF. In the whole
core at ss_cold the filtered line sat 25 mV below its source, because the ring's bank gates leak about
1 nA, and the ring ran at 3.3 GHz in the band meant for 5 GHz. Rf is now 1 Mohm with 5.4 pF (29.5 kHz
at tt). The larger capacitor would have slowed the start to 133 ns at ss_hot, so while bias_fast = 1
three more copies of the bank branch (sources and diode) charge it at four times the current and the
same voltage, through a 48-fin bypass: 74 ns at ss_hot. The matched bank branch (see below)
carries some 24 times that current, so the copies were dropped: the bias bench starts in 38 ns (tt),
57 ns (ss_cold), 52 ns (ss_hot), 28 ns (ff_cold) and 26 ns (ff_hot).

**Band switching disturbs nbank.** Each band switch charged the newly enabled bank gates from the
filtered nbank line, which then took some 20 us to recover, far longer than the band search allows.
The bank gates now sit on nbank always and the switches are in the bank drains: at tt a band change
settles the ring within 1 ns and moves nbank by 157 uV at most (ring designer's deck, outside sign-off).

**The ring's frequency spread 12 % under mismatch.** At ss_cold seeds 1-10 moved the ring by
-11.7 to +8.4 % (std 5.9 %), so seed 3 could not reach 5.0 GHz even in band 15. One sigma on one
device at a time moved the bank current by -11.9 % for the bank diode (4 fins), -11.1 % for Npctat
(16 fins), +6.2 % for Npbankc (60 fins), -2.9 % for Nvgs and 1.6-2.3 % for the core devices; each of
the ring's own devices moved the ring under 0.1 %. The bank current was set by small mirrors in weak
or moderate inversion, and the ring follows about half of its change.

A candidate stacked and enlarged those mirrors: Npctat 4 x 512 fins, Npbankc 4 x 1280, the bank
diode 6 x 48, the core and CTAT scaled 8 times, and the ring's bank units stacked to match. It
took the spread to std 1.9 % (worst -4.0 %). But its new stack nodes left operating points
singular in the divider bench at ss_cold and in the buffer bench's retune under mismatch. It was
not kept.

The bias now matches by sizing, with no stacks. The bank diode is 96 fins at the ring's bank
density (2.3 % of bank current for one sigma). Npctat and Npbankc are 160 and 960 fins with 0.1 V of
source degeneration each in a 1:6 ratio (0.9 % and 0.35 %). Nvgs is 64 fins (0.6-1.2 %), half
biased from its own CTAT current, and the core is four times wider at the same density. Over 100
seeds of the bias alone into a 137-fin bank replica the bank current spreads 2.4-3.0 % (std) at
the five corners, against 18-21 % before. The bias draws about 0.72 mA at tt (0.5 mW), most of it
in the bank diode, against 0.1 mA before. In the oscillator bench's ten seeds the ring's hold level
in the 5.0 GHz band now spreads 1.53 % (tt), 1.64 % (ss_cold), 1.05 % (ss_hot), 1.68 % (ff_cold)
and 1.47 % (ff_hot) std, worst seed -4.2 % (ff_cold, seed 6); at ss_cold seed 3 reads -2.9 % and
every seed reaches 5.2 GHz in band 15. The ring's own bank units are now a large share of what is
left: at the bank's gm/I measured on the old 4-fin diode (11.8 per volt at ss_cold), the three units
of band 14 (72, 36 and 18 fins) come to about 2.1 % of bank current for one sigma (computed, not
simulated), as much as the 96-fin diode, and the bias cannot take that out.

**Seeds with no operating point in the buffer bench at ss_cold and ff_cold (both mended).** With the matched
bias every sample at ss_cold reaches 5.0 GHz in band 14 (seed 3 at vi 0.409 V), and the nominal run
and seeds 2-10 read duty cycles of 47.95-49.57 %. Seed 1's ring deck in reset finds no operating
point from any start, solver setting or vi nudge: gmin stepping ends with singular matrices at the
ring's MOS loads' internal nodes, then NaN everywhere. The same deck with the sigma of every bias
device's offset set to zero converges, and with half the sigma it fails, so the seed's bias state
tips it. The oscillator bench's deck of the same seed got through from its higher start (stage
pairs at 0.8 vdd), which the buffer bench does not try. At ff_cold the nominal run and seeds 1-3
and 5-9 read 49.02-50.93 %, and seed 4 finds no operating point in the same way; its deck fails with
the bias's sigma set to zero as well, so there the ring deck alone is at fault. A device more or
less in any cell gives every seed new offsets, so which seeds fail moves with each netlist change. The
benches' shared bias nodeset still held the old bias's levels (pctat at 0.52 vdd against 0.33 now);
taken afresh from the matched bias's tt operating point, it got ss_cold seed 1 through, and in the
clean-clone CI run on 4732ad8 every sample at ss_cold was measured. ff_cold seed 4 still failed, and
the bench reached its 30-minute time-out there while trying its starts. The buffer bench now tries
the oscillator bench's higher start first (see the output buffer's notes), and seed 4 gets through.

**A diode-connected CTAT mirror had no headroom for degeneration.** With Npctat as its own diode
and 0.1 V across its source resistor, its gate at ss_cold would sit near 0.18 V, under vctat
(0.28 V), and Nfollow would have no drain voltage; the old 16-fin diode already left it 17 mV. The
gate line is now driven by a source follower (Nlevel) from Npctat's drain, with a 10 uA sink.

**An lvt level shifter left Npctat in triode.** With an 8-fin lvt Nlevel, Npctat's drain sat
60-80 mV from its source, so Npbankc (0.15 V) and Npctat saw different Vsd: the 1:6 ratio moved
with temperature (bank +6 % at ss_hot against the old bias) and the core's mismatch reached the
bank through the level shifter's sink (2.4 % for Nm1 at tt). With a 16-fin slvt Nlevel, Npctat's
drain sits 0.17-0.22 V above its gate and the two sources, whose voltages follow the 1:6 currents,
agree within 5 mV at every corner.

**Self-biasing Nvgs steepened the bank's fall.** With Nvgs biased mostly from its own CTAT current
(a quarter from the core) the bank fell 1.18:1 (ss) and 1.21:1 (ff) from -40 to 125 C, against
1.13:1 before, and ss_hot lost 6-7 % of bank current. Half from the core gives 1.16:1 and 1.18:1,
with the core's share of the spread at 0.3-0.6 % a device.

**The bias alone finds no operating point for a few seeds from the plain start.** Over 100 seeds at
ss_cold and ff_cold, 3 % of the bias decks' plain operating points failed (gmin and source stepping
end in NaN), the same share as the old bias (2-3 %). KLU found each of them at the expected point.
The benches' other starts cover it.

## References and filter (fagus_vref, fagus_viwin, fagus_lf)

**Class-A vcm output could not source 50 uA at ss_hot.** Its output resistance rose to 740 ohm and it
drew 64-100 uW. The output stage is now push-pull.

**Minimum-length inverters stopped ngspice.** 1-fin, 21 nm inverters in the window comparators hit
"timestep too small" at every edge. They are 42 nm long now, and so is the hold inverter in fagus_core.

**Window comparator offset at ff_hot.** With the first stage driving an inverter directly, the offset
was +/-18 mV. A second stage that copies the load brings it under 0.1 mV (mismatch not included).

**Hold switch leakage.** A 4-fin hold switch leaked 2.5 mV/us at ff_hot. Leakage grows with fin count,
not length, so the switch is 2 fins.

## Detector, pumps and sampler (fagus_pfd, fagus_cp_p, fagus_cp_i, fagus_sampler)

**Reset through the kit flip-flop was too slow.** The kit flip-flop takes about 66 ps from reset to
output, so a PFD reset through it alone gave a 97 ps overlap. The outputs are now gated directly by the
delayed AND of up and dn, which also resets the flip-flops.

**Inverted kill signal.** An odd inverter count in the reset delay made a PFD that pulsed only during the
overlap. The delay has an even count.

**Weak pump switches.** lvt switches see only about 0.4 V of gate drive at mid-rail; their 67 mV drop cut
Ip by 14 % at the top of the vp window at trim 31. The switches are slvt, 12 fins in the three-quarter
branch.

**Offset between the stacks and their references.** The long current-source stacks ran 2 % off the 42 nm
reference diodes. The PMOS stacks are 161 nm long against 158 nm for the NMOS.

**Sink edge order gave 9-11 ps of static phase at ss_cold.** upb and dnb lead up and dn by one
inverter, so the source's vi switch saw the early edge and the sink's the late one. The sink's dump and
vcm paths are now switched from a local inverter of dn, and each path has the same number of switches in
series (an always-on switch in the dump and vcm paths). Static phase is within 6 ps at every corner.

**Dump amplifier offset.** At idle the dump node absorbs 1-2 % of Ii through about 1/gm, which gave
-9 mV and +8.3 ps at ff_hot. Four times the amplifier's tail current brought it to -5 mV and +5.9 ps.

**A start-up transient read as static phase.** An early pump bench started with `uic` and guessed bias
voltages; the long current-source stacks had not settled after 36 ns and gave +195 ps at ss_cold. Pump
benches start from the DC point and check that each cycle's charge repeats the previous one.

**Simulator stalls on the kit flip-flop.** The time step collapsed with default tolerances, also with an
always-on pass gate whose terminals sat at the rails. The pass gate was replaced by a one-inverter against
two-inverter output path.

**Kit flip-flops in the analog core.** The kit's SPICE for DFFASRHQNx1 is its extraction, about 840
resistors and capacitors down to 0.03 ohm and 0.006 fF. With it the core had no operating point without
a 1 Gohm shunt on every node, and the settling run's time step collapsed at reference edges. fagus_pfd
and fagus_div_sync now use latches of their own, with {cwire} on every internal net.

**Runt PFD pulses.** The first own PFD detected "both set" from the latches' early complement nodes, so
the reset arrived before either state node had swung, and the outputs never crossed half supply. The
AND now reads q itself, with more delay in the reset.

**Floating NOR stacks in the PFD.** Arm latches of NOR gates left PMOS stacks with both devices off while
armed (clock low), and the operating point failed at ss_cold and ff_cold. A short set pulse at each
rising edge replaced the arm latch, and every stack keeps a DC path when idle.

**Half-set operating point.** The symmetric DC solution sat with both latches half set (q at 0.35-0.41 V).
A pass-gate AND wired with gate and source swapped shorted q to the AND output; after that fix the point
still existed until the reset detector's first inverter was made to trip low (2-fin slvt against 1 fin),
so that the reset rises before a latch reaches its metastable point. The operating point now lands on
idle at every corner with no shunt and no `.ic`.

**Asymmetric AND.** One pass-gate AND loaded q_dn but not q_up and gave 3-12 ps of detector offset with
identical inputs. Two mirrored pass gates give 0.00 ps.

**Slow reference edge.** The 30 ps reference edge through 200 ohm delayed the ref path about 7 ps
against fb. The first ref inverter trips low (3-fin lvt against 1 fin), which brings the aligned offset
within +/-2 ps at every corner.

**A symmetric ref input put static phase over its limit.** The ref input stage sized as the fb side's
(4-fin rvt both ways, so that the detector carries no sizing for one ref source) read 10.8 ps of
static phase on the nominal die at ss_hot and 16.5 ps on the worst of the ten seeds, against 15
(`signoff sim signoff/fagus.toml pump --corner ss_hot`, 22 December; the
skewed stage reads 10.8 ps worst there). The skewed first stage stays; the ref edge it is sized for
(30 ps edges through 200 ohm and 10 fF) is the input's stated condition, and a faster or slower ref
edge moves the static phase by its share of that 7 ps.

**A ref input sized for one reference source.** The skewed first ref stage above gained back what
the bench's ref line (30 ps edges through 200 ohm and 10 fF) lost against the sharp fb edge, so the
detector's offset held only for that line. The ref input is now sized as the fb side's. The pump and
loop benches drive ref_in through a CMOS buffer of the divider's fb buffer's size from a 30 ps source
edge (bench/spice.py, reference_driver), so that both inputs see the same kind of edge; the reset
width and noise decks drive both inputs through equal RC lines. Static phase then read 8.4 ps (tt),
8.6 ps (ss_cold), 10.3 ps (ss_hot), 6.1 ps (ff_cold) and 6.6 ps (ff_hot), worst of the nominal die
and ten seeds, against 6.9, 8.4, 7.4, 7.1 and 4.9 ps with the skewed stage (`signoff sim
signoff/fagus.toml pump` at each corner, 22 December). The nominal die reads 2.5-7.4 ps where the
skewed stage read within 2 ps, because the skew had been taking out the pumps' own switching charge as
well as the line's delay.

**Retiming clock input too close to the ring's low level.** The first clock inverter of fagus_div_sync
(1-fin rvt against 4-fin lvt) tripped at 0.385 V at ss_cold, where the ring swings down to about 0.35 V,
and never toggled. An slvt PMOS puts the trip at 0.42-0.50 V over the corners.

**Six retiming flip-flops.** Six flip-flops clocked at 5 GHz only delayed the first fb edge to N
periods after the release; the loop bench knows N and the latency, so it can place the release itself.
fagus_div_sync now has two latches: rst_sync falls on the second rising ring edge after div_rst falls,
wherever div_rst falls at least 35 ps after a ring edge; releasing rst two gates late moved the ambiguous
window from 20-51 ps to 7-35 ps after an edge. The loop bench places the release by that rule.

**Pumps without a DC path at pump_en = 0.** The generated pumps stopped their currents between two off
switches when disabled (cp_p: stm, sqm, ktm, kqm; cp_i: sim, kim), which alone left the core with no
operating point. The hand-written pumps keep every current flowing: disabled, it is parked on vcm (cp_p)
or on the dump node (cp_i).

**Pump stacks cost a quarter of every evaluation.** Eight-deep stacks of six trim groups in four branches
made 405 devices. The pumps now trim a local reference once ((12 + trim) fins on nb, one switch a bit)
and mirror it into fixed two-deep l=84n pairs: 39 and 34 devices. The same 20 ns pump deck takes 11.6 s
against 52.1 s.

**Disabling cp_i by stopping its reference.** Pulling its gate line to vdd left the midpoints of every pair
between two off devices, and the operating point gave NaN at ss_cold and ff_cold; the 4-fin pull-up also
leaked 1 uA into vi at ss_hot. A shared enable switch parked on the dump keeps the currents flowing.

**cp_i dump buffer too weak for held pulses.** At ss_cold, trim 31, with up held, the 10 uA buffer could not
carry the sink's whole current and the operating point failed. Its output stage carries about 1.5 times
the pb current.

**cp_p headroom at ss_hot.** At vp = vcm + 0.15 V the source fell 6.6-7.9 % at trim 31, with 0.14 V left for
a 200-fin pair after two switch drops. 96-fin enable switches and a 400-fin source pair in weak inversion
keep it within 4.9 %.

**One-stage dump follower 5-50 mV off over the vi window.** Its input device nearly left saturation at low
vi and its tail at high vi, and each mV puts 4-7 aC a cycle on vi. A two-stage follower whose first stage
drives a copy of its loads keeps it within 0.13 mV.

**Up/down mismatch.** With 200-fin (cp_p) and 160-fin (cp_i) pairs, sigma(Iup - Idn)/I reached 7.4-8.3 % at
ss_cold. 400-fin sink pairs in cp_p and 320-fin pairs in cp_i give 3.7-6.5 % over 30 fixed seeds.

**The integral pump's dump buffer set the static phase.** Its 32-fin pair on single 8-fin loads sat
10-13 mV off under mismatch; each millivolt puts about 7 aC a cycle on vi (0.75 ps at tt), and one tt
seed read 11.6 ps. The pair is now 128 fins with loads of four 168n devices in series, 1-3.5 mV. A
first try with four-long 8-fin loads raised their Vgs by 95 mV and left the pair 18 mV of drain-source
voltage at ss_hot (8.6 mV of offset); 32 fins a device keeps the W/L of the single loads.

**The PFD's reset pulse spread 1.75x over the corners (24.7-43 ps).** A chain of gates spreads 1.9x from
ss_hot to ff_cold and an RC of ideal parts 1.8x through rscale and cscale. An ideal resistor into slvt
gates spreads only 1.3x, because the gate takes more charge where it is fast: the reset now runs through
Rdelay (5k) into the gates of a 32-fin slvt inverter, 29.0-36.9 ps over the corners.

**A three-gate set pulse lost its race under mismatch.** A latch's NOR pull-up could finish after the
set pulse ended and set the latch up to 30 ps late (-13 ps of static phase in one ss_hot seed). The set
pulse now spans five gates, and every fin count of the PFD is doubled, which cut the spread of its own
threshold mismatch.

**The pump bench's net charge moved with the time step.** At the default reltol it shifted by about
10 aC (1 ps) between 1 and 4 ps steps; the lock decks run at reltol = 1e-4. Its vp ripple, read on
cycles that still carried the decay of the ones before, put the spur 12 dB off; the seeds take the pump
current through Rp and Cp plus vcm's ripple, and only the periodic nominal run reads vp. One tt seed's
beta multiplier solved to NaN; every pump deck now gives the bias a nodeset.

**Pump seed 1 at tt lost its operating point from the bias nodeset.** gmin and source stepping failed
(singular at fagus_cp_i's diode node), 17 s lost. The lock decks now take the nominal die's solved
lock point as their nodeset (0.2 s, the same point within 0.2 uV).

**The pump bench's lock runs depend on the maximum step by about 0.7 ps.** Seed 3 at ss_cold reads
6.46 ps at a 4 ps step against 7.12 ps at 2 ps; which step a seed gets through at depends on its start.

**Pump pairs on one gate line were no cascodes.** Each source and sink was two l=84n devices in
series on one gate, which is one longer device. Its current fell with its drain voltage, so the
reference diode and the outputs ran at different drain voltages and the current moved over the vp
and vi windows. Each pump now has a cascode on its own gate line (vcp, vcn) from a local diode fed by
nb or pb, and the reference diodes are cascoded in the same way. The sources are single devices with
the fins of the former pairs (800 in fagus_cp_p, 640 in fagus_cp_i), so the mismatch stays as it
was. At ss_cold the current changes by at most 0.5 % over either window (pump bench).

**Cascode lines with 100 fF each lost the operating point at ff_cold.** Without a nodeset, the
operating point of the bias and both pumps failed at ff_cold for trim 31 (gmin and source stepping,
then the transient operating point). Without the capacitors it converged there, but the model
bench's code sweep (128 operating points in one run, each from the last) still failed: at ff_cold
the Newton step from trim 3 to trim 4 turned every node to NaN. A copy of that deck with only the
new fagus_cp_p passed every point; with only the new fagus_cp_i, whose cascodes had half the fins of
their sources, it failed at trim 23. With cascodes as wide as the sources it passes every point. The
cause inside the iteration was not found. The cascode lines carry no capacitor, so the integral
pump's current creeps for about 3 ns after a step; the pump bench reads its static currents after 5 ns.

**Single source devices matched worse under mismatch.** The cascoded pumps first took single
l=84n sources and mirrors with the fins of the former two-device pairs. Their threshold offsets
are the pairs', but at four times the W/L they run deeper in weak inversion, where gm/I is
higher. Over the pump bench's ten seeds at ss_cold, the up/down mismatch of fagus_cp_i reads
9.6 % sigma (15.2 % worst) against 5.3 % for the pairs, and fagus_cp_p 6.3 % against 5.0 %;
static phase still holds within 9.7 ps. The cure not yet tried is a pair of the former size
under each cascode, which needs the cascode lines resized for its higher Vgs.

**The first cascoded pumps put extra charge on vi and vp in the loop (not on main).** Both pumps
were given true cascodes on local gate lines (a 2-fin diode each, fed by one or two fins from nb or
pb, with no decoupling capacitor: with 100 fF on each line the 128 operating points of the model
bench's code sweep ended in NaN at ff_cold), single 800- and 640-fin sources and cascodes as wide
as the sources. The pump bench met static phase (worst 9.7 ps) and the spur at every corner, the
currents changed by under 0.5 % over each window at ss_cold and the up/down match at the centre
was within 0.4 %; but under mismatch the integral pump's up/down spread rose to 7.8-9.9 % sigma
(4.2-5.3 % before, DR-9 asks 7 %). In the whole loop at tt with the matched bias and the steered
CML cell (signoff sim loop, 21 December) the check run's second reference cycle put 3.1 fC more on
vi than Ii times its 268 ps up pulse (1.11 mV against 0.50), every other cycle within 0.1 fC, and
vp and vi moved 1.21 and 1.34 times Ip/Cp and Ii/Ci, so the bench failed. The likely cause, not
yet shown, is the undecoupled cascode gate lines: the switched node below each cascode couples into
its gate line, whose only path is one fin's current. The cascoded pumps stay off main until their
gate lines are held, with the seeds' up/down spread back under 7 %.
In that check run both pumps gave about 2.1 times their charge in the same cycle (vp 12.9 fC
against 6.2, vi 5.6 against 2.5) and vcm, which had wandered by 3 mV before the pumps turned on,
dipped twice as far as on main. Measured small-signal, those lines were 17-43 kohm with only
9-40 fF (the cascodes' gates are bootstrapped by their sources), under 0.9 ns, so a slow line
alone does not explain one doubled cycle. Fix: eight times the feed current (10 uA a line in
fagus_cp_p, 20 uA in fagus_cp_i; 2.1-5.4 kohm) and the larger sources below. The same check run at
tt then moved vp and vi 0.950 and 0.982 times Ip/Cp and Ii/Ci, every cycle within 6 %, with vcm
still before the pumps turned on. Which of the two changes removed the doubled cycle was not
isolated.

**Longer sources did not restore the up/down match.** Four times the length at the same fins
(fagus_cp_i's source, mirror, ng diode and sink at 640 fins and l=336n) moved the up/down sigma at
ss_cold only from 7.3 % to 6.6 %, summed from each device's sensitivity to a one-sigma threshold
step, one device at a time. At 10 and 25 uA these devices sit deep in weak inversion, where gm/I
is at its ceiling (about 43 /V at ss_cold) at any W/L, and the mismatch model (20 mV / sqrt(nfin))
gives length no credit; a pair of the former size under each cascode would have done no better.
Only fins cut it. Ten seeds only sample that sigma: one set read 9.4 % where the sum gave 6.6 %.

**A 4560-fin reference diode in fagus_cp_i lost the operating point at ff_cold.** 1280-fin sources,
mirror, ng diode and sink need a 4560-fin reference diode for Ii = Iref*1280/4560. At ff_cold the
operating point at trim 16 went to NaN on every node (gmin and source stepping and the transient
operating point all failed), at l=84n and at l=168n, with the bias nodeset and with the diode split
in two; with 960 fins against 3420 at 168n it converged. The cause inside the iteration was not
found. The integral pump now has 960-fin source and sink and, where only fins on the reference
side help, a 1920-fin mirror and ng diode at twice the sink's current (a 2:1 ng mirror, 10 uA
more): 5.1 % summed sigma at ss_cold against 5.9 % with all four at 960, and the model bench's
128-point code sweep converges at ff_cold in its plain form. fagus_cp_p has 1200 fins at 168n on
all four (4.9 % against 6.0 %).

**The spur read the filter's nominal values (review CR-9, 23 December).** The pump bench took vp's
ripple through Rp || Cp and vi's through Ci as constants typed into the bench (4 kohm, 0.6 pF, 5 pF)
times the corner's rscale and cscale, so a wrong filter in the netlist did not reach the spur: with
the planted fault (Ci written 0.5 pF) the spur read as before. The bench now takes Rp, Cp and Ci
from an AC run of fagus_lf in its own folder (blocks.filter_values) and prints them (rp_ohm, cp_ff,
ci_pf). In the pump bench at tt on 6251a1b (23 December) the filter reads 4000 ohm, 600 fF and
5.000 pF, and every figure is as before. On a copy with the fault it reads ci_pf 0.500, and vi's
ripple 2.594 uV against 0.259 uV (spur_vi_dbc -99.0 against -119.0 dBc). The spur itself moves only
from -71.34 to -71.04 dBc in the periodic run and from -57.047 to -57.051 dBc at the worst seed:
vp's ripple (18.1 uV, -71.4 dBc) sets it. So the spur rows cannot catch this fault; it is the
peaking row's (tests/faults/lf_integral_cap.patch).

## Divider (fagus_div and its leaves)

**CML latch did not latch.** With rvt pairs and 2.5 kohm loads the latch settled at outp = outn = 0.6 V,
its loop gain below 1 at that common mode. The input and hold pairs are slvt, the hold pair 1.5 times the
input pair, with 3 kohm loads.

**xschem wrote w=.** The stock nmos4/pmos4 format writes `w=@w`, which the OSDI model rejects. Each
device overrides the format to write only nfin and l.

**First fb edge too early.** With two retiming flops the first fb edge came N - 4 periods after the
release, and the SRPT cells share one reset state, so it could not be tuned per cell. Six flops put it at
N periods.

**Kit cells above the leaves were missing from the sign-off netlist.** The retiming flops and buffers sat
in fagus_div, which is not a leaf, so the sign-off netlist had no definition for the buffers. They moved
into a leaf of their own, fagus_div_sync, and the fb buffer is two own inverters.

**Divider stopped at ff_hot and ss_hot.** In the first whole-transistor check runs the divider gave no fb
edge at ss_hot and ff_hot, and the loop ran away (ring at 5.9 GHz at ff_hot). The CML 2/3 cell's tails
were 1:1 copies of the ncml diode, so each hold pair's gm R was about 0.7 and the latches leaned on the
clock swing for their extra tail current; at the hot corners, after the release, both latches relaxed
to their balanced point and the c2s stopped after one edge. The tails are now three times the diode and
the pairs twice their old size (the hold pair still 1.5 times the input pair): N = 20 divides right at
4, 5 and 6 GHz at every corner in the divider designer's deck.

**Free-running CML divider after the gain increase.** With the larger tails and no added load the latch
loop ran by itself at about 7.5 GHz at ff_hot, and the slow ring edges could not steer it. 3 fF on each
output-latch node (1.5 fF on the half-current latches) slows the free-running loop until the input
controls it.

**Divider step collapse at ff_cold.** With a 4 ps maximum step and no shunt the divider deck stopped at
the c2s's first output edges at ff_cold; Gear failed at the same point. It runs with a 3 ps step or the
capacitive shunt. Not explained.

**The retiming pulse was too weak at slow edges.** At 2.5 GHz (tt) and 1 GHz (ff_hot) rst_sync never
fell and no fb edge came: the pulse gate read the slow output of the input inverter and peaked at only
0.55-0.62 V, which set the first latch but not the second. The pulse now comes from two sharp inner
edges (late1, late4), and the reset path has two more inverters so that the release keeps its place
against the pulse; the first fb edge still comes on the 16th ring edge at tt.

**The CML cell raced at slow edges.** At ff_hot and 2 GHz, N = 17 gave an fb edge every 7 input
periods at both wire loads. The input and hold tails are equal and driven on opposite clock phases.
On a slow edge both latches were partly open while the clocks crossed, and the fast ff_hot latches
let the state run through. Doubling the hold tails cured the race at 1 and 2 GHz. But it slowed the
latch: N = 17 then miscounted at ss_cold, cmlwire = 2, 7 GHz. It had also left the ring deck with no
operating point at tt. Each hold pair now has an always-on keep tail, half the input tail, on the
filtered self-bias, so the hold side wins at the crossing. Every N counts right at 2 and 7 GHz at
every corner and both wire loads (divider bench).

**The ring's reset operating point failed at ff_cold with the keep tails.** The ring decks hold the
CML cell as a load. With the keep tails in the cell, ngspice's gmin and source stepping went
singular there on the ring's MOS loads. The bench now retries the op in reset with another pivoting
order (KLU), a smaller gmin, and tighter tolerances. KLU converges, and the three settings that
converge agree to 1 nV on outn and vcm.

**The divider's PWL source stopped the step at ff_cold.** In the 2 GHz trial the step failed at every
size at one corner of the trapezoid (15.69 ns), with trap and Gear and with and without the shunt.
Shifting every corner by 0.3 ps moved the failure with it, and the CML cell alone or the reset
retiming alone on the source failed the same way. The source is now a clipped sine written as an
expression of time, which has no breakpoints. It keeps the slope at mid-swing of a linear edge over
a quarter period, and the same 300 ohm source.

**The CML cell's status inverter stopped the step at ff_cold.** On the new source, N = 19 still
collapsed on a falling edge of modout. The 2-fin inverter drove the bare modout wire (0.14 fF) in
2-3 ps. The inverter is now 1 fin at 42 nm; a 1 fF load or a 1 ps step also got through.

**The divider search was bounded by CPU seconds.** How far it searched depended on the machine's
load: at ff_hot one run stopped with fmin 7.0 GHz and another reached 2.5 GHz. Each limit is now
found by a fixed count of trials: one at 7.0 and one at 2.0 GHz, then at most two steps down for
fmax and one step up for fmin while they fail.

**The divider bench's time step collapsed at slow edges.** With trap it collapsed at the slow edges,
without the capacitive shunt at steps of 4 ps and more, and at ff_cold, 2 GHz, with the shunt, at a
source corner. A trial is retried with Gear at 10 ps with the shunt, trap at 5 ps without and with
it, then trap at 2 ps. The shunt delays the chain by about 16 ps at 7 GHz, so fmax reads low.

**The CML cell failed at low frequency at ss_hot with fast passives.** At the crossing of
slow transistors with fast passives and wire loads (`make crossings`) the divider miscounts at 2.0
and 2.5 GHz. In scratch decks of the cell into its converter there, by 2 at 2.0 GHz the output
toggles every 0.5-0.9 input period, and by 3 the cell divides by 2 at 2.5 and 3.0 GHz. The state
runs through both partly open latches while the clocks cross, as at ff_hot before the keep tails;
the cell at ss_hot with its nominal passives divides right at 1.5 and 2.0 GHz in the same decks.
Three changes were tried in those decks, each at 2.0, 2.5 and 3.0 GHz:
- keep tails of 8 and 10 fins (4 and 5 in the half-current latches) in place of 6 (3): both fail
  at 2.0 and 2.5 GHz; the 10-fin one divides right at 3.0 GHz;
- hold tails of 18 and 24 fins (9 and 12) in place of 12 (6): both fail at 2.0 and 2.5 GHz, and
  the 24-fin one divides by 1 at 2.0 GHz (its gates load the AC-coupled clock); both divide right
  at 3.0 GHz;
- load resistors 1.2 and 1.4 times larger: both fail by 3 at 2.0 and 2.5 GHz (the 1.4 one then
  divides right by 2 at 2.0 GHz); both divide right at 3.0 GHz.
None reached 2.5 GHz. The cell now has steered latches (the two notes below).

**The steered latch's tails were starved at first.** In the first cell with one tail a latch, the
clock switches and the pairs had a third to a half of the tail's fins, so they ran at about 13 uA a
fin against the tail's 5. At ss_hot with fast passives the tail nodes sat at 0.09-0.12 V, the tails
in triode, the outputs swung about 0.1 V, and the cell divided by 1. At ss_hot a one-fin slvt device
needs about 0.3 V of gate drive for 5 uA at 0.2 V across it (DC sweep), so the switches and pairs
are now as wide as the tail or wider and the loads give a 0.23-0.36 V swing. The tail nodes sit at
0.16-0.31 V at every corner and at 0.19-0.21 V at that crossing.

**Equal clock switches let the state run through both latches.** With each tail steered by a switch
pair of equal halves, the cell at ss_hot with fast passives divided by 1 at 2.0 GHz and by 2 at
2.5 GHz when set to 3. At the slow crossing of the clocks each latch's input and hold sides shared
the tail for about 50 ps, the slave took the master's new sample, and the master, still partly
open, took the slave's. The hold switch is now twice the sampling side in every latch (48 fins
against 8 + 16 in the master), so the hold pairs carry two thirds of each tail at the crossing. In
the same scratch decks the cell then divided right by 2 and by 3 at 2.0, 2.5 and 3.0 GHz there,
with tail currents of 259-269 uA in the master and 165-178 uA in the slave over the cycle, and
by 2 when set to 3 at 1.5 GHz.
The divider bench at that crossing (ss_hot with rscale 0.8, cscale 0.9 and cwire 0.135 fF) then
read fmax 7.0 GHz and fmin 2.0 GHz at both wire loads, as it did at the five corners.

**A first planted fault in the CML cell was not caught everywhere (before the steered latch).** Delay-latch loads written
60k (tests/faults/cml_delay_load.patch) change the latch's levels as well as its speed: at ss_hot
and ff_hot no frequency tried then divides right, so the divider bench has no figure, and at
ss_cold 2.0 GHz still divides right. It stays in as a listed miss. A second slip, the delay and
swallow latches' load capacitors written 20f (tests/faults/cml_latch_caps.patch), slows only
the divide-by-3 path and leaves 2.0 GHz dividing right, so div_fmax fails at every corner.

**The planted faults on the steered latch.** Both patches were rewritten for the new sheet (47k for
4.7k, 20f for 1f). With the delay loads ten times too large, both delay-latch outputs sit at
0.07-0.18 V, swallow stays 0, and N = 17 counted 16 at every frequency tried at tt and ss_hot. The
divider bench had no figure where no frequency divides right, so it now prints fmax one ladder rung
below and fmin one rung above every frequency tried (1.5 and 7.5 GHz here), and div_fmin fails
there. With the capacitors copied from Cf, the bench read fmax 6.0 GHz at tt and 2.0 GHz at
ss_cold, so div_fmax fails there, but at ff_cold and ff_hot every N still divided right at 7.0 GHz,
so the fast corners do not catch it.

**Divider decks solved the operating point twice, and N = 18 found none at ss_cold.** Each trial deck
ran `op` before `run` (29.1 s against 19.6 s for N = 17 at 7 GHz, tt), and at ss_cold N = 18's deck had
no operating point from mid-swing at either frequency or wire load, 137 CPU s each time. Each code's
operating point is now solved once in an op-only deck, the codes after the first start from its
point as a nodeset, and a start whose operating point failed is not tried again at a finer step
(ss_cold 835 to 459 CPU s). At ff_cold that nodeset still takes gmin stepping and costs about 6 s more
a run (not mended).

**The source's swing was a typed-in table (review CR-9, 23 December).** The divider bench drove the
chain from a clipped sine between vdd and a low level typed in from earlier ring runs near 5 GHz,
keyed by the corner's name (0.42 vdd at tt, 0.36 at ss_cold). A change to the ring or its bias did not
reach it, and the ring's low level follows the band's tail current: at tt it falls from 0.356 V in
band 0 (2.84 GHz) to 0.272 V in band 15 (5.79 GHz), so the 2 GHz trials had 62 mV more swing than
the ring gives at the bottom of its bank. The bench now runs the ring at its corner (bias, vref,
buffer and the divider's input stages, vi and vp at vcm) through bands 0, 5, 10 and 15 in one 9 ns
run, and each trial takes the levels at its frequency, interpolated between the bands and held
beyond the end bands. It refuses a ring run with a band that does not oscillate, levels that still
move, or a frequency that does not rise with the band. The run takes about 20 s of CPU. With the
levels now different at each frequency, N = 18's deck at ss_cold found no operating point at the
2 GHz levels from its point at the 7 GHz levels (55-60 s lost), where the same deck with its levels
20 uV away converged at once. Each code's point is now solved at each frequency's levels, from its
point at the reference levels as the guess, with KLU, a smaller gmin or tighter tolerances where
the default solver finds none (KLU got N = 18 through in 0.8-1.0 s). In the divider bench on
65bdac2 (23 December) every code divides right at 7.0 and 2.0 GHz at tt and ss_cold with both wire
loads, as before. The ring run took 25-30 s of CPU on a loaded machine (19 s alone), each carried
point 0.1-1.2 s, and at ss_cold N = 18 still lost 66 s (its nodeset start at the 7 GHz levels) and
55 s (the default solver at the 2 GHz levels) to points not found.

**The CML cell's smallest swing rose at ss_cold with the steered latches.** In `make cml-wire` on
06776ce (23 December, doc/cml_wire.md) the smallest input swing divided right at 6.5 GHz is 50 mV at
ss_cold at both wire loads, against 35 mV (the search's bound) for the cell before the steered
latches. The clock pair now drives about 85 slvt fins in place of 36 rvt, so the 10 fF coupling
capacitor passes about 0.75 of the input swing: 70 mV at the inputs arrives as about 53 mV at the
clock nodes, which does not tip the tail off the hold switch, twice as wide as the sampling side.
The ring's swing at ss_cold is several hundred mV, so the margin is wide; it is not mended. With no
input the steered cell now holds its state instead of running free, so its self-oscillation figure
(5.4-9.9 GHz before) reads none at every corner. The smallest swing fell at tt, ss_hot and ff_hot
(70 to 50, 100 to 70 and 150 to 70 mV), and the cell's power and delay fell by 19-36 % and 6-20 %.

## Closed loop (fagus_core)

**No DC operating point with the PFD and a pump together.** The whole core failed gmin and source
stepping at tt, and the kit flip-flops alone fail it at the cold corners. The loop decks then set
`rshunt=1e9`, a 1 Gohm shunt on every node. The cause was the pumps' floating nodes at pump_en = 0 and
the kit flip-flops' extracted parasitics; both are gone (see the detector and pump entries), and no
deck has a DC shunt now.

**A 1 Gohm DC shunt slows the ring at the slow corners.** The shunt that lets the kit flip-flops find
an operating point also loads the filtered nbank net, about thirty nodes of it counting the devices'
internal nodes, through Rf. At ss_cold that pulls nbank 14.5 mV low and the ring 8 % slow (4.58 GHz in
the band that gives 5.00 GHz with a 1e11 shunt, where gate leakage alone drops nbank by 0.25 mV). The
bench then finds no band that reaches 5.0 GHz inside the vi window at ss_cold and ss_hot. Neither a
smaller shunt, nodesets from the shunted solution, nor nodesets on the PFD's state gave the whole core
an operating point. Fixed by removing the shunt with its cause.

**Reference edges stopped the settling run.** The reference drove only the PFD and sampler inputs
through 100 ohm, a 0.1 ps node, and the time step collapsed at reference edges ("trouble with node
ref_in") with 20 ps and even 5 ps maximum steps. The bench now feeds the reference through 200 ohm and
a 10 fF line, and the settling run keeps a 5 ps maximum step.

**Ring edges missed at ff_hot.** The ring swings from its tail voltage to vdd (about 0.30-0.74 V at
ff_hot), so in the upper bands it never crossed vdd/2 and the bench counted no edges. Ring edges are
now taken at the middle of the measured swing.

**Time-step collapse in the settling run.** With the behavioural oscillator, the settling run takes
5 ps steps and a 1e10 ohm DC shunt; at tt it stopped at 85 ns ("timestep too small", at a reference
edge, inside the PFD's kit flip-flops), after the phase error had fallen from 192 ps to 3.7 ps in 11
cycles. Gear integration, a heavier reference line, tighter or looser tolerances did not stop it; only
2 ps steps with a 1e9 ohm shunt ran through, at about 6 s a nanosecond. With the own PFD, the new pumps
and no DC shunt, the tt settling run still collapsed at 107 ns with a 5 ps step (a falling reference
edge) and needed 2 ps (494 s of CPU). A 0.1 fF capacitive shunt on every node (`cshunt=1e-16`) carries
it through at 5 ps in about 300 s, with phase errors within 2 ps of the 2 ps run's; it moves the ring
by -0.21 % at tt, which the bench prints and takes out of the check run's starting vi. At ff_cold the
5 ps run still collapses at the first reference edge and the bench falls back to 2 ps.

**The check run's first error was not 200 ps.** The release was placed for the first fb edge 200 ps
after a reference edge by the count measured on the first ring (17.3 ring periods at N = 20), and the
first error came out 78 ps at tt; moving the release half a period left it there. The first CML cell
was only just dividing at tt and gave extra edges after its release, so its count was not a
constant. With the CML cell fixed (see the divider entries) the first fb edge comes on the 16th ring
edge after the release at every corner; the bench places the release 16 periods ahead, and the first
errors are 102-255 ps.

**No core operating point at ss_cold.** The whole core, ring and divider included, finds no operating
point at ss_cold: gmin stepping, source stepping and the transient operating point fail from each of
the bench's starts, and no option that leaves the circuit alone helps (gminsteps, srcsteps, gmin, itl,
pivtol). Removing the buffer, or both pumps, lets it converge, and a complete nodeset of that corner's
solution converges, so a solution exists but is reached only from near it. fagus_buf's cross-coupled
equalisers make it a latch with no reset, and the ring's reset levels at ss_cold (outp 0.414 V, outn
0.633 V) fall inside its hysteresis, so its DC state is not unique. Not fixed: the ss_cold check run
stays pending.

**The core's operating point after the ring's new reset.** With the new loads and reset, the whole
core at tt found no operating point from the bench's three starts, and at ff_cold the ring decks at
the higher bands found none either, although the ring with its loads in reset at band 0 converged at
every corner where it was run (the band sweep's first point). The bench now takes that operating point first and tries
it as a nodeset, and last as initial conditions with uic, which skips the operating point: from it
the tt check run ran with a 2 ps step, the ring at 5.02 GHz and the first fb edge 4.0 ns after the
release. Where only that start gets past the operating point, the finer steps start there at once.

**A shorter band sweep read too few edges.** The loop bench's band sweep was cut from 3 ns a band
to 1.6 ns (1.0 ns measured) to save CPU. At ss_cold, band 0 runs 1.7 GHz, and the window then held two
rising edges where the frequency measure needs three; the model bench stopped there. The 3 ns slots
are back.

**Mismatch seeds changed with the netlist.** A seed's offsets are drawn device by device in netlist
order, so the four keep tails added to the CML cell gave every seed new offsets in every bench. At tt,
seed 1 of the pump bench then found no operating point from its only start (its decks hold no ring).
Every bench deck now has two more starts with another solver setting (KLU, or a smaller gmin), and
seed 1 gets through with KLU.

**The check run started half-built.** Its only start that got through at tt was initial conditions
(uic) on the ring, buffer, bias, vref, vi and vp nodes; every pump, PFD, divider and sampler node
started at 0 V. The integral pump then delivered about 15 % of Ii for the whole ten cycles, and the
count, sign, power and agreement figures were read from that run. The check run now starts from the
core's own settled state in reset (below), and fails where vp or vi moves by more than 20 % off
Ip/Cp or Ii/Ci per second of net up pulse.

**No operating point of the whole core at tt.** With the ring's reset point, the pumps' own
operating point, or a complete nodeset of a converged neighbouring circuit, the core's operating point
fails gmin stepping, source stepping and the transient operating point, with the default solver, KLU,
gmin 1e-14, tight tolerances, pivrel 1e-5 and 0.1, 100 gmin and source steps, and optran at 4-10 ps,
each after about 3 CPU minutes; holding vi with a source or enabling the pumps does not help. The same
core converges in 12-33 s without the vi window's low comparator, without the whole window, or
without fagus_cp_i, and fails without the PFD, divider, sampler, filter or fagus_cp_p. Not mended: the
check run starts from a settled transient state instead, and the fault stays pending
(core_operating_point).

**Initial conditions cannot reach device-internal nodes.** ngspice refuses an `.ic` on the OSDI
devices' internal nodes (`n.xcore.xbias.nm1#di`: "IC on non-existent node"), so every uic run starts
them at 0 V. From a partial state (the ring's and pumps' points) that kick upset the bias for tens of
ns (pcore at 0.85 V 4 ns in); from a complete settled state the pump mirrors' gates jump up to 0.5 V
and are back within 1 mV after 2 ns, the bias within 1-3 mV. The core's state in reset is therefore
built in two runs (2 ns at a 4 ps step from the ring's and pumps' own points, then 300 ns at 50 ps
from that), and the check run turns the pumps on at 7 ns. A 50 ps warm-up straight from the partial
state collapsed at 28 ps.

**Larger steps collapse the settling run.** 97.5 % of the settling run's steps sit at its 5 ps
maximum, about 1 CPU second a nanosecond at tt. With 10, 20 or 50 ps the step collapsed at the first
reference or feedback edge, with trap or gear, trtol 1, xmu 0.1, itl4 100, and a reference without
breakpoints. The run keeps 5 ps; the settling run goes on by 25-cycle chunks only until settled.

**The check run started off frequency (review CR-16).** After ten cycles the check run's error was
1.6-2.9 times the model's (tt 57.6 against 27.8 ps in the clean-clone CI run on e716d8a). The ring
ran free in the core from the check run's own start, pumps off, for 40 ns at tt: after the first
20 ns it held 0.10 % below 5.0 GHz at a 4 ps step (0.08 % at 2 ps), with nbank 0.42 mV below the
ring runs' 0.45056 V. The pumps' reference branches on nb and pb do not move nbank (the ring deck with
both pumps added read the same nbank and frequency), and neither does the capacitive shunt, which
the bench already takes out of vi. The cause is the state in reset: its first run starts from
initial conditions, whose device-internal nodes at 0 V kick the bias, and the kick leaves the bank
line's filter (Rf 1 Mohm, Cf 5.4 pF, 5.4 us) 0.40-0.42 mV low. The settled test of the reset runs
(2 mV over the last 10 ns) cannot see a tail that slow, and with df/dnbank of 20.4 GHz/V the ring runs
about 0.17 % slow. The state now takes nbank from the operating point the reset runs start from. In
the loop bench at tt on 8d402d2 (23 December) the check run's errors follow the model's within
0.96 % of the largest (11.7 % before), and its last error is 46.7 ps against the model's 47.8. The
ring still runs 0.17 % fast over the 4 ns before the pumps turn on, while vcm settles 0.9 mV lower
over the next 15 ns as the ring starts, so the model given that start offset for the whole run is
7.7 % off. The bench prints both comparisons, and the row reads the model started on frequency.

**The reset run's step collapsed with a supply source a block.** With every block of the core on
its own zero-volt supply source (the power by block), the 300 ns reset run collapsed at its 50 ps
step at tt and went on at 20 ps, 77 s of CPU against 35 s (loop bench at tt on 8d402d2). The
sources change only the matrix's order, so this is the solver's luck at the 50 ps step, not the
circuit.

## Logic and real-number models (fagus_ctrl, model/rnm)

**The model ran too slowly in Icarus.** Open loop, the models took about 85 us of CPU a reference
cycle: every read of a real variable goes through a costly lookup in Icarus, and the ring raised an
event every half feedback period. The ring now raises one event a feedback period and schedules fb's
fall from its frequency, and vp tails under 1e-9 cycles are dropped. Open loop now costs about 34 us a
cycle, and the whole logic bench about 140 s of CPU.

**The parameter reader dropped a letter r.** Icarus reads the string escape "\r" as the letter r, so
the reader took r for a blank, trimmed it from the ends of names and never matched `rp_kohm`; ss_hot
then calibrated against the default 4 kohm and ended in cal_fail. Blanks are now compared by character
code, and the case model_parameters_read reads back every name.

**The second monitor step landed in SEARCH.** The model run stepped the ring before the controller had
left LOCKED after the first flag, so the step fell into the next search and was never flagged. The run
now waits for the state to leave LOCKED, and for the relock, before the second step.

**Package time and a Gray decoder in Icarus.** `$realtime` called inside a package function returned
the package's time unit, so each model now reads its own time. Icarus supports only part of a
Gray-to-binary loop written in an `always_comb`; the decoder is now a `generate` of assigns.

**Disable kept the failure flags.** Enable low sent the sequencer to RESET but kept fail, band_fail,
cal_fail, the relock count and the loss cause. After FAIL, an off-on of enable locked with STATUS
fail = 1 and relocks = 3, and the next single loss went straight to FAIL. Enable low now clears them
with the state. The case disable_clears_flags reaches FAIL by the relock limit and by the band search,
and cal_fail by an unreachable target, and checks each cleared after an off-on.

**PMON_WIN overflowed its accumulator.** PMON_WIN took any window up to 65535 into a 16-bit signed
PMON_ACC, so with the loop early every cycle and a window of 40000 PMON_ACC read -25536. A window of
W sums to at most +/-W, so a window above 32767 is now refused and flagged. The case
pmon_window_limit locks with the sampler 60 ps off (early every cycle), has 40000, 32768 and 65535
refused, and reads +32767 at a window of 32767.

**The calibration case passed for logic that keeps the last code.** With a third of the pump current
the count rises with the code up to 31, so code 31 is the nearest, and logic that always kept code 31
passed the case. The case calibration_nearest_kept slows the ring through the bench's offset hook
while the pump is forced up above code 16 (and speeds it while forced down), so the count peaks
below target at code 16, and checks that the code kept is the nearest one by the model's equations.
tests/faults/logic_cal_last_code.patch plants the slip in a copy, and a test in tests/test_logic.py
runs the case on it.

**The corner cases ran where the stale files let them.** The corners case ran at N = 18 only,
because the ss_cold file's bank tops out at 4.963 GHz and N = 20 ends in band_fail there, and the
drift case ran at tt on the model's default drift of -100 ppm/C. The corners case now runs at
N = 16 and N = 20 on each corner's file, and the drift case at each corner on the file's
drift_ppm_per_c and temp_nom_c, a file without them failing that corner. Both failed until the
files were made again with the bank and drift measured at each corner (ss_cold at N = 20 ended in
band_fail, and the drift case had no drift_ppm_per_c anywhere). On the files that `make rnm-cases`
wrote from the model bench runs on 0964cc8 (23 December) both pass at every corner (logic bench on
main, 23 December).

## Loop model and jitter estimate (model/loop.py, model/noise.py)

**The ISF kicks covered only half the cycle.** Every kick had the same sign, and each tail kick
delayed the ring by about 0.02 cycle, which cancelled most of the 1/48-cycle walk from kick to kick.
Each node's kicks now alternate in sign.

**A kick on an edge added a crossing.** A tail kick at mid-swing made outp cross twice within 2 ps
and the edge fit failed. Crossings now need a hysteresis of 20 % of the swing.

**The sensitivity fit was biased at ss_hot.** With kicks three periods apart the fit left a 64 fs
residual: the common-mode disturbance of a kick takes over two periods to die out, and one edge met
the next kick. Kicks are now four periods apart, with the two periods after a kick and 0.1 period
before it left out of the fit; the residual is 3 fs.

**The per-device .noise vectors were missing.** ngspice keeps them only when the noise analysis is
given its summary argument, which is now set.

**The pumps' white floor read low.** Read at 10 GHz, where internal node capacitance rolls the pump
densities off, it was about 35 % low and the rest was counted as flicker. It is now read at 100 MHz.

**The jitter estimate's decks waited on one another.** The pump, bias, vcm and PFD decks ran one
after the other behind the ISF transient; they now run beside it, at most four at once. Decks of the
pumps merged into one run with `alter` saved nothing, because every analysis solves its operating
point again. The ISF transient is now about 90 % of the estimate's CPU.
## CI time

**CI takes over an hour, against the 45 minutes asked and the specification's 30.** The system's CI
run of 09cb7b6 passed in 5980 s; the clean-clone run on 4732ad8 (matched bias, steered CML cell, the
check run beside the settling run) took 4574 s and 558 CPU minutes. Summed from the bench logs of the clean-clone run on 3735e04, the spec
benches take about 450 CPU minutes (loop 27-40 a corner, divider about 9 a corner and wire load,
model 10-13, buffer 6-8 and 31 at ff_cold, pump 8-12) and the four faults about 150 more, since a
fault reruns every corner of the bench behind its row. Three attempts at cutting it without easing a
check, each recorded:
1. Larger steps for the settling run (10, 20 and 50 ps, trap and gear, several options): each
   collapsed at the first reference or feedback edge (the note under Closed loop).
2. Larger steps for the divider's 2.0 GHz runs, which take 66-81 CPU seconds each at 5 ps, against
   26-32 s at 7.0 GHz (scratch copies of the tt deck for N = 20, 21 December): 6, 7, 8, 10, 15 and
   20 ps all collapsed ("trouble with node outp") between 0.5 and 7.8 ns, with the clipped sine, with
   a smooth tanh-shaped sine of the same mid-swing slope, with that sine from a SIN source through a
   B source, with Gear, and with a 0.01 fF capacitive shunt. The 5 ps run takes 67 s, a 10 ps run
   would take about 7 s.
3. The loop bench's check run went after the settling run because it started at the settled vi.
   It now starts at the ring runs' lock vi, beside the settling run (0.10 mV apart at tt, at most
   0.4 mV at any corner in the CI run on 3735e04), and is made again only where the two differ by more
   than 2 mV. This cuts the bench's wall time by the check run's (6-13 CPU minutes), not its CPU.
A shorter settling run would need a smaller first phase error than the check run's 200 ps, which
would leave the model's comparison with the settling run reading little of the integral path; it
was not done.

**The bench CPU of the 73-minute run was the machine's.** On the machine of 22 December that ran the clean-clone CI of 8898094,
one ngspice deck (the divider's ff_cold 7 GHz deck) took 22.8 CPU seconds alone, 22.3-23.0 s with
eight copies at once and 23.5 s on average with 24, and a whole-core deck 32.9 s alone and 33.3 s
with eight, so the load of a CI run does not inflate a run's CPU there. The same benches took about
half the CPU that the 73-minute run on 7680617 printed (the loop bench at ff_cold 18.1 CPU minutes
alone and 20.4 in a clean-clone run, against 39.8; the model bench at tt 4.4 and 4.5, against
10.1), and the clean-clone CI of 8898094 took 2284 s (38 minutes: 1611 s of spec benches, 665 s of
faults). A machine half as fast would take that run over 45 minutes again. The machine itself
moved: the same deck alone took 26.1 s two hours later, and the clean-clone CI of 74a1a29 (with the
changes kept below, every figure the same) took 2512 s, 1905 s of spec benches and 596 s of faults,
with each bench's CPU 8-28 % above the run on 8898094 (the loop bench's most, though its
ring runs at ff_cold no longer lose 21 operating points).

**More attempts at the steps (22 December).**
4. Finer steps tried before the last one: in the divider at ff_cold, trap at 4 ps and then 3 ps
   before 2 ps left its CPU where it was (465-498 s a wire load with 4 ps, 515 s with 3 ps, against
   498 s), because the runs' steps are set at the edges, not by the maximum; the check run at ss_cold
   at 3.9 ps took 195 s against 199 s at 3 ps; the state in reset at ss_hot collapsed at 41 ps with a
   30 ps step and took 156 s at 15 ps against 180 s at 10 ps. None was kept.
5. Breakpoints for the settling run: a PWL source with a corner every 3 or 4 ps from 100 ps before to
   350 ps after each reference edge, and a 20 or 40 ps maximum step between, holds the step fine
   only where the detector, pumps and sampler switch. At tt it had used more CPU after 176 s than the
   uniform 5 ps run over the whole first 200 ns (116 s), since every corner restarts the step at
   first order; it was stopped. At ff_cold the settling deck collapsed at 4, 4.5 and 4.9 ps (33, 63
   and 71 ns), at 10 ps with trtol = 1 or reltol = 1e-4, at 20 ps with both, and at 5 ps with reltol
   = 1e-4 (43 ns). The last accepted step before a collapse at 5.1 ps took the PFD's ref input
   inverter through its whole swing (ref_b from 0.52 to 0.08 V in one step).
What was kept: a ring deck after the first of a sample tries the start that got the first through
before the others (at ff_cold the plain, snapshot and nodeset starts failed every ring deck that the
band0 start got through, 16 s of CPU a deck), the lock and shunt trials of the ring runs go on at
once, and the model bench no longer runs the shunt trial, which only the loop bench's check run
reads.

**Over 45 minutes again (22 December).** The clean-clone CI run on aa59b35, which holds the bank's
triode device, the detector's alike inputs and the split start, took 3040 s: 2306 s of spec benches
and 725 s of faults, about 350 CPU minutes, so 44 minutes on 8 cores even perfectly packed. The
oscillator bench at ff_cold ran at 2 ps, because the top of the bank there rose to 6.83 GHz, under
50 steps a cycle at 3 ps (11.9 CPU minutes against 4.6), and it finished last. The divider, whose
circuit did not change but for the bias's one device, took 18-47 % more CPU than in the run on
74a1a29, so the machine ran slower too. The clean-clone run on ca64355 an hour later, with the same
figures, took 2701 s (2070 s of spec benches, 622 s of faults, about 308 CPU minutes). Cutting the
CPU itself is still open (ci_time in signoff/pending).

**CI on two cores (23 December).** The budget is 200 CPU minutes for the whole of `.ci/run`, about
100 minutes on two cores; the clean-clone runs of the day took about 280. Each bench's runs were read
for work that no figure needs, on the code of d306259, and a cut was kept only where every figure the
bench prints came out equal on that bench (one moved a figure of the model bench, below; the
before/after table of every bench is doc/ci_cuts.md). Kept:
1. The divider bench: a run whose step collapses at 5 ps goes on by trap at 3 ps before 2 ps (48
   steps a 7 GHz period), and once a trial's first code has collapsed its later codes start at the
   step that got it through. At ff_cold every code collapsed at 5 ps and went on at 2 ps; at 3 ps
   every code gets through with the same counts, each fb edge within 0.57-0.80 ps of the 2 ps
   run's and 65-75 ps from the nearest input edge. With the latch-caps fault planted, N = 17 and 19
   at 7 GHz counted the same at 3 ps as at 2 ps. The bench at ff_cold went from about 1323 to 800
   CPU seconds a wire load (transient points 87,758 to 58,550); tt runs the same decks as before.
2. The loop bench: the 300 ns reset run goes on by gear at 50 ps where trap at 50 ps collapses (at
   tt only, 41 ps in, at the reference buffer's ref_drive, since every block draws from its own
   zero-volt source), not by trap at 20 ps: 85 against 182 CPU seconds. Trap stays first, so every
   other corner runs its old decks. At tt the state is within 0.08 mV of the 20 ps run's on every
   node (ring, bias and filter within 1 uV) and 11 of the bench's 56 figures move in their fifth or
   sixth digit (the check run's start offset 0.171912 to 0.171873 %, step_error_pct 0.955253 to
   0.955219 %), within the bench's own resolution of 2 mV for a settled node (RESET_SETTLED).
3. The PFD's reset-pulse run (the loop and model benches) stops 1 ns after the edge pair it reads,
   6 ns in place of 13 ns: its points up to the pulse are the same, and the run takes 6 s, not 12-15.
4. The pump bench's band search starts at band 10 and steps by 4 % a band: one ring trial less at tt
   (23 s), the same bands chosen.
5. The benches start as many ngspice runs as the cores they may use (at most four), so that a
   two-core machine holds two benches' runs, not eight; the loop and oscillator benches print their
   whole CPU (the model bench's sum had counted its ISF run twice).

Tried and not kept:
- Fewer Newton iterations before gmin stepping (itl1 100 or 200 for 1000): every ring, pump and
  buffer deck at tt fails plain Newton and then converges by gmin stepping, so the iterations are
  lost (the oscillator sweep 12.4 to 5.4 s, bit for bit the same). At ff_cold seed 9 of the
  oscillator bench needs 100-200 iterations in its last gmin step: with 100 it went on from another
  start and ring_spread_pct moved from 1.56923 to 1.57299; with 200 the oscillator's ff_cold run
  matched. In the divider at ff_cold N = 18's 7 GHz deck found no operating point at all with 100.
  ss_cold needs the 1000 (the note in bench/spice.py), and it was not run there.
- `.option noopiter`: the operating points move by about 2 uV (xbias.degen), and the oscillator's
  waveforms by up to 12 uV on outp.
- The divider at 7, 8 or 10 ps at 2 GHz (tt, N = 17): collapsed at 8.28, 5.28 and 0.55 ns (with a
  plain sine too); 4 ps at ff_cold collapsed 5.38 ns in. ngspice writes "Timestep too small" on
  stderr, so a log of stdout alone shows a run that ends early with exit 0.
- One ring-swing run for both wire loads: the ring's levels depend on the CML cell's wire load (band
  5's low level 0.3222 V at cmlwire 1 and 0.3221 V at 2).
- The model bench's ring decks at 3 or 4 ps (2 ps now): 3275 to 2193 or 1656 points but 21.6 to 21.0 or
  20.1 s, since each point takes more Newton iterations, and f(vcm) moved by -97 or -221 ppm.
- The pump trims as one dc sweep: it failed at code 10 and was no faster. A bias nodeset on the pump
  decks: every operating point still went by gmin stepping, and slower.
- Gear first for the loop bench's 300 ns reset run at every corner: at ff_cold the state moved and
  the check run's 4 ps step collapsed at 9.4 ns where it had at 17.3. Gear at 100 ps: 36.5 s against
  64 s, but the largest change over the last 10 ns moved from 1.1350 to 1.1327 mV. Leaving out the
  20 ns reset run: the divider's floating swallow_stack settled 119 mV elsewhere.
- Trap with xmu = 0.45, or no .ic on ref_drive and ref_in, for the 300 ns reset run at 50 ps: both
  still collapsed (58 and 41 ps); with uic those nodes start at 0 V and the matrix is singular.
- `.save` of only the written vectors (check run, ring decks): no gain; ngspice's time is in the
  devices.
- The oscillator seeds' first slot at 0.6 ns for 1.0: seed 1 at tt moved -91 ppm, beyond the bench's
  14 ppm window tolerance.
Not tried, as each moves a figure the bench prints: a shorter lead-in to the band sweeps or the drift
runs, fewer ISF kicks or sampler cycles, coarser settling or check steps (the settling run averages
4.92 ps a step against its 5 ps maximum, the check run 3.94 against 4), and the settling run's
25-cycle test (it already stops at its first passing window). Left for later: at ff_cold the
settling run collapses at 5 ps after 75 ns and the check run at 4 ps after 17.3 ns, both at
ref_drive, and go again at 3 ps (about 185 CPU seconds lost); four pump seeds collapse at 4 ps there
and go again at 2 ps; the model bench's transistor divider at ss_cold loses 96 s on a nodeset start
whose operating point fails. Each of those runs' figures comes from the retry, so a cure moves them.

**A cut that moved a figure (23 December).** The divider's 3 ps retry was checked on the divider
bench, whose counts and power are equal at tt and ff_cold; the model bench runs the same transistor
divider to time its edges, and at ff_cold, where its runs collapse at 5 ps, they now go on at 3 ps
where they went on at 2 ps. In the clean-clone CI run on a7bc36e against d306259 its div_delay_ps
moved from 78.16 to 78.82 ps (0.8 %) and count_fmax_ghz in its sixth digit; no row reads them and
every row's figure is equal (doc/ci_cuts.md). Cause: a fb edge at 3 ps lies 0.57-0.80 ps from the
2 ps run's. Open (ci_cut_divider_step in signoff/pending): the model bench's divider runs keep 2 ps,
or the delay's resolution at that step is stated and shown.

## Crossings (bench/crossings.py, doc/crossings.md)

**No operating point at ss_cold with the high supply.** At ss_cold with vdd = 0.735 V three benches
stop on a deck whose operating point fails at xbias.pcore from every start: the pump bench's ring
run in band 7 (nominal die), mismatch seed 5 of the buffer bench (after ten more runs) and seed 1 of
the oscillator bench (crossing runs of 22 December). In copies of the pump bench's deck, the bias with vcm's reference converges at once (pcore 0.351 V), and so do the
ring alone and the ring with the buffer; the ring with the CML cell, or with the reset retiming, fails
from the plain start, with a 0.1 fF shunt, with gmin 1e-14 or 1e-10, with KLU and with a nodeset of
the bias's own solution. A supply ramp from zero (uic) of the oscillator bench's seed deck stops at
4.1-4.4 ns (vdd about 0.63 V), the step collapsing at xbias.pcore, for seeds 1 and 2 alike, with trap
and with Gear. The cause is not found. A start that solved the deck at 0.95 vdd and took that point,
scaled, as the nodeset got the ring with the CML cell through at 0.735 V from its 0.70 V point, but
in the benches the lower supply's point failed too (the pump bench's band-7 deck fails at 0.665,
0.68 and 0.70 V as well, where at the ss_cold corner it gets through only from the reset snapshot);
the start was taken out again, because in the buffer bench its failed solves count against each
sample's ten.

Copies of the oscillator bench's seed-1 deck (band 12 at the hold level, stage pairs held at 0.6
vdd) then showed that the deck has an operating point and that only the solver's path to it fails
(runs of 22 December). The bias alone converges from the plain start at every supply from 0.60 to
0.80 V, and a DC sweep of it from 0 to 0.735 V and back reads the same point at every step, so its
start-up has no hysteresis. The rest of the deck, with the bias's four outputs held by sources at
the bias's own levels, converges too, and with both points given together as a nodeset the whole
deck converges at once, with no gmin or source stepping. Which decks fail does not follow the
wiring. With the bias left in the deck but its outputs cut off (only the ideal supply joins it to
the rest), the whole deck still fails, and so does the ring with the buffer, which converges with
the bias connected. The ring with the reset retiming fails with the bias connected and converges
with it cut off. Holding the divider's reset through the operating point did not help the ring's
reset deck, and a supply ramp from zero to 0.735 V over 10 ns of the whole seed-1 deck ran through
with trap and with Gear at a 3 ps step. In the point found the CML cell's latches sit near balance
(cml_p 0.640 V, cml_n 0.631 V). Its input is AC-coupled, so at DC both clock pairs share one gate
voltage and the cell has more than one DC state, as any divider does. It starts there and divides
from the first ring edges. No node without a DC path, latch fight or bistable bias was found, so no
circuit was changed. A change to any cell would only move which seeds fail.

The benches now have a split start, second after the plain one. It solves the bias alone, then the
deck with the bias's outputs held at those levels (with each solver setting in turn, as for the
reset point), and gives the union of both points as the nodeset. In the pump bench's band-7 deck the
held half converged only with KLU. With vdd = 0.735 V at ss_cold on c427a29 the oscillator bench
measures every row, and seeds 1 and 4 get through from the split start (fmin 2.108 GHz, fmax 5.694
GHz, overlap 4.98 %, ring spread 1.48 % over the ten seeds). It does not serve every deck: for seed
8 the held half found no point with any setting, and the higher start got it through. The pump bench
there reads a static phase error of 8.77 ps and a spur of -61.0 dBc, with its ring runs in bands 7
and 11-13 through the split start. The buffer bench there reads duty cycles of 48.86-50.59 % over
the nominal die and ten seeds. Seed 5 gets through from the split start, but after 10 failed
operating points, the most that its sample allows. At the five corners the oscillator bench on
c427a29 reads the range, overlap and hold levels of the results table to the last digit given. Seeds
that now take the split start (seed 6 at tt, seeds 1 and 3 at ss_cold, seeds 1, 2, 4 and 10 at
ff_cold) move the spread by up to 0.02 points and the worst seed by up to 0.07 points (tt: 1.54 %
and -3.13 %). The split start does not serve the core's decks, where the bias sits inside
fagus_core, so the core's own operating point at tt (core_operating_point) stays pending.
In `make crossings` on 48f5192 (22 December) the five benches met every row at ss_cold with the
high supply. The buffer bench's seed 8 got through from the split start after two failed operating
points and seed 4 from the uic start after four; the oscillator bench reads 5.95 GHz at the top and
4.28 % overlap, the pump bench 9.8 ps of static phase (doc/crossings.md).

**The bank's reach with fast devices and slow passives, and its overlap with the reverse.** The bank
current comes from resistors (the CTAT current is a Vgs across Rc, the core's nVT ln 8 across Rdegen),
so it moves about as 1/rscale, while the corners pair fast devices with fast passives. At ff_cold with
rscale 1.2, cscale 1.1 and 0.165 fF wires the bank tops out at 4.87 GHz over the vi window, under
5.0 (the pump bench then needs vi 0.544 V in band 15, and the buffer bench finds no band for 5.0 GHz);
at ss_hot with rscale 0.8, cscale 0.9 and 0.135 fF wires the least overlap is 2.71 %, under 3
(crossing runs of 22 December). Before the matched bias the same crossings read 4.84 GHz and
2.37 %. With a triode device in series with Rc in fagus_bias (see the ring oscillator's
notes) the oscillator bench reads 5.37 GHz and 3.46 % at these crossings (runs of 22 December on
47bb36f). In `make crossings` on a98670f (22 December) every block met every row at both crossings:
the buffer's duty 51.5 and 51.7 %, the pump's static phase 11.3 and 7.1 ps (doc/crossings.md).

## The model bench's parameters and assertions

**Model assertions gated nothing.** model/run_logic.py logged the assertions that fired and exited
0, and the model bench checked only that two figures were printed. Fix: run_logic.py prints
model_violations and exits 1 when it is above 0; the model bench prints it, with the divider's
miscounts added, and the project's row model_assertions (max 0, signoff/fagus.toml) fails at that
corner. tests/faults/rnm_pfd_reset_long.patch (a PFD model reset 100 ps too long) makes run_logic.py
exit 1 on a copy of the project (tests/test_model_gate.py).

**The gate first failed the whole model bench.** In its first form the model bench exited 1 after
printing model_violations. In the clean-clone CI run on 983f0ce (23 December) the planted filter
fault (Ci written 0.5 pF) then went uncaught: the ringing loop carries vi to 0.53 V, out of its
compliance window, two assertions fired at each ratio, the bench exited 1, and signoff took the
peaking row as having no value (a crash is no catch), though the bench had computed 4.43 dB at tt.
Fix: a fired assertion is a figure, not a failed simulation; the bench exits 0 and the row
model_assertions fails.

**The divider's range held against SEARCH and CAL only.** In the model bench's first run at tt
(commit dab010c, 23 December) the transistor divider counted N = 20 right at 2.838 and 5.148 GHz,
the lowest and highest frequencies of SEARCH and CAL, and the last model run with that range fired
26 assertions: in LOCK_WAIT the closed loop's acquisition carries the ring to 5.66 GHz. Fix: the
testbench prints the lowest and highest frequencies the divider counts at over the whole run, with
their states, and the divider runs there. The acquisition's peak moves with the divider's delay,
which the last run takes from the divider runs (101.8 ps at tt, against the default 80 ps): it rose
to 5.6623 GHz and a range rounded outward to 1 MHz fired twice (commit 3aa97a5). Rounded outward to
100 MHz (2.8-5.7 GHz at tt) no assertion fired (commit 421a5e6).

**An invented ring drift.** fagus_ring_rnm took -100 ppm/C by default, a figure no bench measured.
The model bench now runs the ring in the lock band at the lock vi at the corner's temperature and
30 C toward the middle of the range: +136.8 ppm/C at tt (25 to 55 C, 4.9997 to 5.0202 GHz) and
-437.5 ppm/C at ss_cold (-40 to -10 C, 4.9999 to 4.9343 GHz; commit 96187d7). The drift changes
sign between the corners, so one linear figure per corner holds only near that corner's
temperature. The RNM's default is the tt figure; each corner's parameter file carries its own.

**The divider's range held against N = 20 only.** The model bench ran the logic on the model at
N = 20 alone, so the corner files carried the range the divider was measured right over at N = 20.
On the files from 6675367 the logic bench's corners case at ff_hot, N = 16, fired 7844 assertions:
the N = 16 loop locks in band 0 (3.95 GHz at the hold level) and its calibration and acquisition
carry the ring to 3.82 GHz, below the 3.9 GHz the file held. Fix: the model bench runs the logic at
N = 16 and N = 20, runs the transistor divider at the lowest and highest frequencies the model's
divider counts at over both, each at its run's N, and sums both runs' assertions into
model_violations. In `make rnm-cases` on 0964cc8 the divider counted right at 1.9-3.7 GHz (N = 16)
and 5.7-5.8 GHz (N = 20) at every corner and no assertion fired.

**The drift case locked the hot corners where nothing was measured.** The first form of the drift
case on measured drift locked the hot corners 60 C below their temperature and warmed them to it.
At 65 C the ff_hot bank sits 3.1 % lower (+519 ppm/C), so the band search visited 3.83 GHz, below the
divider's range measured at 125 C, and 220 assertions fired. The case now locks every corner at the
temperature its parameters were measured at and moves 60 C inside -40 to 125 C: the cold corners
warm, the hot corners cool, and tt goes both ways.

**The divider model's first edge fixed at 16 ring edges.** fagus_div_rnm raised the first fb edge
after the release on the 16th ring edge whatever N, as the transistor divider does at N = 20 only
(at N = 16 it follows the 12th). The model bench's delay arithmetic made the same slip once its two
divider runs were at different N: it compared the same edge number in both and read a 1.5 ns delay
at tt (model bench run on e2fd53c, 23 December). Fix: the first fb edge follows ring edge
N - div_first_lead, and the bench finds the lead and the delay from its two runs, each at its own N:
lead 4 and 78-134 ps at every corner in `make rnm-cases` on 0964cc8.

**The divider at ss_cold with the high supply, and fmin at its limit (crossing runs of 23 December on
18db9e3).** Rerun on the final design, every block met every row at every crossing but the divider at
ss_cold with vdd = 0.735 V, whose bench stopped: the ring run that sets its source levels found no
operating point from any start it tries, where the oscillator bench's deck, which holds each stage's
two outputs equal for the operating point, gets through. Holding the outputs equal from the plain
start alone did not get the divider's ring run through there either (bench on 3397d72). The ring
run's last pass now holds them equal under every start that solves an operating point, after every
start it tried before, and the split start then gets through (37519f0): the ring runs at
2.41-5.73 GHz in bands 0 to 15, and the divider divides right at 7.0 and 2.0 GHz at both wire loads
(crossing run of 23 December on 37519f0, doc/crossings.md). At tt the divider bench's figures are
those of the CI run on 603c7ea, since the plain start gets through there. The failed passes cost
about 160 s of CPU at that crossing. With slow devices and fast passives the divider's fmin reads 2.5 GHz,
exactly its limit (2.0 GHz before): below band 0 the bench now holds band 0's measured levels, about
18 % less swing than the typed-in levels before, and the CML cell loses its divide-by-3 at 2.0 GHz.
The ring's lowest frequency at that crossing is 3.20 GHz, so the loop never takes the divider there.
