# FAGUS datasheet

FAGUS is a 4.0-5.0 GHz integer-N clock PLL for the serializer of a short-reach serial link, on the
ASAP7 FinFET predictive models at 0.7 V +/- 5 % from -40 to 125 C. It multiplies a 250 MHz reference
by N = 16 to 20 and drives the serializer's 20 fF clock load. It comes as two blocks:

- fagus_core (ip/fagus_core.sp), the analog core: detector, pumps, filter, ring oscillator, output
  buffer, feedback divider, phase sampler, bias and references, one SPICE subcircuit a block in ip/.
- fagus_ctrl (rtl/fagus_ctrl.sv and its blocks in rtl/), the control logic in synthesisable
  SystemVerilog, clocked by the reference: it starts the core, searches the band, calibrates the
  loop gain, declares lock and watches it, and holds the registers.

The loop is a dual-path charge-pump PLL. A cascoded proportional pump (CP_P) drives an RC node (vp)
and a cascoded integral pump (CP_I, Ii = Ip/2.5) drives a large capacitor (vi). The two paths meet in
the tail of a three-stage pseudo-differential current-starved ring with a 4-bit switched band bank.
The feedback divider is a chain of four 2/3 cells whose first cell is CML with an AC-coupled,
self-biased input. A CMOS buffer drives clk_out. Nothing analog is drawn on ASAP7: every analog
figure below comes from the schematic with estimated wire loads on every local net, from the loop
model on blocks measured at the same corner, or is an estimate, as each table says.

## Block diagram

```
 ref_in ─► PFD ─up/dn─► CP_P (trim, force at Ip/4) ─► vp: Rp to vcm ∥ Cp ───┐
 250 MHz    ▲   └─────► CP_I (same trim, Ii = Ip/2.5) ─► vi: Ci; hold: vcm ──┤──► VIWIN ─► vi_lo, vi_hi
            │ fb                                                           ▼
            └── DIV: CML 2/3 ─ c2s ─ 2/3 x3 (rst, p[3:0]) ◄── outp/outn ── RING (band[3:0], rst) ─► BUF ─► clk_out
 SAMPLER (ref samples fb) ─► early ─► fagus_ctrl ─► band trim p pump_en frc_up frc_dn hold osc_rst div_rst bias_fast
 BIAS: beta multiplier ─► pump and CML lines; CTAT bank line, filtered    VREF: vcm follower, window taps
```

## Modes

You choose the divide ratio N in CTRL.ndiv; the output runs at N times the reference. Any other N is
refused (see Registers). A change of N opens the loop and runs the band search and the calibration
again.

| N | clk_out at a 250 MHz reference (GHz) | p[3:0] to the core | CTRL word to write (enable = 1) |
|---|---|---|---|
| 16 | 4.00 | 0 | 0x1001 |
| 17 | 4.25 | 1 | 0x1101 |
| 18 | 4.50 | 2 | 0x1201 |
| 19 | 4.75 | 3 | 0x1301 |
| 20 (after reset) | 5.00 | 4 | 0x1401 |

The CI run that the generated tables name closes the transistor loop at N = 20. Its model bench calibrates and runs the logic at
N = 16 and 20, and its divider bench divides every N from 16 to 20 (see Electrical characteristics).
The loop at N = 16 is in its own section below.

## Ports of fagus_core

Every logic port is a full-swing CMOS level, 0 to vdd. The control inputs come from fagus_ctrl and
change at most once a reference cycle; band, trim and p change only with the loop open.

| port | direction | clock domain | level | use |
|---|---|---|---|---|
| ref_in | in | the reference, 250 MHz | CMOS | the reference clock into the detector and the phase sampler's clock; see How to drive it |
| band3..band0 | in | fagus_ctrl's ref_clk, static in lock | CMOS | the ring's band: each bit switches a bank unit of 9, 18, 36 or 72 fins into the ring's tail |
| trim4..trim0 | in | ref_clk, static in lock | CMOS | both pumps' current: each pump's reference is a mirror of 12 + trim fins on the 8-fin nb diode; code 16 is the middle |
| p3..p0 | in | ref_clk, static in lock | CMOS | the divide ratio, N = 16 + p; fagus_ctrl drives 0 to 4, and no other code is verified |
| pump_en | in | ref_clk | CMOS | 1: both pumps drive vp and vi; 0: CP_P's currents go to vcm and CP_I's to its dump node |
| frc_up, frc_dn | in | ref_clk | CMOS | the calibration's force: a quarter of CP_P's source (up) or sink (down) into vp, with pump_en low |
| hold | in | ref_clk | CMOS | 1: the filter's hold switch ties vi to vcm, so the integral path is open |
| osc_rst | in | ref_clk | CMOS | 1: the ring is held in reset, its outputs apart, and does not oscillate |
| div_rst | in | ref_clk | CMOS | 1: the divider is held in reset; its release is retimed to the second rising ring edge after div_rst falls, so the first fb edge comes a fixed count of ring periods later |
| bias_fast | in | ref_clk | CMOS | 1: bypasses the 1 Mohm filter of the ring's bank bias line for a fast start; 0 in operation |
| clk_out | out | the output clock, N x 250 MHz | CMOS into 20 fF | the PLL's output, following the ring's outn |
| fb | out | the divided clock, the ring's frequency over N (250 MHz in lock) | CMOS | the divider's output, to fagus_ctrl's fb counter (the detector and the sampler take it inside the core) |
| early | out | ref_in's rising edge | CMOS | the phase sampler's bit: 1 when fb is already high at the reference's rising edge, that is fb early |
| vi_lo | out | asynchronous | CMOS | 1 while vi is below the low window tap vwlo (0.35 vdd) |
| vi_hi | out | asynchronous | CMOS | 1 while vi is above the high window tap vwhi (0.65 vdd) |
| vdd | supply | | 0.7 V +/- 5 % | the core's one supply |
| vss | ground | | 0 V | |

