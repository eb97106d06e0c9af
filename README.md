# FAGUS

FAGUS is a 4.0-5.0 GHz integer-N transmit clock PLL for the serializer of a short-reach serial link,
on the ASAP7 FinFET predictive models at 0.7 V +/- 5 % from -40 to 125 C. A 250 MHz reference is
multiplied by N = 16 to 20. The loop is a dual-path charge-pump PLL: a proportional pump drives an RC
node (vp) and an integral pump drives a large capacitor (vi), and the two paths meet in the tail of a
three-stage pseudo-differential current-starved ring with a 4-bit switched band bank. The feedback
divider is a chain of four 2/3 cells whose first cell is CML with an AC-coupled, self-biased input.
A CMOS buffer drives the serializer's 20 fF clock load. The control logic (fagus_ctrl) starts the loop,
searches the band, calibrates the loop gain with the forced pump, and watches lock with a frequency
monitor and a phase monitor.

```
 ref_in ─► PFD ─up/dn─► CP_P (trim, force at Ip/4) ─► vp: Rp to vcm ∥ Cp ───┐
 250 MHz    ▲   └─────► CP_I (same trim, Ii = Ip/2.5) ─► vi: Ci; hold: vcm ──┤──► VIWIN ─► vi_lo, vi_hi
            │ fb                                                           ▼
            └── DIV: CML 2/3 ─ c2s ─ 2/3 x3 (rst, p[3:0]) ◄── outp/outn ── RING (band[3:0], rst) ─► BUF ─► clk_out
 SAMPLER (ref samples fb) ─► early ─► fagus_ctrl ─► band trim p pump_en frc_up frc_dn hold osc_rst div_rst bias_fast
 BIAS: beta multiplier ─► pump, CML and temperature-flat bank lines       VREF: vcm follower, window taps
```

## Results

Every figure here comes from the schematic (transistor level; nothing analog is drawn on ASAP7),
except the loop bandwidth, peaking, jitter and monitor figures, which come from the model on block
figures measured at the same corner, and the jitter, which is an estimate. The table below is from
the clean-clone CI run of 21 December 2026 on commit 9c3df6b (`bash .ci/run` in a fresh clone with an
empty HOME; every bench at every corner; 5246 s), whose verdict was SIGNOFF OPEN (24 of 29 rows met,
every row not met on the pending list, three of the four planted faults caught). Its loop rows rest
on a check run that started half-built (CR-1) and a settling run read inside its tail (CR-2); they
are struck from the table and replaced by the loop bench's figures below ("The loop at N = 20"). The
CPU work of this release moved no other figure beyond run-to-run noise in the runs that made it
(vco, buffer, pump and divider at tt and ss_cold or ff_cold; the model at tt and ss_cold).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| lowest frequency of the bank, vi window (GHz) | <= 4.0 | 2.55 | 1.72 | 2.74 | 2.56 | 3.69 | vco |
| highest frequency of the bank, vi window (GHz) | >= 5.0 | 5.88 | 5.34 | 5.29 | 6.45 | 6.47 | vco |
| least overlap of adjacent bands (%) | >= 3.0 | 4.37 | 4.63 | 3.13 | 5.46 | 3.70 | vco |
| hold-level range, band 0 to 15 (GHz) | | 2.85-5.68 | 2.00-5.13 | 2.97-5.16 | 2.91-6.19 | 3.97-6.30 | vco |
| least span below / above the hold level (%) | | 3.40 / 3.48 | 3.70 / 4.09 | 2.68 / 2.51 | 4.00 / 4.22 | 2.83 / 2.69 | vco |
| start from outp = outn (ns); band change settled (ns) | | 0.41; 0.23 | 0.26; 0.19 | 0.50; 0.24 | 0.36; 0.13 | 0.37; 0.12 | vco |
| static phase error, worst of nominal and 10 seeds (ps) | <= 15 | 7.1 | 10.2 | 10.1 | 6.1 | 6.5 | pump |
| reference spur (dBc) | <= -30 | -59.5 | -61.7 | -65.0 | -55.7 | -58.0 | pump, with the ring's Kvp and Kvi |
| vcm shift under the force at trim 31 (mV); PFD reset (ps) | | 1.31; 32.9 | 0.95; 33.3 | 1.39; 37.0 | 0.18; 29.2 | 0.50; 31.1 | pump |
| duty cycle at 5.0 GHz, nominal and 10 seeds (%) | 47-53 | 49.4-51.5 | | 49.5-51.7 | | 49.8-52.1 | buffer |
| divider: highest / lowest input divided right, N = 16-20 (GHz) | >= 6.5 / <= 2.5 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | divider |
| the same with the CML cell's wire loads doubled (GHz) | >= 6.0 / <= 2.5 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | 7.0 / 2.0 | divider |
| CML cell power at 5.0 GHz (mW) | | 0.50 | 0.38 | 0.39 | 0.67 | 0.72 | divider |
| closed-loop bandwidth after trim, N = 16 and 20 (MHz) | 6-12 | 8.25 | 8.27-8.33 | 8.38-8.44 | 8.37 | 8.26-8.53 | model |
| peaking after trim, worse N (dB) | <= 1.5 | 0.80 | 0.67 | 0.64 | 1.06 | 1.07 | model |
| trim code chosen, N = 16 / 20 | | 12 / 18 | 19 / 27 | 15 / 22 | 12 / 18 | 5 / 10 | model |
| random jitter 100 kHz-100 MHz (ps rms, estimate) | <= 5 | 2.18 | 2.24 | 2.16 | 2.03 | 2.21 | model and noise budget |
| reference cycles to flag a 0.5 % error; flags on a locked loop | <= 1024; 0 | 352; 0 | 352; 0 | 352; 0 | 352; 0 | 352; 0 | model (logic on the real-number models) |
| bias start, worst of three starts (ns) | <= 100 | 47.7 | 64.1 | 72.9 | 31.5 | 34.9 | bias |

