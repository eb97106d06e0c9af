# FAGUS

FAGUS is a 4.0-5.0 GHz integer-N transmit clock PLL for the serializer of a short-reach serial link,
on the ASAP7 FinFET predictive models at 0.7 V +/- 5 % from -40 to 125 C. A 250 MHz reference is
multiplied by N = 16 to 20. The loop is a dual-path charge-pump PLL: a cascoded proportional pump
drives an RC node (vp) and a cascoded integral pump drives a large capacitor (vi), and the two paths
meet in the tail of a three-stage pseudo-differential current-starved ring with a 4-bit switched band
bank. The feedback divider is a chain of four 2/3 cells whose first cell is CML with an AC-coupled,
self-biased input.
A CMOS buffer drives the serializer's 20 fF clock load. The control logic (fagus_ctrl) starts the loop,
searches the band, calibrates the loop gain with the forced pump, and watches lock with a frequency
monitor and a phase monitor.

```
 ref_in ─► PFD ─up/dn─► CP_P (trim, force at Ip/4) ─► vp: Rp to vcm ∥ Cp ───┐
 250 MHz    ▲   └─────► CP_I (same trim, Ii = Ip/2.5) ─► vi: Ci; hold: vcm ──┤──► VIWIN ─► vi_lo, vi_hi
            │ fb                                                           ▼
            └── DIV: CML 2/3 ─ c2s ─ 2/3 x3 (rst, p[3:0]) ◄── outp/outn ── RING (band[3:0], rst) ─► BUF ─► clk_out
 SAMPLER (ref samples fb) ─► early ─► fagus_ctrl ─► band trim p pump_en frc_up frc_dn hold osc_rst div_rst bias_fast
 BIAS: beta multiplier ─► pump and CML lines; CTAT bank line, filtered    VREF: vcm follower, window taps
```

## Results