## Ports of fagus_ctrl

You connect fagus_ctrl's analog-side ports to the core's ports of the same name (band to band3..band0,
trim to trim4..trim0, p to p3..p0) and its ref_clk to the same reference as ref_in.

| port | direction | clock domain | level, reset value | use |
|---|---|---|---|---|
| ref_clk | in | the reference, 250 MHz | CMOS | the logic's clock; the sequence's times count its cycles |
| rst_n | in | asynchronous assertion, released on the second ref_clk edge | active low | resets the logic; the sequence starts on its release |
| fb | in | its own (fb) | CMOS | clocks the Gray-coded fb counter, sampled on the falling ref_clk edge |
| early | in | asynchronous, two-flop synchroniser | CMOS | the sampler's bit, summed by the phase monitor |
| vi_lo, vi_hi | in | asynchronous, two-flop synchroniser | CMOS | vi outside its window: blocks the lock declaration, and held for VI_HOLD cycles in LOCKED drops lock |
| band[3:0] | out | ref_clk, registered | 0 | the band in use |
| trim[4:0] | out | ref_clk, registered | 16 | the trim code in use |
| p[3:0] | out | ref_clk, registered | NDIV_RESET - 16 (4) | N - 16, set at the start of each search |
| pump_en | out | ref_clk, registered | 0 | 1 from the loop's close until a loss of lock |
| frc_up, frc_dn | out | ref_clk, registered | 0 | the calibration's force |
| hold | out | ref_clk, registered | 1 | 0 from the loop's close until a loss of lock |
| osc_rst | out | ref_clk, registered | 1 | 0 from the end of BIAS_WAIT |
| div_rst | out | ref_clk, registered | 1 | released before the band search, and again on a reference edge at the loop's close |
| bias_fast | out | ref_clk, registered | 1 | 0 from the end of BIAS_WAIT |
| locked | out | ref_clk, registered | 0 | 1 in LOCKED |
| addr[3:0], wdata[15:0], we | in | ref_clk | CMOS | the register bus: a write takes effect on the rising edge with we high |
| rdata[15:0] | out | ref_clk, registered | 0 | the register at addr, one cycle after addr |

The parameters are BIAS_WAIT (6250 cycles, 25 us at 250 MHz), LOCK_TIMEOUT (16384 cycles), VI_HOLD
(64 cycles) and NDIV_RESET (20).

## Registers

Sixteen-bit registers on ref_clk. A write out of range changes nothing and sets STATUS.refused; a
write to a read-only address is ignored.

| address | register | fields | reset | writes refused |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart (reads 0), [12:8] ndiv | enable 1, ndiv NDIV_RESET (20) | ndiv outside 16-20: the whole write, enable and restart too |
| 1 | STATUS | [3:0] state, [4] locked, [5] band_fail, [6] cal_fail, [7] fail, [9:8] relocks, [10] refused (write 1 to clear), [13:11] cause of the last loss: [11] frequency monitor, [12] vi window, [13] lock timeout | 0 | none; writes other than bit 10 are ignored |
| 2 | BAND | [3:0] the band in use | 0 | read only |
| 3 | TRIM | [4:0] the trim code in use | 16 | read only |
| 4 | CAL_TARGET | [9:0] the calibration's target count difference at W = 1024 | 84 | 0, and 1024 or above |
| 5 | CAL_MEAS | the count difference measured at W = 4096, signed | 0 | read only |
| 6 | FMON_WIN | the frequency monitor's window (cycles) | 512 | 0, and a window that is not a multiple of 8 |
| 7 | FMON_THR | the change of D that flags (counts) | 2 | 0 |
| 8 | FMON_DELTA | the size of the last change of D over the window | 0 | read only |
| 9 | PMON_WIN | the phase monitor's window (cycles) | 1024 | 0, and above 32767 |
| 10 | PMON_ACC | the signed sum of the early bit (+1 early, -1 late) over the last window | 0 | read only |

The states in STATUS[3:0] are 0 RESET, 1 BIAS_WAIT, 2 SEARCH, 3 CAL, 4 CLOSE, 5 LOCK_WAIT, 6 LOCKED,
7 LOL (loss of lock) and 8 FAIL. With enable low the sequencer stays in RESET with every flag, the
relock count and the loss cause cleared, so the next enable starts afresh. restart clears FAIL and the
relock count and runs the search again; a new ndiv runs it again too. A valid write to FMON_WIN re-arms
the frequency monitor with its history cleared.

## Start-up and calibration

After rst_n rises, fagus_ctrl holds the ring and divider in reset while the bias settles, then
searches the bands from band 0 upward with the loop open and vi held at vcm: it takes the first band
whose fb count over the count window reaches the reference's, or the band below where that is closer.
It then calibrates the loop gain: with the loop open it forces CP_P at Ip/4 up and then down for each
trim code from 0 upward and takes the first code whose count difference reaches CAL_TARGET (or the
one below where closer), measures that code once more over 4096 cycles into CAL_MEAS, releases the
divider on a reference edge, closes the loop and declares lock once D = #fb - #ref has not changed and
vi has stayed inside its window for 1024 cycles. Band 0 faster than the target by a band step (16 counts) or more, or band 15 too slow, ends in
FAIL with band_fail set; a calibration that reaches no code sets cal_fail and keeps the nearest code.