The bias figures are from the corner runs of the previous release: the bias is unchanged, and its
deck bench's figures appear only in signoff's own report of a run.

The divider bench searches each limit by a fixed count of trials (one at 7.0 GHz and one at 2.0 GHz,
then at most two steps down and one up while they fail), so 7.0 reads "7.0 GHz or more" and 2.0
"2.0 GHz or less". The duty cycle has no figure at ss_cold, where one mismatch seed moves the ring
about 12 % slow, beyond the bank's top, or at ff_cold, where one seed's frequency depends on the start
its runs got through (signoff/pending). After that run the buffer bench retunes a sample by its own
measured gain once it has two runs in one band; the tt, ss_hot and ff_hot runs on this release read
the same worst duty cycles, and ss_cold and ff_cold still fail as above.

The logic bench (cocotb on Icarus, no transistor corner) ran 18 cases with no failure and no unknown
output after reset. Four faults are planted, each a patch applied to a copy. Three are caught in the
CI run: tests/faults/lf_integral_cap.patch (Ci written 0.5 pF) moves the model's peaking to 4.30 dB at
tt, tests/faults/logic_relock_clear.patch fails two logic cases, and tests/faults/cml_latch_caps.patch
(the CML cell's delay and swallow latches' capacitors written 20f, copied from the bias filter) leaves
the divider dividing right at 2.0 GHz but not at 6.5 GHz, so div_fmax fails at every corner (it reads
2.0 GHz at tt, ss_cold, ss_hot and ff_hot and 6.0 GHz at ff_cold).
tests/faults/cml_delay_load.patch (the CML cell's delay-latch loads written 60k) is a listed miss: at
tt and ff_cold the divider then divides right at 7.0 GHz but not at 2.0 or 2.5 GHz, so div_fmin reads
7.0 GHz. But at ss_hot and ff_hot no frequency tried divides right and the bench ends without a figure,
which signoff does not count as a catch, and at ss_cold 2.0 GHz still divides right.

What is not met, in short (signoff/pending has each row and its reason): the duty cycle at ss_cold,
where one mismatch seed moves the ring beyond the bank's top; the bands below the top ones fall short
of DR-5's half step plus a 60 C drift; the ring's frequency spreads about 12 % under mismatch at
ss_cold; the whole transistor core has no DC operating point of its own at tt (the check run starts
from its settled state in reset instead); the CML cell's first planted fault is not caught at every
corner; at the crossings of the ranges that no corner holds (`make crossings`, doc/crossings.md) the
buffer and pump benches find no operating point for slow, cold devices at the high supply, the bank
tops out at 4.84 GHz for fast devices with slow passives, and for slow devices with fast passives
the least band overlap is 2.37 % and the divider misses 2.0 and 2.5 GHz; the logic's OpenROAD flow,
the layout fault and the datasheet are not built yet. CI took longer than its 45-minute aim (below).

### The loop at N = 20

The loop bench at N = 20, as CI runs it. The figures come from the clean-clone CI run of 21 December
2026 on commit 3735e04 (`bash .ci/run` in a fresh clone, alone on the machine), which had not
finished when this was written; a corner marked "not finished" had not reached that figure. Each
figure is schematic: the lock and offset figures from the settling run, the rest from the check
run.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band; Kvi, Kvp (GHz/V) | 11; 2.15, 7.49 | 14; 2.21, 7.58 | 14; 1.44, 5.08 | 9; 2.57, 9.19 | 6; 2.09, 7.30 |
| reference cycles run until settled | 223 | 223 | 198 | 148 | 148 |
| lock: largest phase error, last 25 cycles (ps), limit 20 | 1.05 | 2.51 | 1.14 | 3.29 | 1.46 |
| settled phase offset (ps) | -0.92 | -2.36 | 0.98 | -3.16 | -1.31 |
| cycles whose count is not N (of 11), limit 0; first correction right, limit 1 | not finished; not finished | not finished; not finished | not finished; not finished | not finished; not finished | 0; 1 |
| vp / vi moves against Ip/Cp / Ii/Ci, within 0.8-1.2 | not finished / not finished | not finished / not finished | not finished / not finished | not finished / not finished | 0.92 / 0.94 |
| vi's kick as the check run starts (mV) | not finished | not finished | not finished | not finished | 0.63 |
| power (mW), limit 16 at tt | not finished | not finished | not finished | not finished | 2.79 |
| model against the check run (%), limit 20; against the settling run (%) | not finished; not finished | not finished; not finished | not finished; not finished | not finished; not finished | 4.6; 2.4 |
| CPU (minutes) | not finished | not finished | not finished | not finished | 26.9 |

The earlier corner runs of the same bench (21 December 2026, commit 01c5d46's loop bench, its check
run at 4 ps then 2 ps), whose settling figures equal the table's digit for digit, gave these check-run
figures: at tt 0 miscounts, sign right, vp/vi moves 0.93/1.00, 1.85 mW, the model within 6.2 % of
the check run and 2.3 % of the settling run; at ss_cold 0, right, 0.94/1.10, 1.37 mW, 17.1 % and
2.8 %; at ff_hot the table's figures.

CI took longer than its 45-minute aim. A loop bench takes 27-40 CPU minutes a corner: the settling
run needs 600-900 ns at a 5 ps step (every larger step collapsed at the first reference edge;
doc/failures.md), and the whole-core check run 6-15 CPU minutes. Signoff starts the five loop
benches first, with the model benches, and the rest as cores free up; the faults follow. In the CI
run on 3735e04 the model benches took 10-13 CPU minutes (tt 12.9, ss_cold 11.7, ss_hot 10.3, ff_hot
9.8) and the pump benches 8-9 (tt 8.1, ss_cold 9.2, ss_hot 7.9); the loop bench at ff_hot took 26.9.
The bench time-outs allow for a machine that holds more ngspice runs than cores.

### The loop at N = 16

`make loop-n16` runs the loop bench at N = 16 (4.0 GHz) at every corner; no row reads it. The
figures below come from runs of that bench one corner at a time (`signoff sim signoff/fagus.toml
loop_n16 --corner C`), each schematic: tt, ss_cold and ff_hot on 21 December 2026 on the loop bench
of commit 80814b4 (whose check run tried 4 ps, then 2 ps), ss_hot and ff_cold on the same day on
commit 09cb7b6 (check run at 4 ps, then 3 ps), while other benches shared the machine.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band for 4.0 GHz; Kvi, Kvp (GHz/V) | 5; 2.51, 8.63 | 9; 2.33, 8.50 | 6; 1.91, 6.50 | 4; 3.00, 10.27 | 0; 2.61, 8.86 |
| reference cycles run until settled | 198 | 198 | 173 | 173 | 148 |
| largest phase error, last 25 cycles (ps) | 0.17 | 3.06 | 1.65 | 2.23 | 0.83 |
| settled phase offset (ps) | -0.12 | -2.91 | 1.49 | -2.18 | -0.68 |
| ring periods from the release to the first fb edge | 11.96 | 12.09 | 12.14 | 11.81 | 11.83 |
| cycles whose count is not 16 (of 11); first correction right | 0; 1 | 0; 1 | 0; 1 | 0; 1 | 0; 1 |
| vp / vi moves against Ip/Cp / Ii/Ci | 0.93 / 1.03 | 0.94 / 1.05 | 0.92 / 0.98 | 0.92 / 1.11 | 0.91 / 0.99 |
| power (mW) | 1.66 | 1.21 | 1.33 | 2.25 | 2.64 |
| model against the check run; against the settling run (%) | 8.4; 2.0 | 11.2; 3.6 | 5.2; 2.3 | 2.0; 2.9 | 10.2; 2.8 |
| CPU (minutes) | 35.5 | 37.6 | 35.7 | 53.6 | 30.2 |

Every loop row's figure is met at N = 16 at every corner. At ff_cold the last stage of the state in
reset collapsed at 50 and 20 ps and ran at 10 ps (481 s of CPU), and the check run collapsed at 4 ps
and ran at 3 ps.

doc/cml_wire.md (`make cml-wire`) gives each margin of the CML cell at both wire loads at every
corner. Doubling the cell's wire loads moves no divider limit that the benches resolve. The cell alone
divides by 2 and 3 from 0.5-1.5 GHz up to at least 20 GHz. Its self-oscillation moves by 1 % or less,
its clock-to-output delay grows by about 2 % (14.5 to 14.8 ps at tt), and its power does not change.

doc/lock_tt.png, drawn by bench/plot_lock.py from a tt settling run, shows vp, vi and the phase error
of each reference cycle. doc/phase_noise_tt.png shows the estimated phase noise by source at tt.

### The benches

Every bench is a command bench that `signoff` runs at each corner with the corner's header and the
listed cells' netlist; each prints its figures and fails on any failed simulation.

| bench | what it runs | figures the rows read |
|---|---|---|
| vco | the ring with its real loads (buffer into 20 fF, the CML cell, the reset retiming), real bias and vcm; one transient over the 16 bands, vi low, at the hold level and high in each; a start from outp = outn with rst low; a band change 7 to 8 | fmin_ghz, fmax_ghz, overlap_pct (also hold_low_ghz, hold_high_ghz, span_below_pct_min, span_above_pct_min, start_ns, band_settle_ns) |
| pump | PFD, both pumps, filter, vref and bias at fixed fb offsets with vi held at its lock level, nominal and 10 mismatch seeds; Kvp and Kvi from its own ring runs | static_phase_ps, spur_dbc (also vcm_shift_mv, reset_width_ps) |
| buffer | the ring tuned to 5.0 GHz into the buffer and 20 fF, nominal and 10 mismatch seeds, each retuned to 5.0 GHz | duty_pct (the farthest from 50 %) |
| divider | the whole chain from a ring-like differential source through 300 ohm, N = 16 to 20, a ladder of frequencies; again with cmlwire = 2 | fmax_ghz, fmin_ghz |
| model | the ring runs, the pumps' currents over the trim codes, the filter's impedances and the PFD's reset pulse at the corner; then the loop model after the calibration's trim at N = 16 and 20, the jitter estimate, and fagus_ctrl on the real-number models from reset | bw_mhz, peaking_db, jitter_ps, detect_cycles, false_flags |
| loop | as model (without the jitter estimate and the logic), then the force run, the settling run, the ten-cycle transistor check run, and the model's phase-step response against the check run's | residual_ps, count_errors, sign_ok, power_mw, step_error_pct |
| logic | fagus_ctrl in cocotb on Icarus around the real-number models, 18 cases and a reset test | failures, cases, x_outputs |
| bias | the bias from a 10 ns ramp, a 1 ms ramp and a steady supply | start_ns |

Mismatch is a threshold offset (delvtrand) of 20 mV / sqrt(nfin) sigma on every transistor simulated,
over the fixed seeds 1 to 10 (bench/mismatch.py).

The loop bench uses the specification's two-run form, because the whole transistor loop took 40
minutes at tt (`make loop-full`), over the specification's 30 minutes a corner:

- ring runs: the ring with its real loads on the real bias (bias_fast = 0) and vcm. They find the
  band nearest N times 250 MHz at vi = vcm by halves (the model bench sweeps all 16 bands, in four
  runs at once), then step vi and vp in two runs to find the vi for lock and measure Kvi and Kvp.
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
  the settling run's lock level and the divider released so that the first fb edge comes about 200
  ps late. The bench fails when vp's or vi's move per second of net up pulse differs by more than
  20 % from Ip/Cp or Ii/Ci measured by its own block runs (`vp_move_ratio`, `vi_move_ratio`).

The whole core's own DC operating point is not found at tt from any start or solver setting (the
core without the vi window's low comparator, or without the integral pump, converges), so the check
run starts from the settled state with initial conditions (uic). ngspice cannot preset the devices'
internal drain and source nodes: they start at 0 V and kick the pump mirrors for about 2 ns, long
before the pumps turn on at 7 ns (doc/failures.md; pending row core_operating_point).

The release and preset follow the divide ratio, `--ndiv` (16 to 20): the release is N - 4 ring periods
ahead of the first fb edge, and the count is held against N. CI runs N = 20; `make loop-n16` runs the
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
and is reported only. Writes out of range (ndiv outside 16-20, a window of 0) are refused and flagged
in STATUS.

| address | register | contents |
|---|---|---|
| 0 | CTRL | [0] enable, [1] restart (clears FAIL and the relock count), [12:8] ndiv (reset 20) |
| 1 | STATUS | [3:0] state, [4] locked, [5] band_fail, [6] cal_fail, [7] fail, [9:8] relocks, [10] refused write (write 1 to clear), [13:11] cause of the last loss |
| 2, 3 | BAND, TRIM | the band and trim in use (read only) |
| 4 | CAL_TARGET | 84; 0 or 1024 and above refused |
| 5 | CAL_MEAS | the count difference at W = 4096, signed |
| 6, 7 | FMON_WIN, FMON_THR | 512 and 2; 0 refused, and a window that is not a multiple of 8 |
| 8 | FMON_DELTA | the last change of D |
| 9, 10 | PMON_WIN, PMON_ACC | 1024; the signed sum of the early bit |

model/rnm/ holds a real-number model of each analog block, with assertions on the compliance windows,
band changes with the loop closed, the up/dn overlap and the divider's input range; tb/ is the cocotb
bench that closes the loop around them (`make logic`).

## Commands

| command | what it does |
|---|---|
| `make` | netlists the divider's schematics, runs the closed-loop bench at the typical corner, and draws doc/lock_tt.png from its settling run |
| `make commit-netlists` | netlists the divider's schematics and copies the netlists into ip/netlist/, to be committed with a change of a sheet |
| `make model` | the model bench at the typical corner |
| `make logic` | the logic bench (cocotb on Icarus) |
| `make noise-plot` | the jitter estimate at the typical corner and doc/phase_noise_tt.png |
| `make loop-full` | the whole transistor loop at the typical corner for 80 reference cycles (about 40 minutes) |
| `make cml-wire` | the divider and the CML cell's margin bench at every corner with cmlwire = 1 and 2, and doc/cml_wire.md |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature, process and passive ranges that no corner holds, and doc/crossings.md |
| `make test` | the Python tests and the whole sign-off, `signoff run signoff/fagus.toml`, at every corner, then signoff/pending |

While designing, `signoff sim signoff/fagus.toml BENCH --corner CORNER` runs one bench at one corner
(benches: vco, pump, buffer, divider, bias, model, loop, logic, and cml_wire, which no row reads).

## Tools

The project needs ngspice (with OSDI), xschem, Icarus Verilog, Python 3 with numpy, scipy, pytest,
matplotlib and cocotb, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurement and model code; cases/ (model parameter files), faults/ (planted faults) |
| doc/ | the review table (design_review.rst), the design failures (failures.md), plots |
