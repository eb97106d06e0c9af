# FAGUS

FAGUS is a 4.0-5.0 GHz integer-N transmit clock PLL for the serializer of a short-reach serial link,
on the ASAP7 FinFET predictive models at 0.7 V +/- 5 % from -40 to 125 C. A 250 MHz reference is
multiplied by N = 16 to 20. The loop is a dual-path charge-pump PLL: a proportional pump drives an RC
node (vp) and an integral pump drives a large capacitor (vi), and the two paths meet in the tail of a
three-stage pseudo-differential current-starved ring with a 4-bit switched band bank. The feedback
divider is a chain of four 2/3 cells whose first cell is CML with an AC-coupled, self-biased input.
A CMOS buffer drives the serializer's 20 fF clock load.

```
 ref_in ─► PFD ─up/dn─► CP_P (trim, force at Ip/4) ─► vp: Rp to vcm ∥ Cp ───┐
 250 MHz    ▲   └─────► CP_I (same trim, Ii = Ip/2.5) ─► vi: Ci; hold: vcm ──┤──► VIWIN ─► vi_lo, vi_hi
            │ fb                                                           ▼
            └── DIV: CML 2/3 ─ c2s ─ 2/3 x3 (rst, p[3:0]) ◄── outp/outn ── RING (band[3:0], rst) ─► BUF ─► clk_out
 SAMPLER (ref samples fb) ─► early
 BIAS: beta multiplier ─► pump, CML and temperature-flat bank lines       VREF: vcm follower, window taps
```

## Results

Every figure here comes from the schematic (transistor level, nothing drawn; ASAP7 draws no analog
layout). Each names its run. The "corner runs" are `signoff sim signoff/fagus.toml loop --corner
CORNER` at each of the five corners on the commit that carries this table. `bash .ci/run` on a clean
clone of that code (23 minutes on 8 cores) gave the same lock, count, sign, power and bias figures at
every corner, and ended SIGNOFF OPEN with lock_tt, power and bias_start met. The model, the logic and the block benches of the specification are not built yet, so
their rows stand in signoff/pending with the rows not met.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| lock: largest phase error, last 25 reference cycles (ps) | <= 20 | 11.4 | 18.8 | 9.6 | 12.7 | 6.0 | loop bench, settling run |
| reference cycles whose ring-period count is not N (of 11) | 0 | 0 | no figure | 0 | 0 | 0 | loop bench, check run |
| first correction shrinks the error | 1 | 1 | no figure | 1 | 1 | 1 | loop bench, check run |
| supply power in lock at 5.0 GHz (mW) | <= 16 (tt) | 1.55 | no figure | 1.31 | 2.00 | 2.19 | loop bench, check run |
| settling time to +/-20 ps from the preset (ns) | | 126 | | 50 | 174 | 98 | loop bench, settling run |
| mean phase error over the last 25 cycles (ps) | | -8.4 | | -7.6 | -8.8 | -4.2 | loop bench, settling run |
| first error of the check run (ps) | | 255 | | 102 | 220 | 244 | loop bench, check run |
| band for 5.0 GHz; its f at vi = vcm (GHz) | | 11; 4.960 | 15; 4.963 | 14; 5.015 | 10; 5.069 | 6; 4.991 | loop bench, ring runs |
| band table at vi = vcm, band 0 to 15 (GHz) | | 2.84-5.59 | 2.00-4.96 | 2.92-5.13 | 2.91-6.00 | 3.91-6.29 | loop bench, ring runs |
| Kvi, Kvp near 5.0 GHz (GHz/V) | | 2.16, 7.40 | 2.20, 7.53 | 1.41, 4.94 | 2.56, 9.27 | 2.03, 6.99 | loop bench, ring runs |
| crossover the gain calibration would infer (MHz) | | 6.06 | | 5.21 | 6.02 | 8.07 | loop bench, force run with Kvp |
| bias start, worst of three starts (ns) | <= 100 | 48.9 | 67.1 | 74.1 | 32.1 | 35.5 | bias bench |