In LOCKED the frequency monitor flags a change of D of FMON_THR or more over FMON_WIN cycles (its first
comparison comes FMON_WIN + FMON_WIN/8 cycles after LOCKED begins). A flag, vi held at a window edge,
or no lock within LOCK_TIMEOUT cycles drops lock and restarts the search, at most three times before
FAIL. The phase monitor only reports.

<!-- datasheet.py begin sequence: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
Computed from the parameters of rtl/fagus_ctrl.sv at 55f61ca (reference cycles, and microseconds at 250 MHz):

| phase | cycles, best | cycles, worst | us, best | us, worst |
|---|---|---|---|---|
| rst_n's release through the reset synchroniser (2 cycles), then RESET (1) | 3 | 3 | 0.01 | 0.01 |
| BIAS_WAIT: ring and divider in reset, the bank line's filter bypassed (bias_fast) | 6250 | 6250 | 25.00 | 25.00 |
| band search with the loop open: 32 cycles to settle and a 256-cycle count each band, from band 0 (one band to all 16) | 296 | 4616 | 1.18 | 18.46 |
| gain calibration: each trim code forced up then down, 16 + 1024 cycles each way, then the chosen code measured at 4096 (code 0 to all 32) | 10307 | 74818 | 41.23 | 299.27 |
| close: divider released on a reference edge, then hold off and the pumps on | 8 | 8 | 0.03 | 0.03 |
| lock declared: D unchanged and vi inside its window for 1024 cycles (LOCK_TIMEOUT, 16384, ends the wait in a loss of lock) | 1024 | 16384 | 4.10 | 65.54 |
| from reset to locked | 17888 | 102079 | 71.55 | 408.32 |

A loss of lock costs 4 cycles and then the search, calibration, close and lock again, without BIAS_WAIT. vi held at a window edge for 64 cycles drops lock; after 3 relocks the next loss ends in FAIL, and 65536 cycles of LOCKED (262 us) clear the count. In the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS) the loop bench's settling run settled in 148-223 reference cycles from a first fb edge 200 ps late (schematic, with the ring and divider behavioural), inside the lock count.
<!-- datasheet.py end sequence -->

## Electrical characteristics

### Conditions

<!-- datasheet.py begin conditions: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
The specification's corners, at which every row is judged:

| corner | devices | vdd (V) | temperature (C) | resistors (x) | capacitors (x) |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1 | 1 |
| ss_cold | ss | 0.665 | -40 | 1.2 | 1.1 |
| ss_hot | ss | 0.665 | 125 | 1.2 | 1.1 |
| ff_cold | ff | 0.735 | -40 | 0.8 | 0.9 |
| ff_hot | ff | 0.735 | 125 | 0.8 | 0.9 |
<!-- datasheet.py end conditions -->

### The specification's rows

The rows are the specification's (signoff/fagus.limits.toml), each judged at every corner unless it
says otherwise. A row whose figure is the worst of the nominal die and the bench's ten mismatch seeds
says so; mismatch is a threshold offset of 20 mV / sqrt(nfin) sigma on every transistor simulated.
The loop rows come from the loop bench's two runs at N = 20: the lock figures from the settling run,
in which the ring and divider are a behavioural oscillator-divider fitted to the ring's runs at that
corner and every other block is transistors, the rest from the ten-cycle run of the whole transistor
core. The divider bench tries each limit by a fixed count of trials (7.0 GHz and 2.0 GHz first), so
7.0 reads "7.0 GHz or more" and 2.0 "2.0 GHz or less". Both duty rows read the duty cycle farthest
from 50 % over the nominal die and the ten seeds; the README's table gives the lowest and highest
at each corner. The README's results table gives the same
run's further figures by corner, from the same generator.

<!-- datasheet.py begin electrical: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
From the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS): each row's least and greatest figure over the corners it is judged at (the corner in brackets) and its figure at tt.

