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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | netlists the divider's schematics, runs the closed-loop bench at the typical corner, and redraws docs/lock_tt.png |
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