Every figure here comes from the schematic (transistor level; nothing analog is drawn on ASAP7),
except the loop bandwidth, peaking, jitter, monitor and model-parameter figures, which come from the
model on block figures measured at the same corner (the model's parameters are themselves transistor
runs at that corner), and the jitter, which is an estimate. The routed logic's figures come from the
OpenROAD flow's own timing of its layout. The table is from the clean-clone CI run of 23 December
2026 on commit 4a1426e (`bash .ci/run` in a fresh clone with an empty HOME and ../shared beside it;
every bench at every corner; 2710 s), whose verdict was SIGNOFF PASS: all 30 rows met and all five
planted faults caught. The row model_assertions is the project's own gate on its model (no model
assertion fired and the transistor divider counted right wherever the model's divider counts, at
N = 16 and 20). The clean-clone CI runs on af00e27 (2539 s) and 603c7ea (2409 s) later that day,
whose code differs only in the flow bench's DRC reader and in how the flow's scripts are written, gave
every figure of the table and of the flow bench again, and the same verdict. Every analog bench and loop figure equals that of the clean-clone run on 955a2c1 earlier
that day (3297 s), before the flow was built. Every row of the specification is met at every
corner; signoff/pending keeps the project's own open items (below). The loop rows come from the loop bench's two runs at N = 20: the lock and offset figures from
the settling run, the rest from the ten-cycle transistor check run.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| lowest frequency of the bank, vi window (GHz) | <= 4.0 | 2.55 | 1.72 | 2.72 | 2.57 | 3.68 | vco |
| highest frequency of the bank, vi window (GHz) | >= 5.0 | 5.98 | 5.44 | 5.15 | 6.83 | 6.42 | vco |
| least overlap of adjacent bands (%) | >= 3.0 | 4.05 | 4.30 | 3.50 | 4.50 | 3.78 | vco |
| hold-level range, band 0 to 15 (GHz) |  | 2.84-5.79 | 1.99-5.24 | 2.95-5.02 | 2.91-6.58 | 3.96-6.25 | vco |
| least span below / above the hold level (%) |  | 3.28 / 3.33 | 3.56 / 3.93 | 2.83 / 2.68 | 3.61 / 3.78 | 2.86 / 2.73 | vco |
| start from outp = outn (ns); band change settled (ns) |  | 0.21; 0.16 | 0.47; 0.04 | 0.27; 0.06 | 0.21; 0.07 | 0.20; 0.03 | vco |
| ring's spread over ten mismatch seeds, 5.0 GHz band at the hold level (% sigma) |  | 1.36 | 1.54 | 0.74 | 1.57 | 0.96 | vco |
| worst seed's ring against the nominal (%); its bank margin below 4.0 / above 5.0 GHz (%) |  | -3.04; 34.5 / 17.6 | -2.94; 55.3 / 6.5 | -1.47; 30.5 / 2.0 | -3.49; 33.8 / 33.3 | -1.84; 6.3 / 27.1 | vco |
| static phase error, worst of nominal and 10 seeds (ps) | <= 15 | 7.8 | 10.3 | 10.8 | 7.2 | 7.1 | pump |
| reference spur (dBc) | <= -30 | -57.0 | -57.5 | -60.0 | -52.0 | -54.2 | pump, with the ring's Kvp and Kvi |
| vcm shift under the force at trim 31 (mV); PFD reset (ps) |  | 1.32; 32.7 | 0.97; 35.4 | 1.42; 37.1 | 0.18; 29.1 | 0.50; 30.0 | pump |
| duty cycle at 5.0 GHz, nominal and 10 seeds (%) | 47-53 | 49.4-51.5 | 48.2-49.9 | 49.5-51.7 | 49.3-51.5 | 49.8-52.1 | buffer |
| divider: highest / lowest input divided right, N = 16-20 (GHz) | >= 6.5 / <= 2.5 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | divider |
| the same with the CML cell's wire loads doubled (GHz) | >= 6.0 / <= 2.5 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | divider |
| CML cell power at 5.0 GHz (mW) |  | 0.36 | 0.24 | 0.32 | 0.43 | 0.58 | divider |
| closed-loop bandwidth after trim, N = 16 and 20 (MHz) | 6-12 | 8.24-8.27 | 8.28-8.30 | 8.24-8.41 | 8.29-8.34 | 8.46-8.67 | model |
| peaking after trim, worse N (dB) | <= 1.5 | 0.83 | 0.62 | 0.67 | 1.06 | 1.08 | model |
| trim code chosen, N = 16 / 20 |  | 9 / 18 | 16 / 27 | 9 / 22 | 10 / 18 | 3 / 10 | model |
| random jitter 100 kHz-100 MHz (ps rms, estimate) | <= 5 | 2.16 | 2.23 | 2.15 | 2.01 | 2.22 | model and noise budget |
| reference cycles to flag a 0.5 % error; flags on a locked loop | <= 1024; 0 | 352; 0 | 352; 0 | 352; 0 | 352; 0 | 352; 0 | model (logic on the real-number models) |
| vcm; window taps vwlo / vwhi (V) |  | 0.352; 0.245 / 0.455 | 0.334; 0.233 / 0.432 | 0.335; 0.233 / 0.432 | 0.369; 0.257 / 0.478 | 0.369; 0.257 / 0.478 | model, fagus_vref's operating point |
| pumps' down/up current ratio, proportional / integral |  | 1.0028 / 1.0018 | 1.0010 / 1.0007 | 1.0053 / 1.0060 | 1.0025 / 1.0014 | 1.0070 / 1.0082 | model, pump sweep at trim 16 |
| sampler offset (ps) |  | 6.8 | 6.9 | 10.8 | 4.7 | 6.8 | model, sampler run |
| band for 4.0 GHz; Kvi, Kvp (GHz/V) |  | 5; 2.50, 8.53 | 9; 2.21, 8.43 | 7; 1.81, 6.41 | 4; 2.91, 10.20 | 0; 2.59, 8.71 | model, ring trial |
| ring drift in the 5.0 GHz band at its lock vi (ppm/C) |  | +137 | -438 | -51 | +267 | +519 | model, ring at two temperatures 30 C apart |
| divider at the model's lowest / highest count frequency (GHz, N), divides right; delay (ps) |  | 2.8 (16) / 5.7 (20), yes; 101 | 1.9 (16) / 5.7 (20), yes; 123 | 2.9 (16) / 5.7 (20), yes; 133 | 2.9 (16) / 5.8 (20), yes; 78 | 3.7 (16) / 5.8 (20), yes; 87 | model, transistor divider |
| model assertions fired, N = 16 and 20, and divider miscounts | 0 | 0 | 0 | 0 | 0 | 0 | model |
| lock: largest phase error, last 25 reference cycles (ps) | <= 20 | 0.27 | 1.87 | 3.51 | 0.85 | 1.00 | loop, settling run |
| settled phase offset, mean of the last 25 cycles (ps) |  | -0.25 | -1.75 | 3.39 | -0.84 | 0.87 | loop, settling run |
| reference cycles run until settled |  | 173 | 198 | 223 | 173 | 148 | loop, settling run |
| reference cycles whose ring-period count is not N (of 11) | 0 | 0 | 0 | 0 | 0 | 0 | loop, check run |
| first correction shrinks the error | 1 | 1 | 1 | 1 | 1 | 1 | loop, check run |
| vp / vi moves against Ip/Cp / Ii/Ci | 0.8-1.2 | 0.95 / 0.99 | 0.96 / 0.97 | 0.95 / 0.97 | 0.94 / 0.97 | 0.94 / 0.91 | loop, check run |
| supply power in lock at 5.0 GHz (mW) | <= 16 (tt) | 2.24 | 1.66 | 1.81 | 2.99 | 3.30 | loop, check run |
| model against transistors, phase-step response (%) | <= 20 | 11.7 | 14.5 | 10.0 | 6.1 | 5.3 | loop, check run against the model |
| the same against the settling run (%) |  | 1.2 | 2.5 | 2.4 | 2.7 | 2.4 | loop, settling run against the model |
| band for 5.0 GHz; Kvi, Kvp (GHz/V) |  | 10; 2.15, 7.44 | 14; 2.03, 7.53 | 15; 1.46, 5.03 | 8; 2.62, 9.31 | 6; 2.11, 7.26 | loop, ring runs |
| bias start from a dead supply, worst of three starts (ns) | <= 100 | 37.7 | 57.3 | 52.5 | 27.6 | 25.9 | bias |
| routed logic: worst setup / hold slack over the slow and fast library corners (ns) | >= 0 / >= 0 | 1.020 / 0.019 | | | | | flow, one layout |
| routed logic: DRC violations, antenna and unrouted nets | 0 | 0 | | | | | flow, one layout |