| row | limit | min | typ (tt) | max | unit | where | source | status |
|---|---|---|---|---|---|---|---|---|
| `lock_tt`: Closed loop at 5.0 GHz: largest phase error over the last 25 reference cycles (typical) | <= 20 | 0.27 | 0.27 | 0.27 | ps | tt only | schematic; ring and divider behavioural (settling run) | met |
| `lock_corners`: Closed loop at 5.0 GHz: largest phase error over the last 25 reference cycles | <= 20 | 0.27 (tt) | 0.27 | 3.51 (ss_hot) | ps | 5 corners | schematic; ring and divider behavioural (settling run) | met |
| `lock_count`: Reference cycles in which the transistor divider's count of oscillator periods is not N | <= 0 | 0 (every corner) | 0 | 0 (every corner) | cycles | 5 corners | schematic (check run) | met |
| `lock_sign`: The transistor loop's first correction has the sign that shrinks the phase error | >= 1 | 1 (every corner) | 1 | 1 (every corner) | 1 = right | 5 corners | schematic (check run) | met |
| `power`: Supply power at 5.0 GHz in lock (transistors) | <= 16 | 2.24 | 2.24 | 2.24 | mW | tt only | schematic (check run) | met |
| `model_agreement`: Model against transistors: largest difference of the phase-step responses, as a share of the largest transistor error | <= 20 | 0.8 (ss_hot) | 1.0 | 3.6 (ff_cold) | % | 5 corners | model against the schematic (check run) | met |
| `logic_bench`: Logic bench cases that failed (cocotb on Icarus, around the model) | <= 0 | 0 | 0 | 0 | cases | tt only | RTL on the real-number models | met |
| `logic_cases`: Logic bench cases run, a band search that cannot succeed among them | >= 6 | 21 | 21 | 21 | cases | tt only | RTL on the real-number models | met |
| `logic_reset`: Outputs unknown after reset (Icarus) | <= 0 | 0 | 0 | 0 | outputs | tt only | RTL (Icarus) | met |
| `slack_setup`: Worst setup slack of the routed logic, slow and fast corners, 5% derate | >= 0 | 1.020 | 1.020 | 1.020 | ns | tt only | layout: the flow's timing, slow and fast libraries | met |
| `slack_hold`: Worst hold slack of the routed logic, slow and fast corners, 5% derate | >= 0 | 0.019 | 0.019 | 0.019 | ns | tt only | layout: the flow's timing, slow and fast libraries | met |
| `route_clean`: Routing and design-rule violations of the routed logic | <= 0 | 0 | 0 | 0 | violations | tt only | layout: the router's and the flow's checks | met |
| `timed_all`: Clocks, endpoints and ports that the routed logic's constraints leave untimed (check_setup) | <= 0 | 0 | 0 | 0 | items | tt only | layout: the flow's timing checks (check_setup) | met |
| `loop_bw`: Closed-loop -3 dB bandwidth after trim (model) | 6-12 | 8.24 (ss_hot) | 8.24 | 8.46 (ff_hot) | MHz | 5 corners | model on the corner's measured blocks | met |
| `peaking`: Closed-loop peaking after trim (model) | <= 1.5 | 0.62 (ss_cold) | 0.83 | 1.08 (ff_hot) | dB | 5 corners | model on the corner's measured blocks | met |
| `jitter`: Integrated random jitter 100 kHz-100 MHz (estimate: model and noise budget) | <= 5 | 2.01 (ff_cold) | 2.16 | 2.23 (ss_cold) | ps | 5 corners | estimate: model and noise budget | met |
| `jitter_stretch`: Integrated random jitter, stretch goal (estimate) | <= 4 | 2.01 (ff_cold) | 2.16 | 2.23 (ss_cold) | ps | 5 corners | estimate: model and noise budget | met (stretch) |
| `monitor_detect`: Frequency monitor: reference cycles to flag a 0.5% frequency error (logic on the model) | <= 1024 | 352 (every corner) | 352 | 352 (every corner) | cycles | 5 corners | RTL on the real-number models | met |
| `monitor_quiet`: Frequency monitor: flags raised on a locked loop (logic on the model) | <= 0 | 0 (every corner) | 0 | 0 (every corner) | flags | 5 corners | RTL on the real-number models | met |
| `ref_spur`: Reference spur (pump ripple with the oscillator's gain) | <= -30 | -60.0 (ss_hot) | -57.0 | -52.0 (ff_cold) | dBc | 5 corners, nominal and 10 mismatch seeds | schematic, with the ring's Kvp and Kvi | met |
| `ref_spur_stretch`: Reference spur, stretch goal | <= -35 | -60.0 (ss_hot) | -57.0 | -52.0 (ff_cold) | dBc | 5 corners, nominal and 10 mismatch seeds | schematic, with the ring's Kvp and Kvi | met (stretch) |
| `static_phase`: Static phase error before trim, nominal and every mismatch seed | <= 15 | 7.1 (ff_hot) | 7.8 | 10.8 (ss_hot) | ps | 5 corners, nominal and 10 mismatch seeds | schematic | met |
| `duty_low`: Output duty cycle at 5.0 GHz into 20 fF, lowest of nominal and mismatch seeds | >= 47 | 48.2 (ss_cold) | 51.5 | 52.1 (ff_hot) | % | 5 corners, nominal and 10 mismatch seeds | schematic | met |
| `duty_high`: Output duty cycle at 5.0 GHz into 20 fF, highest of nominal and mismatch seeds | <= 53 | 48.2 (ss_cold) | 51.5 | 52.1 (ff_hot) | % | 5 corners, nominal and 10 mismatch seeds | schematic | met |
| `div_fmax`: Highest input frequency divided right for N = 16 to 20 | >= 6.5 | 7.0 (every corner) | 7.0 | 7.0 (every corner) | GHz | 5 corners | schematic | met |
| `div_fmin`: Lowest input frequency divided right for N = 16 to 20 | <= 2.5 | 2.0 (every corner) | 2.0 | 2.0 (every corner) | GHz | 5 corners | schematic | met |
| `div_fmax_wire2`: Highest input frequency divided right with the CML cell's wire loads doubled | >= 6 | 7.0 (every corner) | 7.0 | 7.0 (every corner) | GHz | 5 corners, cmlwire = 2 | schematic, CML wire loads doubled | met |
| `div_fmin_wire2`: Lowest input frequency divided right with the CML cell's wire loads doubled | <= 2.5 | 2.0 (every corner) | 2.0 | 2.0 (every corner) | GHz | 5 corners, cmlwire = 2 | schematic, CML wire loads doubled | met |
| `range_low`: Range: lowest frequency of the band bank, over the integral control window | <= 4 | 1.72 (ss_cold) | 2.55 | 3.68 (ff_hot) | GHz | 5 corners | schematic | met |
| `range_high`: Range: highest frequency of the band bank, over the integral control window | >= 5 | 5.15 (ss_hot) | 5.98 | 6.83 (ff_cold) | GHz | 5 corners | schematic | met |
| `band_overlap`: Least overlap of adjacent bands | >= 3 | 3.50 (ss_hot) | 4.05 | 4.50 (ff_cold) | % | 5 corners | schematic | met |
| `bias_start`: Bias reaches 90% of its current after the supply ramp | <= 100 | 25.9 (ff_hot) | 37.7 | 57.3 (ss_cold) | ns | 5 corners | schematic | met |

The project's own gate on its model (signoff/fagus.toml):

| row | limit | min | typ (tt) | max | unit | where | source | status |
|---|---|---|---|---|---|---|---|---|
| `model_assertions`: Model assertions fired and transistor divider miscounts, logic on the model at N = 16 and 20 | <= 0 | 0 (every corner) | 0 | 0 (every corner) | assertions | 5 corners | model, with the transistor divider | met |
<!-- datasheet.py end electrical -->

### Power by block

The core draws 2.24 mW at tt and 5.0 GHz, against the specification's 16 mW. The ring, the bias, the
buffer into its 20 fF and the CML cell draw nearly nine tenths of it. The bias draws about five
times the plan's 0.1 mW, because its bank diode is as dense as the ring's bank devices so that the
ring's frequency spreads under 2 % sigma under mismatch. The PFD, the sampler, the filter and the
window comparators draw a few microwatts together.

<!-- datasheet.py begin power: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
From the loop bench's ten-cycle transistor check run at 5.0 GHz in lock (schematic), in the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); ff_hot draws the most of the five corners. Each block draws from a supply source of its own.

| block | tt (mW) | tt (% of total) | ff_hot (mW) | ff_hot (% of total) |
|---|---|---|---|---|
| ring oscillator (fagus_ring) | 0.6410 | 28.6 | 0.7395 | 22.4 |
| output buffer into its 20 fF (fagus_buf) | 0.4495 | 20.1 | 0.8409 | 25.5 |
| CML 2/3 cell (fagus_div_cml23) | 0.3492 | 15.6 | 0.5701 | 17.3 |
| rest of the divider (converter, CMOS 2/3 cells, reset retiming, fb buffer) | 0.0622 | 2.8 | 0.0830 | 2.5 |
| proportional pump (fagus_cp_p) | 0.0750 | 3.3 | 0.1384 | 4.2 |
| integral pump (fagus_cp_i) | 0.0887 | 4.0 | 0.1644 | 5.0 |
| phase-frequency detector (fagus_pfd) | 0.0067 | 0.3 | 0.0118 | 0.4 |
| phase sampler (fagus_sampler) | 0.0003 | 0.0 | 0.0004 | 0.0 |
| bias (fagus_bias) | 0.5264 | 23.5 | 0.6446 | 19.5 |
| common-mode reference (fagus_vref) | 0.0409 | 1.8 | 0.1069 | 3.2 |
| loop filter and its hold switch (fagus_lf) | 0.0000 | 0.0 | 0.0000 | 0.0 |
| vi window comparators (fagus_viwin) | 0.0017 | 0.1 | 0.0027 | 0.1 |
| sum of the blocks (the core's own supply source, within 0.5 %) | 2.2416 | 100.0 | 3.3027 | 100.0 |
| the bench's reference buffer (the total less the sum) | 0.0003 | 0.0 | 0.0004 | 0.0 |
| total supply power (the row power) | 2.2418 | 100.0 | 3.3031 | 100.0 |

The logic, fagus_ctrl, draws about 0.30 mW at the slow library corner and 0.48 mW at the fast one, an estimate from the flow's power report at OpenSTA's default activity with fb at its timed 500 MHz. It is not in the totals above.
<!-- datasheet.py end power -->

### The model against the transistor loop

The row model_agreement compares the model's phase-step response with the ten-cycle transistor
check run, both started from the check run's own first error. The check run starts from the core's
settled state in reset with vi at the ring runs' lock level. Its bank bias line, whose filter
settles in about 5 us, takes its operating point, since the runs that build that state leave it
0.4 mV low, which ran the ring about 0.17 % slow (doc/failures.md, closed loop). The ring still runs
a little fast over the 4 ns before the pumps turn on, while vcm settles about 1 mV lower over the
next 15 ns as the ring starts. The table gives the row's comparison (the model started on frequency),
that start offset, and the model given the offset for the whole run.

<!-- datasheet.py begin agreement: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
From the loop bench's check and settling runs at N = 20 (schematic against the model), in the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); the row model_agreement reads the first line.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model against the check run's phase-step response (%) | 1.0 | 3.2 | 0.8 | 3.6 | 1.7 |
| the check run's ring over the 4 ns before the pumps turn on, against N x 250 MHz (%) | +0.17 | -0.05 | +0.04 | +0.29 | +0.18 |
| the model given that offset, against the check run (%) | 7.7 | 7.2 | 3.5 | 10.6 | 7.2 |
| the model against the settling run (%) | 1.2 | 2.5 | 2.4 | 2.7 | 2.4 |
<!-- datasheet.py end agreement -->

### The CML cell at one and two times its wire loads

Nothing analog is drawn, so the CML 2/3 cell's layout is stood in for by its wire loads doubled
(cmlwire = 2). The table gives its margins at both loads from `make cml-wire` on 06776ce
(23 December 2026; schematic), which doc/cml_wire.md gives in full with each search's step. The
whole chain divides every N from 16 to 20 from 2.0 GHz or less to 7.0 GHz or more at both loads and
every corner, and the cell alone from its lowest input below to 20 GHz or more.

| corner | cell's lowest input (GHz) | smallest swing at 6.5 GHz (mV) | power at 5.0 GHz (mW), 1x / 2x | delay at 5.0 GHz (ps), 1x / 2x |
|---|---|---|---|---|
| tt | 0.5 or less | 50 / 50 | 0.3619 / 0.3619 | 12.16 / 12.32 |
| ss_cold | 0.5 or less | 50 / 50 | 0.2384 / 0.2383 | 13.74 / 13.92 |
| ss_hot | 0.5 or less | 70 / 70 | 0.3202 / 0.3203 | 13.62 / 13.82 |
| ff_cold | 0.5 or less | 50 / 50 | 0.4318 / 0.4317 | 9.419 / 9.534 |
| ff_hot | 1.0 / 1.0 | 70 / 70 | 0.5828 / 0.5829 | 10.12 / 10.27 |

Doubling the wire loads moves no margin by a step of its search (0.5 GHz, 15-20 mV); the delay
grows by 0.12-0.20 ps (1.2-1.5 %) and the power by at most 0.0001 mW. With no input the cell holds
its state and does not run free.

### The loop at N = 16

CI closes the transistor loop at N = 20 (5.0 GHz). `make loop-n16` runs the same loop bench at
N = 16 (4.0 GHz) at every corner; no row reads it. From its run of 23 December 2026 on c86653b
(schematic; the lock and offset figures from the settling run, the rest from the check run), every
loop row's figure is met at every corner:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band for 4.0 GHz; Kvi, Kvp (GHz/V) | 5; 2.51, 8.60 | 9; 2.24, 8.46 | 7; 1.83, 6.45 | 4; 2.88, 10.26 | 0; 2.59, 8.82 |
| reference cycles run until settled | 148 | 173 | 198 | 173 | 148 |
| largest phase error, last 25 cycles (ps) | 0.20 | 1.98 | 3.51 | 0.91 | 1.13 |
| settled phase offset (ps) | -0.11 | -1.85 | 3.37 | -0.89 | 1.02 |
| ring periods from the release to the first fb edge; first error (ps) | 11.95; 394 | 12.11; 440 | 12.14; 443 | 11.82; 364 | 11.84; 366 |
| cycles whose count is not 16 (of 11); first correction right | 0; 1 | 0; 1 | 0; 1 | 0; 1 | 0; 1 |
| vp / vi moves against Ip/Cp / Ii/Ci | 0.95 / 0.99 | 0.96 / 0.97 | 0.95 / 0.98 | 0.95 / 0.99 | 0.94 / 0.90 |
| power (mW) | 2.06 | 1.50 | 1.64 | 2.79 | 3.15 |
| model against the check run; against the settling run (%) | 1.2; 1.4 | 2.0; 3.7 | 1.9; 2.3 | 4.0; 3.0 | 2.9; 2.5 |
| ring's offset over the 4 ns before the pumps turn on (%); the model given it (%) | +0.26; 9.4 | -0.09; 5.5 | +0.09; 3.7 | +0.39; 13.0 | +0.35; 8.5 |
| CPU (minutes) | 11.8 | 15.3 | 16.3 | 20.2 | 10.2 |

### The crossings of the ranges

The corners pair slow devices with the low supply and slow passives, and fast with fast. Each
block's shortest bench also ran once at the four crossings that no corner holds (`make crossings`,
doc/crossings.md: runs of 23 December 2026 on 18db9e3, the divider at the first crossing on
37519f0; schematic). Every row of those benches is met at every crossing:

| crossing | range (GHz) | least overlap (%) | static phase (ps) | duty, farthest from 50 % (%) | divider, lowest / highest (GHz) | bias start (ns) |
|---|---|---|---|---|---|---|
| ss_cold at 0.735 V | 2.11-5.95 | 4.28 | 9.8 | 51.1 | 2.0 / 7.0 | 54.3 |
| ff_hot at 0.665 V | 3.34-6.09 | 3.60 | 7.3 | 52.1 | 2.0 / 7.0 | 27.5 |
| ss_hot, fast passives | 3.20-5.87 | 3.47 | 7.1 | 51.7 | 2.5 / 7.0 | 32.5 (1) |
| ff_cold, slow passives | 1.99-5.37 | 4.63 | 11.3 | 51.5 | 2.0 / 7.0 | 52.1 (1) |

(1) signoff runs the bias bench at the supply crossings only; these two come from its own deck with
the crossing's corner lines (signoff/pending, crossing_bias_passives). The divider's lowest
frequency with slow devices and fast passives sits at its limit, well below the ring's 3.20 GHz
there.

## Layout of the logic

fagus_ctrl goes through the stock OpenROAD flow scripts on the asap7 platform (RVT cells) with
flow/config.mk and flow/fagus_ctrl.sdc: synthesis at the slow library corner, then placement, clock
tree, routing and timing repair at the slow and fast corners, with a 5 % derate on cells and nets.
The SDC times ref_clk at 4000 ps and fb at 2000 ps, and bounds the Gray-coded crossing from fb to the
reference by one fb period. The analog core has no layout.

<!-- datasheet.py begin flow: generated by bench/datasheet.py from the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS); edit the generator, not this block -->
From the flow bench (routed fagus_ctrl, the flow's own timing of its layout) in the clean-clone CI run on 55f61ca, 24 December 2026 (SIGNOFF PASS):

| figure | slow corner | fast corner |
|---|---|---|
| worst setup slack (ns) | 1.020 | 1.526 |
| worst hold slack (ns) | 0.056 | 0.019 |

| figure | value |
|---|---|
| detailed router's DRC violations; antenna nets; unrouted nets | 0; 0; 0 |
| lines of check_setup (unconstrained endpoints, unclocked registers, loops) | 0 |
| cells (without fill and tap cells) | 4527 |
| cell area; core area (um2); utilisation | 577.48; 1166.55; 49.5 % |
| clock tree skew, ref_clk / fb, latency difference after CRPR (ps) | 56.65 / 22.20 |
| logic power at the slow / fast corner (mW, estimate: OpenSTA's default activity, fb at its timed 500 MHz) | 0.30 / 0.48 |
<!-- datasheet.py end flow -->

![routed fagus_ctrl](layout_ctrl.png)

doc/layout_ctrl.png draws the routed design's metals (M1 grey, M2 blue, M3 green, M4 orange, M5 red,
M6 purple, M7 yellow), drawn by flow/plot_layout.py (`make layout-plot`) from the GDS of the flow
bench's run of 23 December 2026 committed with 4a1426e, whose figures equal the table's.

## Plots

![tuning curves](tuning_curves.png)

doc/tuning_curves.png: the ring's frequency against vi in each of the 16 bands at vi's low window
tap, its hold level and its high tap, at tt and at the two corners that bound the range (ff_hot, whose
lowest band starts highest, and ss_hot, whose highest band ends lowest), with the 4.0 and 5.0 GHz
lines. Drawn by bench/plot_tuning.py (`make tuning-plot`) from the oscillator bench's runs in the
clean-clone CI run on 603c7ea (23 December 2026; schematic), whose circuits are the final ones.

![lock at tt](lock_tt.png)

doc/lock_tt.png: vp, vi and each reference cycle's phase error in the loop bench's settling run at tt
(schematic, with the ring and divider behavioural), drawn by bench/plot_lock.py from the clean-clone
CI run on 1c3f901 (23 December 2026).

![phase noise at tt](phase_noise_tt.png)

doc/phase_noise_tt.png: the phase noise at tt by source, through the loop model after trim, an
estimate (ngspice's devices are silent in transient, so the sources come from .noise and the ring's
impulse sensitivity). Drawn by the noise_plot bench (`make noise-plot CORNER=tt`) on 36d97ff
(23 December 2026); its total, 2.16 ps, is the jitter row's at tt.

![phase noise at ss_cold](phase_noise_ss_cold.png)

doc/phase_noise_ss_cold.png: the same at ss_cold, the worst jitter corner (2.23 ps: the vcm buffer
1.34 ps, the ring's devices 1.27 ps, Rp 0.92 ps and the bank bias line 0.62 ps), from the same bench on
36d97ff (`make noise-plot CORNER=ss_cold`).

## How to drive it

- Reference. Drive ref_in and ref_clk with a 250 MHz CMOS clock, 0 to vdd. The detector's two inputs
  are alike, and the benches drive ref_in through a CMOS buffer of the size of the divider's fb buffer
  (2 and 3 fins, then 4 and 6 fins, 21 nm) from a 30 ps source edge, so that both inputs see the same
  kind of edge. Drive it the same way: a slower reference edge delays the ref side against fb and adds
  that delay to the static phase error. The jitter estimate takes a reference phase-noise floor of
  -150 dBc/Hz; a noisier reference adds its own jitter inside the loop bandwidth.
- Load. clk_out is designed and verified into 20 fF, the serializer's clock load; the duty-cycle rows
  hold there. A heavier load slows its edges and is not verified.
- Supply and temperature. vdd is 0.7 V +/- 5 % (0.665 to 0.735 V) from -40 to 125 C; the corners above
  hold the ends with the passives' spread. The bias starts by itself from a dead supply (the row
  bias_start). The band is chosen at the supply and temperature of the search and held in lock, so a
  later change can take vi out of its window, and the loop then drops lock and searches again. At tt
  this happens when vdd falls from 0.700 to 0.665 V in the band chosen for 5.0 GHz, and when the die
  warms from 25 to 125 C in the band chosen for 4.0 GHz (both failing, open item dr5_drift).
- Start-up. Hold rst_n low until the supply is up and ref_clk runs; the sequence then needs no write
  (CTRL.enable resets to 1 and N to 20). Write CTRL with the ndiv field set for another N; a CTRL write
  with ndiv outside 16-20 is refused whole, so keep the field valid when you clear enable.
- Lock. Read STATUS.locked, or the locked port. After a loss, STATUS[13:11] says why; STATUS.fail
  after three relocks needs a restart (CTRL.restart) or a new enable.

## What is not met

Every row of the specification is met at every corner, except the rows of the supply-regulated
variant, which is not built yet (sr_variant). The project's own open items follow, from
signoff/pending. Two of them, dr5_drift and pump_ratio_spread, give their best figures and their
analysis but no recorded design attempt, so this design is not ready for a release (doc/design_review.rst,
release readiness).

<!-- datasheet.py begin pending: generated by bench/datasheet.py from signoff/pending; edit the generator, not this block -->
signoff/pending, the project's open items, one row a line:

| key | reason |
|---|---|
| `dr5_drift` | DR-5: each band should reach, either side of its hold level, half a band step plus the drift of a 60 C change after lock. The least margin over the bands of the smaller span less half a step is 1.89 % (tt), 1.83 % (ss_cold), 1.58 % (ss_hot), 2.04 % (ff_cold) and 1.73 % (ff_hot) (oscillator bench, clean-clone CI run on 983f0ce, 23 December); the ring's drift measured by the model bench in the 5.0 GHz band at its lock vi (make rnm-cases on 0964cc8) moves it by 0.82, 2.63, 0.30, 1.60 and 3.11 % over 60 C, so ss_cold falls short by 0.8 % and ff_hot by 1.4 % (no bench prints the drift of the other bands, and at tt the band chosen for 4.0 GHz at 25 C fails to hold 4.0 GHz inside its vi window at 125 C). The logic case test_temperature_drift_60c stays locked at every corner on that drift (logic bench, 23 December), because the lock point has room on the side the drift moves vi; a band locked with vi near the other edge would relock on vi_lo/vi_hi |
| `pump_ratio_spread` | the two pumps trim separate references, so Ip/Ii spreads 11.0-19.8 % sigma over the pump bench's ten seeds in the clean-clone CI run on aa59b35 (8.4-14.9 % on the same pumps in the pump runs of 22 December on ff52e8f; between those runs and this one only the bias changed, by its triode device); wc/wz, and so peaking, and the gain calibration take that spread |
| `core_operating_point` | the whole transistor core has no DC operating point at tt from any start, solver setting or complete nodeset (gmin, source stepping and the transient operating point fail after about 3 CPU minutes each); the same core converges in 12-33 s without the vi window's low comparator or without fagus_cp_i (doc/failures.md). The check run therefore starts from the core's settled transient state in reset, whose device-internal nodes ngspice cannot preset; the circuit cause is not found |
| `ci_time` | CI is over its budget of 200 CPU minutes for the whole of .ci/run (about 100 minutes on two cores): the clean-clone CI run on 55f61ca (24 December, eight cores, alone on the machine) took 2564 s and 304 CPU minutes in all (212.1 in the benches, 86.1 in the faults by their cpu_s figures), so a two-core run would need about 152 minutes; the one on a7bc36e (23 December), on the same benches with every figure equal, took 5231 s and 632 CPU minutes (465.5 in the benches, 154.9 in the faults). That day's machine took about 2.2 times the CPU of the day before for the same decks (the loop bench at tt 25.7 CPU minutes on d306259 against 12.4 on 1c3f901; 2396 s and about 279 CPU minutes on 80db739 the day's first run). The clean-clone CI held to two cores (taskset, 13e0a40) ran the loop bench's tt and ss_cold corners side by side in 30 minutes at 95 % of both cores and was stopped after 39 minutes; at that rate the whole run would take about 332 minutes. The cuts kept (the divider's 3 ps retry and carried step, the loop bench's gear reset run, the PFD run's tail, the pump's band search) save a few per cent, with 1305 of 1320 figures equal (doc/ci_cuts.md); the attempts not kept and those left are in doc/failures.md (CI time) |
| `crossing_bias_passives` | tool: signoff sim --at refuses rscale, cscale and cwire for the bias bench ("the deck of bench bias never uses {cscale}"): it reads only bench/bias.sp's own text, though the fagus_bias cell that the deck includes scales its resistors and capacitors with them, so `make crossings` runs the bias at the two supply crossings only. Standing in: the bench's own deck from the crossing run of 23 December on 18db9e3, with the corner lines of each passive crossing, run in ngspice: the bias starts in 32.5 ns with slow devices and fast passives (ss_hot, rscale 0.8, cscale 0.9) and in 52.1 ns with fast devices and slow passives (ff_cold, rscale 1.2, cscale 1.1), against the row's 100 ns (doc/crossings.md) |
| `ci_cut_divider_step` | the divider runs' 3 ps retry (kept for CI time) moved the model bench's transistor divider delay at ff_cold from 78.16 to 78.82 ps (div_delay_ps, 0.8 %; count_fmax_ghz in its sixth digit) in the clean-clone CI run on a7bc36e against d306259 (doc/ci_cuts.md): the fb edges of a run at 3 ps lie 0.57-0.80 ps from those at 2 ps. No row reads these figures and every row is equal, but a cut is kept only where every figure stays within the bench's resolution; the model bench's divider runs are to keep 2 ps, or the delay's resolution at a 2-3 ps step is to be stated and shown |
| `sr_variant` | the supply-regulated ring variant is not built: it has no configuration (signoff/fagus_sr.toml), blocks, benches or model yet, so none of the rows of signoff/fagus_sr.limits.toml (sr_range_low, sr_range_high, sr_band_overlap, sr_pushing, sr_ldo_margin, sr_ldo_start, sr_duty_low, sr_duty_high, sr_div_fmax, sr_div_fmin) is run |
<!-- datasheet.py end pending -->

## About this datasheet

The blocks between the `datasheet.py` marker comments are written by bench/datasheet.py from
doc/datasheet_figures.json, which it collects from one CI run (`make datasheet RUN=CLONE`, with CLONE
the clone in which that run ran); each block's marker names the run. The README's results table comes
from the same file, so the two cannot disagree. `python3 bench/datasheet.py check` fails where a block
differs from its figures.