The lock rows hold at tt, ss_hot, ff_cold and ff_hot. At ss_cold the settling run locks, but the
whole transistor core finds no DC operating point from any of the bench's starts, so the check run,
and with it lock_corners, lock_count and lock_sign, stays pending (signoff/pending says why). At
ss_cold band 15 runs 4.96 GHz at the hold level, so the lock sits 17 mV above vcm on vi; the range
rows belong to the vco bench, which is not built yet. The figures left empty are printed only by a
bench run that finishes.

doc/lock_tt.png, drawn by bench/plot_lock.py from the tt run's settling run, shows vp, vi and the
phase error of each reference cycle: the error falls from 191 ps to within 20 ps, undershoots to about
-20 ps while vi settles, and ends near -8 ps.

### The loop bench

The whole transistor loop took 40 minutes at tt in ngspice (`make loop-full`, below), over the
specification's 30 minutes a corner, so the loop bench uses the specification's two-run form. Each figure names its run:

- ring runs: the transistor ring with its real loads (buffer into 20 fF, the CML cell, the reset
  retiming), on the real bias in the loop's state (bias_fast = 0) and the real vcm. They sweep the
  bands at vi = vcm, pick the band nearest 5.0 GHz, find the vi for 5.0 GHz and measure Kvi and Kvp.
- force run: the calibration force at Ip/4, up then down, with the loop open and vi held, on the
  transistor pumps and filter; with Kvp it gives the crossover the calibration would infer.
- settling run: every block transistors except the ring and divider, which are a behavioural
  oscillator-divider fitted to the ring runs at that corner, from the preset band and vi with the first
  fb edge 200 ps late, for 80 reference cycles.
- check run: the whole transistor core for ten reference cycles, started at the lock point that the
  settling run found. The divider's release is retimed onto a ring edge, so the first error lies
  within half a ring period of 200 ps.

No deck has a DC shunt. The settling and check runs put 0.1 fF on every node (`.option cshunt`),
which moves no DC point and carries the time step through the PFD's edges; it moves the ring by
-0.20 % at tt (`cshunt_ring_pct`), and the check run starts from a vi corrected for it. Where a run's
time step still collapses the bench retries it with a finer step, and where the operating point fails
it tries the next of three starts (see bench/loop.py). In the tt run the ring runs took 256 s of CPU,
the force run 27 s, the settling run 301 s and the check run 330 s; the bench prints each
(`cpu_*_s`). The slowest corner, ff_cold, needed finer steps and took 24 minutes in all.

`make loop-full` runs the whole transistor loop at tt for 80 reference cycles in place of the two runs
(bench loop_full, which no row reads) and draws doc/lock_full_tt.png. Its run on this commit took
40 minutes (35 minutes of CPU in the loop run itself). The first fb edge came 256 ps late; the error
was inside 20 ps after 54 ns, every one of the 81 reference cycles counted exactly 20 ring periods, the
first correction had the right sign, and over the last 25 cycles the largest error was 7.8 ps (mean
-4.0 ps), at 1.54 mW.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the divider's schematics, runs the closed-loop bench at the typical corner, and draws doc/lock_tt.png from its settling run |
| `make loop-full` | runs the whole transistor loop at the typical corner for 80 reference cycles (about an hour) |
| `make test` | runs the Python tests and the whole sign-off, `signoff run signoff/fagus.toml`, at every corner, then prints signoff/pending |

While designing, `signoff sim signoff/fagus.toml BENCH --corner CORNER` runs one bench at one corner
(benches: loop, bias; loop_full only by `make loop-full`).

## Tools

The project needs ngspice (with OSDI), xschem, Python 3 with numpy, pytest and matplotlib, the ASAP7
kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run`
judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which `make test` prints. `.ci/run` installs the Python packages and calls
`make test`.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block; ip/xschem/ holds the divider's leaf cells |
| bench/ | the closed-loop bench (loop.py), the bias bench, the measurement module, bench-only behavioural models |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurement code |
| doc/ | the review table (design_review.rst), the design failures (failures.md), plots |