The bias row's figures per corner come from the same CI run's values (spec/values.csv of its report).

The bias draws about 0.5 mW at tt, five times the plan's 0.1 mW: its bank diode is as dense as the
ring's bank devices (96 fins, about 0.5 mA), so that the ring's frequency spreads 0.74-1.57 % sigma over
the ten seeds at every corner (5.9 % at ss_cold before). The loop's supply power at tt rose from 1.85
to 2.17 mW with it, and to 2.24 mW with the bank's triode device. The CML 2/3 cell now steers one tail current in each latch between its sampling
and hold pairs; at 5.0 GHz it draws 0.36 mW at tt (0.50 before).

The divider bench searches each limit by a fixed count of trials (one at 7.0 GHz and one at 2.0 GHz,
then at most two steps down and one up while they fail), so 7.0 reads "7.0 GHz or more" and 2.0
"2.0 GHz or less". Where no frequency tried divides right it prints fmax one step below and fmin one
step above every frequency tried, so both rows fail.

The buffer bench tries the oscillator bench's higher start first (every stage's outputs held equal at
0.8 vdd for the operating point, then released in reset), and a sample fails the bench at its
eleventh run with no operating point; with it every sample at ff_cold has its own state (before, seed
4 found none and the bench ran into its time-out).

Both pumps are cascoded: each source and sink sits under a cascode on its own gate line, held by a
local diode fed with 10 uA (fagus_cp_p) or 20 uA (fagus_cp_i) from nb and pb, and the sources,
mirrors and reference diodes are sized in fins for the up/down match. In the CI run above the
up/down spread over the ten seeds is 2.9-6.4 % sigma per pump, and each pump's current changes by
at most 2.4 % over its window (ss_hot, fagus_cp_p) and under 1 % elsewhere. A first version on
one-fin gate lines put extra charge on vi in the loop's check run (doc/failures.md).

The detector's two inputs are alike, and the pump and loop benches drive ref_in through a CMOS
buffer of the size of the divider's fb buffer from a 30 ps source edge, so that both inputs see the
same kind of edge. You should drive ref_in the same way: a slower reference edge delays the ref side
against fb and adds that delay to the static phase error. Static phase reads 7.1-10.8 ps in the CI
run above, of which the nominal die's is 2.5-7.7 ps, the pumps' own switching charge (a skewed ref
input had hidden it; doc/failures.md).

`make crossings` ran each block's shortest bench at the four crossings of the ranges that no corner
holds (doc/crossings.md, runs of 22 December on a98670f and 48f5192), and every block meets every row
there. Two changes made that so. A triode device in series with the CTAT resistor of fagus_bias lets
the bank current follow rscale about as weakly as the vi swing, so the bank reaches 5.37 GHz with
fast devices and slow passives (4.87 GHz before) and the least overlap with slow devices and fast
passives is 3.46 % (2.71 % before). The decks at ss_cold with the high supply that found no operating
point do have one: the bias alone and the rest with the bias's outputs held each converge, and a
split start that gives both points together as the nodeset reaches it (doc/failures.md, crossings).

Five faults are planted, each a patch applied to a copy, and the CI run caught all five:
tests/faults/logic_relock_clear.patch fails three logic cases; tests/faults/lf_integral_cap.patch (Ci
written 0.5 pF) moves the model's peaking to 3.62-5.26 dB at every corner (the model's assertions fire
too, and model_assertions fails; the pump bench's spur does not see this fault, since vp's ripple
sets it); tests/faults/cml_delay_load.patch
(the CML cell's delay-latch loads written 47k for 4.7k) leaves no odd N dividing right at any
frequency tried, so the divider bench prints fmin 7.5 and fmax 1.5 GHz at every corner and div_fmin
fails; tests/faults/cml_latch_caps.patch (the delay and swallow latches' load capacitors written 20f
for 1f) leaves the divider dividing right at 2.0 GHz, and div_fmax reads 6.0 GHz at tt and 2.0 GHz at
ss_cold and ss_hot (7.0 GHz at ff_cold and ff_hot, where it is not caught). Both CML patches were
rewritten for the steered-latch sheet, where the earlier ones no longer applied.
tests/faults/flow_fb_period_ns.patch, a slip in the logic's layout set-up, writes fb's period 2.0 in
the SDC, which is in ps; the flow then times fb's counter and the Gray bus against 2 ps, and the
routed logic's worst setup slack reads -0.943 ns, so slack_setup fails.

The logic bench (cocotb on Icarus, no transistor corner) ran 21 cases with no failure, no listed
miss and no unknown output after reset. Its corners case runs at N = 16 and 20 and its drift case
moves the die 60 C after lock, each on tests/cases/rnm_CORNER.txt, which `make rnm-cases` wrote from
the model bench's runs at every corner on 0964cc8 (23 December); on the measured drift (+137 ppm/C at
tt, -438 at ss_cold, -51 at ss_hot, +267 at ff_cold, +519 at ff_hot) the loop stays locked with vi
inside its window at every corner.

