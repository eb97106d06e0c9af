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

All figures below come from one `make test` run (the whole sign-off on a clean clone), on the
schematic; nothing is drawn. Every row not met stands in signoff/pending with its reason.

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|---|
| bias start, worst of three starts (ns) | <= 100 | 48.9 | 67.1 | 74.1 | 32.1 | 35.5 | bias bench |
| band for 5.0 GHz, f at vi = vcm (GHz) | | 11, 4.829 | none | none | 8, 4.910 | 6, 4.948 | loop bench, ring runs |
| ring band table with vi = vcm (GHz) | | 3.18-5.60 | 2.34-5.05 | 3.00-4.94 | 3.46-6.21 | 4.11-6.18 | loop bench, ring runs (bias_fast = 1) |
| Kvi, Kvp near 5.0 GHz (GHz/V) | | 2.59, 8.78 | | | 3.36, 11.67 | 2.37, 8.13 | loop bench, ring runs |
| vp under the calibration force, up / down (V) | | 0.3768 / 0.3256 | | | 0.3885 / 0.3486 | 0.4048 / 0.3324 | loop bench, force run (transistor pumps and filter) |
| crossover the calibration would infer (MHz) | | 7.2 | | | 7.4 | 9.4 | Kvp times the force step, over pi N |
| phase error, first cycles of the settling run (ps) | residual <= 20 | 192, 166, 136, ... 3.7 at cycle 11, -15.9 at cycle 20 | | | | | loop bench, settling run, stopped at 85 ns |
| lock (residual_ps), count_errors, sign_ok, power_mw | see limits | not measured | not measured | not measured | not measured | not measured | pending: see below |

The loop rows are not met yet. In the settling run ngspice's time step collapses at a reference edge
(the kit flip-flops of the PFD) after some tens of nanoseconds, and the retry at 2 ps steps runs at
about 6 s a nanosecond, too slow for the settling and check runs to finish inside the bench's 35
minutes. At ss_cold and ss_hot the 1 Gohm DC shunt that the whole core
needs for an operating point slows the ring by 8 %, so no band reaches 5.0 GHz in the vi window.
docs/lock_tt.png, drawn by bench/plot_lock.py from that run's tt settling run, shows it up to the
collapse. The blocks' own figures (ring tables,
pump currents and static phase, divider range, vref noise) were measured in the designers' decks
outside sign-off; they are not repeated here because no sign-off run has made them yet.

The loop bench is in the specification's two-run form, because the whole transistor loop would take
hours a corner in ngspice: a 4 ns run of the whole core at tt took about 67 ms a time point for its
1,100 devices, most of it in evaluating the devices. Each figure names its run:

- ring runs: the transistor ring with its buffer, the divider's input stages, the real bias and vcm,
  which pick the band and vi for 5.0 GHz and measure Kvi and Kvp;
- settling run: every block transistors except the ring and divider, which are a behavioural
  oscillator-divider fitted to the ring runs at that corner, from preset codes and vi with the first
  feedback edge 200 ps late, for 80 reference cycles;
- check run: the whole transistor core for ten reference cycles, started at the lock point that the
  settling run found, again with the first feedback edge 200 ps late.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the divider's schematics, runs the closed-loop bench at the typical corner, and draws docs/lock_tt.png from its settling run |
| `make test` | runs the Python tests and the whole sign-off, `signoff run signoff/fagus.toml`, at every corner, then prints signoff/pending |

While designing, `signoff sim signoff/fagus.toml BENCH --corner CORNER` runs one bench at one corner
(benches: loop, bias).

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
| docs/ | the review table, the design failures, plots |