What is not met, in short (signoff/pending has each row and its reason): at ss_cold and ff_hot the
bands' spans fall short of DR-5's half step plus the measured drift of a 60 C change, by 0.8 and 1.4 %;
Ip/Ii spreads 11-20 % sigma over the seeds; the whole transistor core has no DC operating point of
its own at tt (the check run starts from its settled state in reset instead); CI took 40, 42 and 45
minutes (2409, 2539 and 2710 s) in its last three clean-clone runs, against the 45 asked, and about
286-314 CPU minutes against the 200 asked; the datasheet is not written yet.

### The loop at N = 20

The loop bench runs the ring runs, the block runs, the settling run and the check run at each
corner (see The benches). In the CI run above the check run started at the ring runs' lock vi beside
the settling run; the first fb edge came 15.43-16.32 ring periods after the release (N - 5 = 15 is
the bench's aim), so the first error was 254-430 ps. vp and vi moved 0.91-0.99 times Ip/Cp and Ii/Ci
over the ten cycles with the cascoded pumps; in the same bench's run at tt on the pumps' branch
(22 December, the same figures as the CI run) each cycle's move was within
6 % of its pump's current times that cycle's net pulse.

CI took 45 minutes and 10 s (2710 s) in that run: 30 minutes of spec benches (1780 s), then 15
minutes of faults (908 s), with about 314 CPU minutes (309 of them in the benches). The flow bench
took 14.5 CPU minutes on its two threads, and the flow's fault 15.4. A few minutes of that run's spec
phase shared the machine with one more detailed route on two threads, outside CI. Every bench took
30-40 % less CPU than in the run on 955a2c1 (3297 s, 418 CPU minutes), with the same figures, so the
machine's speed, more than the work, sets the time. Each bench's CPU minutes a corner in the run on
4a1426e (the divider's for cmlwire 1 + 2):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| loop | 12.0 | 15.4 | 15.4 | 17.6 | 10.6 |
| model | 6.5 | 7.5 | 6.1 | 7.8 | 5.5 |
| vco | 3.7 | 4.4 | 3.4 | 4.5 | 3.6 |
| pump | 3.0 | 3.4 | 3.2 | 4.4 | 3.1 |
| buffer | 2.1 | 2.8 | 1.6 | 2.8 | 1.7 |
| divider | 3.4 + 3.5 | 5.1 + 5.1 | 3.6 + 3.5 | 9.8 + 10.1 | 3.4 + 3.2 |

The flow bench (one run, no corner) took 14.5 and the logic bench 2.6 CPU minutes. The five faults
took 11.0 (cml_delay_load), 24.2 (cml_latch_caps), 36.0 (lf_integral_cap), 2.3 (logic_relock_clear)
and 15.4 (flow_fb_period_ns) CPU minutes. The model bench measures the model's parameters at its
corner, and the divider bench runs the ring for its source levels. The oscillator bench's first step
is 2.8 ps, so the top of the bank at ff_cold (6.83 GHz) does not send its sweep again at 2 ps. The
loop bench's settling run needs 600-900 ns at a 5 ps step and is the longest single chain. Every
larger step tried collapsed, and a step held fine only near the reference edges by breakpoints cost
more (doc/failures.md, CI time). The clean-clone run on af00e27 took 2539 s (1693 s of spec benches,
822 s of faults) and about 301 CPU minutes, of which 217 in the spec benches and 79 in the faults,
with the same figures, and the run on 603c7ea 2409 s (1595 s and 793 s) and about 286 CPU minutes (205
in the spec benches, 76 in the faults; the flow 13.5 and its fault 13.4). The CI time is on the
pending list (ci_time).

### The loop at N = 16

`make loop-n16` runs the loop bench at N = 16 (4.0 GHz) at every corner; no row reads it. The
figures below come from that target's run of 22 December 2026 on commit eea21f3 (the pumps
cascoded, the matched bias, the steered CML cell; all five corners at once, 16.5 minutes of wall
and 89 CPU minutes), each schematic. Every loop row's figure is met at every corner. It was not
run again after the bank's triode device and the detector's alike inputs.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band for 4.0 GHz; Kvi, Kvp (GHz/V) | 5; 2.52, 8.60 | 9; 2.45, 8.47 | 6; 1.87, 6.45 | 4; 3.00, 10.26 | 0; 2.58, 8.82 |
| reference cycles run until settled | 198 | 198 | 198 | 173 | 148 |
| largest phase error, last 25 cycles (ps) | 0.52 | 2.52 | 1.13 | 2.18 | 1.07 |
| settled phase offset (ps) | -0.48 | -2.35 | 1.03 | -2.13 | -0.92 |
| ring periods from the release to the first fb edge; first error (ps) | 12.00; 428 | 12.16; 479 | 12.16; 473 | 11.85; 391 | 11.85; 380 |
| cycles whose count is not 16 (of 11); first correction right | 0; 1 | 0; 1 | 0; 1 | 0; 1 | 0; 1 |
| vp / vi moves against Ip/Cp / Ii/Ci | 0.95 / 0.99 | 0.96 / 0.98 | 0.95 / 0.98 | 0.95 / 0.99 | 0.94 / 0.90 |
| power (mW) | 2.04 | 1.49 | 1.66 | 2.71 | 3.15 |
| model against the check run; against the settling run (%) | 4.8; 3.0 | 9.7; 4.1 | 4.4; 1.9 | 4.6; 3.2 | 3.1; 2.0 |
| CPU (minutes) | 16.2 | 18.6 | 18.0 | 23.5 | 12.6 |

doc/cml_wire.md (`make cml-wire`) gives each margin of the CML cell at both wire loads at every
corner, for the cell before the steered latches; it has not been run on the steered cell, nor since
its bench, like the divider bench, takes its source levels from a ring run at the corner. In the CI
run above the divider divides right at 7.0 and 2.0 GHz at both wire loads at every corner.

doc/lock_tt.png, drawn by bench/plot_lock.py from the tt settling run of the CI run above (174
reference cycles), shows vp, vi and the phase error of each reference cycle. doc/phase_noise_tt.png shows the estimated phase noise by source at tt.

### The benches

Every bench is a command bench that `signoff` runs at each corner with the corner's header and the
listed cells' netlist; each prints its figures and fails on any failed simulation.

| bench | what it runs | figures the rows read |
|---|---|---|
| vco | the ring with its real loads (buffer into 20 fF, the CML cell, the reset retiming), real bias and vcm; one transient over the 16 bands, vi low, at the hold level and high in each; a start from outp = outn with rst low; a band change 7 to 8; ten mismatch seeds, each from its own operating point, in the 5.0 GHz band at the hold level, band 15 with vi high and band 0 with vi low | fmin_ghz, fmax_ghz, overlap_pct (also hold_low_ghz, hold_high_ghz, span_below_pct_min, span_above_pct_min, start_ns, band_settle_ns, ring_spread_pct, ring_seed_worst_pct, worst_seed_margin_low_pct, worst_seed_margin_high_pct) |
| pump | PFD, both pumps, filter, vref and bias at fixed fb offsets with vi held at its lock level, nominal and 10 mismatch seeds; Kvp and Kvi from its own ring runs; Rp, Cp and Ci from its own AC run of fagus_lf | static_phase_ps, spur_dbc (also vcm_shift_mv, reset_width_ps) |
| buffer | the ring tuned to 5.0 GHz into the buffer and 20 fF, nominal and 10 mismatch seeds, each on its own operating point and retuned to 5.0 GHz | duty_pct (the farthest from 50 %) |
| divider | the ring's own swing at the corner (one run through bands 0, 5, 10 and 15), then the whole chain from a ring-like differential source at that swing, interpolated to each trial's frequency, through 300 ohm, N = 16 to 20, a ladder of frequencies; again with cmlwire = 2 | fmax_ghz, fmin_ghz |
| model | the ring runs (all 16 bands, gains in the N = 20 and N = 16 bands, the lock point at the corner's temperature and 30 C toward the middle of the range), the pumps' currents over the trim codes, the filter's impedances, the PFD's reset pulse, fagus_vref's operating point and the sampler's offset at the corner; then the loop model after the calibration's trim at N = 16 and 20, the jitter estimate, and fagus_ctrl on the real-number models from reset, with the transistor divider run at the lowest and highest frequencies the model's divider counts at; model_violations counts the fired model assertions and the miscounts | bw_mhz, peaking_db, jitter_ps, detect_cycles, false_flags, model_violations (the project's row model_assertions; also the model's parameters: vcm_v, vwlo_v, vwhi_v, cp_dn_ratio, cp_i_dn_ratio, sampler_offset_ps, kvi_n16_ghz_per_v, kvp_n16_ghz_per_v, drift_ppm_per_c, div_fmin_ghz, div_fmax_ghz, div_delay_ps) |
| loop | as model (without the jitter estimate and the logic), then the force run, the settling run, the ten-cycle transistor check run, and the model's phase-step response against the check run's | residual_ps, count_errors, sign_ok, power_mw, step_error_pct |
| logic | fagus_ctrl in cocotb on Icarus around the real-number models, 21 cases with a reset test among them; a failed case listed in tests/cases/logic_misses.txt, with its pending row, counts as a miss, and a listed case that passes as a failure | failures, cases, x_outputs (also misses) |
| bias | the bias from a 10 ns ramp, a 1 ms ramp and a steady supply | start_ns |
| flow | fagus_ctrl through the stock OpenROAD flow (flow/run.sh), then the routed design's reports: worst slack by corner, the router's DRC report, antenna and unrouted nets, check_setup, the tree's skew and the size; a missing report or an unread line fails it | setup_slack_ns, hold_slack_ns, violations (also their per-corner forms, untimed, cells, cell_area_um2, core_area_um2, utilisation_pct, skew_ref_clk_ps, skew_fb_ps) |

Mismatch is a threshold offset (delvtrand) of 20 mV / sqrt(nfin) sigma on every transistor simulated,
over the fixed seeds 1 to 10 (bench/mismatch.py).

The loop bench uses the specification's two-run form, because the whole transistor loop took 40
minutes at tt (`make loop-full`), over the specification's 30 minutes a corner:

- ring runs: the ring with its real loads on the real bias (bias_fast = 0) and vcm. They find the
  band nearest N times 250 MHz at vi = vcm by halves (the model bench sweeps all 16 bands, in four
  runs at once), then step vi and vp in two runs to find the vi for lock and measure Kvi and Kvp.
  Beside the second, the loop bench runs the ring at the same point with the capacitive shunt of
  its core runs, whose effect it prints (`cshunt_ring_pct`) and takes out of the check run's vi.
  Every ring deck after a sample's first tries the start that got the first through before the
  others, since the starts before it found no operating point there either.
- force run: the calibration force at Ip/4, up then down, with the loop open and vi held.
- settling run: every block transistors except the ring and divider, which are a behavioural
  oscillator-divider fitted to the ring runs at that corner, from the preset band and vi with the first
  fb edge 200 ps late. It goes on by 25-cycle chunks until the means of the last two 25-cycle windows
  of the phase error agree within 0.5 ps (at most 400 cycles, where the bench fails). residual_ps is
  the largest error of the last window and settled_offset_ps its mean, the loop's settled phase
  offset (the pump bench's static_phase_ps is the detector and pumps' own offset).
- core state in reset: the whole transistor core held in reset with vi at its lock level, from the
  ring's and the pumps' own operating points, in three runs until every node has settled (within
  2 mV over the last 10 ns; `reset_drift_mv`).
- check run: the whole transistor core for ten reference cycles from that settled state, with vi at
  the ring runs' lock level (`check_vi_v`; made again at the settling run's lock level where the two
  differ by more than 2 mV) and the divider released so that the first fb edge comes about 200 ps
  late or more. It runs beside the settling run. The bench fails when vp's or vi's move per second of
  net up pulse differs by more than 20 % from Ip/Cp or Ii/Ci measured by its own block runs
  (`vp_move_ratio`, `vi_move_ratio`), counted from 1 ns after the pumps turn on.

The whole core's own DC operating point is not found at tt from any start or solver setting (the
core without the vi window's low comparator, or without the integral pump, converges), so the check
run starts from the settled state with initial conditions (uic). ngspice cannot preset the devices'
internal drain and source nodes: they start at 0 V and kick the pump mirrors for about 2 ns, long
before the pumps turn on at 7 ns (doc/failures.md; pending row core_operating_point).

The release and preset follow the divide ratio, `--ndiv` (16 to 20): the release is N - 5 ring periods
ahead of the first fb edge (with the steered CML cell the first fb edge came 15.4-16.3 ring periods
after the release at N = 20 in the CI run), and the count is held against N. CI runs N = 20; `make loop-n16` runs the
same bench at N = 16 (4.0 GHz) at every corner.

No deck has a DC shunt. The settling and check runs put 0.1 fF on every node (`.option cshunt`),
which moves no DC point; its effect on the ring is printed (`cshunt_ring_pct`). Where a run's
operating point fails, the bench tries the next start (bench/spice.py): the codes as they are, the
operating point of the ring in reset as a nodeset, the ring's reset state and the bias as a nodeset,
the band bits held at band 0 until the ring leaves reset, the ring's own reset operating point as
initial conditions (ring decks only), and the codes as they are with KLU's pivoting or a smaller gmin.
Where a run's step collapses after its operating point, it goes on at the next finer maximum step
from the same start. A mismatch seed's reset point is solved from the seed's own netlist, with the
nominal die's as a nodeset at most. The benches that simulate the ring (vco, pump, buffer) share the
runner, and every bench runs its independent ngspice runs at once, each on one thread, and prints
each run's own CPU time.

`make loop-full` runs the whole transistor loop at tt for 80 reference cycles in place of the two runs
(bench loop_full, which no row reads) and draws doc/lock_full_tt.png. Its last run (on the blocks
before this release's ring, buffer, PFD and integral pump) took 40 minutes; every one of its 81
reference cycles counted exactly 20 ring periods and over the last 25 the largest error was 7.8 ps.

### Jitter and phase noise

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so the jitter
figure is an estimate. model/noise.py takes the ring's impulse sensitivity from 48 charge kicks in one
transient, the ring's device noise from .noise at 24 bias points along its cycle, and the pumps, Rp,
the bias line (through the ring's measured df/dnbank) and the vcm buffer from .noise; the divider,
buffer and PFD are a stated 0.5 ps and the reference a stated -150 dBc/Hz floor. Each source goes
through the loop model after trim and is integrated from 100 kHz to 100 MHz. doc/phase_noise_tt.png
(`make noise-plot`) shows the phase noise by source at tt.

## Logic

rtl/fagus_ctrl.sv (with five small blocks in rtl/) is synthesisable SystemVerilog clocked by the
reference. After reset it holds osc_rst and bias_fast for BIAS_WAIT (25 us), searches the bands from
0 upward with the loop open (32 cycles to settle, a 256-cycle count each), calibrates the loop gain by
forcing the proportional pump at Ip/4 up and then down and counting fb (trim searched upward from code
0 at W = 1024 against CAL_TARGET, then measured once at W = 4096 into CAL_MEAS), closes the loop on a
retimed divider release, and declares lock when D = #fb - #ref has not changed over 1024 cycles and vi
is inside its window. In LOCKED the frequency monitor (armed on entry, its history cleared) flags a
change of D of FMON_THR or more over FMON_WIN cycles; a flag, or vi held at a window edge, drops lock and
restarts the search, at most three times before FAIL, and the count of relocks clears once LOCKED has
held for 2^16 cycles. The phase monitor integrates the sampler's early bit over PMON_WIN into PMON_ACC
and is reported only. Writes out of range (ndiv outside 16-20, a window of 0, a phase window above
32767) are refused and flagged in STATUS. With enable low the sequencer stays in RESET with every
flag, the relock count and the loss cause cleared, so the next enable starts afresh.

| address | register | contents |
|---|---|---|
| 0 | CTRL | [0] enable, [1] restart (clears FAIL and the relock count), [12:8] ndiv (reset 20) |
| 1 | STATUS | [3:0] state, [4] locked, [5] band_fail, [6] cal_fail, [7] fail, [9:8] relocks, [10] refused write (write 1 to clear), [13:11] cause of the last loss |
| 2, 3 | BAND, TRIM | the band and trim in use (read only) |
| 4 | CAL_TARGET | 84; 0 or 1024 and above refused |
| 5 | CAL_MEAS | the count difference at W = 4096, signed |
| 6, 7 | FMON_WIN, FMON_THR | 512 and 2; 0 refused, and a window that is not a multiple of 8 |
| 8 | FMON_DELTA | the last change of D |
| 9, 10 | PMON_WIN, PMON_ACC | 1024, 0 and above 32767 refused; the signed sum of the early bit |

model/rnm/ holds a real-number model of each analog block, with assertions on the compliance windows,
band changes with the loop closed, the up/dn overlap and the divider's input range; tb/ is the cocotb
bench that closes the loop around them (`make logic`).

### Layout of the logic

fagus_ctrl goes through the stock OpenROAD flow scripts on the asap7 platform (RVT cells) by one
script, flow/run.sh, with flow/config.mk and the SDC flow/fagus_ctrl.sdc, in ps and fF. Yosys
reads the SystemVerilog with read_slang and synthesises at the slow library corner (CORNER = WC).
Placement, the clock tree, routing and timing repair then work at the slow and fast corners at once
(CORNERS = slow fast, the WC and BC NLDM libraries), with a 5 % derate on cells and nets, early and
late, in the SDC and hold repaired to a 20 ps margin. The port delays count from the mean clock
arrival at the registers, so the flow reads the SDC again once the tree is built and repairs timing
after that (SKIP_CTS_REPAIR_TIMING = 1, flow/post_cts.tcl). OpenROAD runs on two threads, so that the
flow shares CI's cores with the ngspice benches. flow/report.tcl then loads the routed database with
its extracted parasitics at both corners and writes the flow bench's reports.

The SDC has two clocks. ref_clk is the 250 MHz reference (4000 ps). fb is the divider's output,
which the band search runs at the bank's frequency over N: at most 6.83 GHz / 16 (ff_cold) and below
the divider's 7.0 GHz / 16 = 438 MHz, so it is timed at 500 MHz (2000 ps). The Gray count of
fagus_fb_counter crosses from fb to the falling reference edge. Only one bit changes per fb edge, so
the bus is bounded by one fb period with its clock latency set aside (`set_max_delay
-ignore_clock_latency`) and has no hold check. The reset into fb's own reset synchroniser is bounded
the same way. The falling-to-rising half-cycle path from the sample to the resolved count and the
first flops of the synchronisers on early, vi_lo and vi_hi are timed as ordinary ref_clk paths. The
analog core's outputs change at most once a reference cycle and enter the synchronisers, and the
band, trim, p and the pump controls settle before the loop acts on them, so every port of the analog
core and of the register bus has half a reference period as its input or output delay, and 0 as its
least.

In the clean-clone CI run on 4a1426e (23 December 2026; 14.5 CPU minutes), the routed fagus_ctrl
has the figures below. The flow bench's run alone (`make flow` on 3e5c83b the same day, 7.9 minutes
of wall on an idle machine) gave the same figures.

| figure | slow corner | fast corner |
|---|---|---|
| worst setup slack (ns) | 1.020 | 1.526 |
| worst hold slack (ns) | 0.056 | 0.019 |

| figure | value |
|---|---|
| cells (without fill and tap cells; 609 of them tie cells on the flip-flops' set pins) | 4527 |
| cell area; core area (um2); utilisation | 577.5; 1166.5; 49.5 % |
| die (um) | 38.4 x 38.4 |
| detailed router's DRC violations; antenna nets; unrouted nets | 0; 0; 0 |
| clock tree skew, ref_clk / fb, latency difference after CRPR (ps) | 56.7 / 22.2 |
| lines of check_setup (unconstrained endpoints, unclocked registers, loops) | 0 |
| logic power at the slow / fast corner (mW, estimate: OpenSTA's default activity, fb at its timed 500 MHz) | 0.30 / 0.48 |

The ref_clk skew is that between a rising-edge register and a falling-edge sample register, so it
holds the clock's inversion. The worst setup path is in fb's counter at the slow corner (its 16-bit
increment); the worst hold path, at the fast corner, ends 0.8 ps short of the 20 ps hold margin
after the routing's changes. Synthesis merges the top bits of the binary and Gray counts, which are equal. The fast and
slow libraries differ in a few timing groups of the XOR and half-adder cells, which OpenSTA warns of
at each read. doc/layout_ctrl.png (`make layout-plot`, flow/plot_layout.py with KLayout's Python
module) draws the routed design's metals from the CI run's GDS: M1 grey, M2 blue, M3 green, M4 orange,
M5 red, M6 purple and M7 yellow.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the divider's schematics, runs the closed-loop bench at the typical corner, and draws doc/lock_tt.png from its settling run |
| `make commit-netlists` | netlists the divider's schematics and copies the netlists into ip/netlist/, to be committed with a change of a sheet |
| `make model` | the model bench at the typical corner |
| `make rnm-cases` | the model bench at every corner, and tests/cases/rnm_CORNER.txt (the logic bench's parameter files) from its runs by model/rnm_cases.py |
| `make logic` | the logic bench (cocotb on Icarus) |
| `make flow` | fagus_ctrl through the stock OpenROAD flow, and the routed design's figures (the flow bench) |
| `make layout-plot` | doc/layout_ctrl.png from the flow bench's GDS |
| `make noise-plot` | the jitter estimate at the typical corner and doc/phase_noise_tt.png |
| `make loop-full` | the whole transistor loop at the typical corner for 80 reference cycles (about 40 minutes) |
| `make cml-wire` | the divider and the CML cell's margin bench at every corner with cmlwire = 1 and 2, and doc/cml_wire.md |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature, process and passive ranges that no corner holds, and doc/crossings.md |
| `make test` | the Python tests and the whole sign-off, `signoff run signoff/fagus.toml`, at every corner, then signoff/pending |

While designing, `signoff sim signoff/fagus.toml BENCH --corner CORNER` runs one bench at one corner
(benches: vco, pump, buffer, divider, bias, model, loop, logic, flow, and cml_wire, which no row
reads).

## Tools

The project needs ngspice (with OSDI), xschem, Icarus Verilog, Python 3 with numpy, scipy, pytest,
matplotlib and cocotb, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`
with Yosys (read_slang), OpenROAD and KLayout (its Python module in `$PYTHON_EXE` for the layout
plot), and `signoff`, the sign-off command installed on
the machine. `signoff run` judges every row of the specification at every corner and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list (signoff/pending), which `make test` prints. `.ci/run` installs the Python packages and
calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ip/xschem/ holds the divider's leaf cells, drawn in xschem (the CML 2/3 cell, the CML-to-CMOS converter and the CMOS 2/3 cell), which the build netlists; ip/netlist/ holds those netlists as xschem wrote them (`make commit-netlists`), which signoff's rebuilt check holds equal to the ones just built |
| rtl/ | fagus_ctrl and its blocks (SystemVerilog) |
| model/ | the loop equations (loop.py), the jitter estimate (noise.py), the real-number models (rnm/) and their runner for the model bench |
| bench/ | the command benches, the bias deck, the block measurements, the measurement module, bench-only behavioural models |
| tb/ | the cocotb logic bench |
| flow/ | the logic's flow: config.mk, the SDC, the flow script (run.sh), its hooks and the layout plot's script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurement and model code; cases/ (model parameter files, written by `make rnm-cases`; the router's DRC report of one stopped route, which the flow bench's reader is tested on), faults/ (planted faults) |
| doc/ | the review table (design_review.rst), the design failures (failures.md), plots |
