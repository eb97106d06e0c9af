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

## Output buffer (fagus_buf)

**Slow edges and a skewed duty cycle.** The first cut gave 25 ps edges and a 1.7 % duty error, because
the ring swings 0.28-0.7 V and the input inverters switched at mid-rail. The input PMOS is now four times
the NMOS, the equalisers are stronger, and the driver is lvt (64/84 fins).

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

## References and filter (fagus_vref, fagus_viwin, fagus_lf)

**Class-A vcm output could not source 50 uA at ss_hot.** Its output resistance rose to 740 ohm and it
drew 64-100 uW. The output stage is now push-pull.

**Minimum-length inverters stopped ngspice.** 1-fin, 21 nm inverters in the window comparators hit
"timestep too small" at every edge. They are 42 nm long now, and so is the hold inverter in fagus_core.

**Window comparator offset at ff_hot.** With the first stage driving an inverter directly, the offset
was +/-18 mV. A second stage that copies the load brings it under 0.1 mV (mismatch not included).

**Hold switch leakage.** A 4-fin hold switch leaked 2.5 mV/us at ff_hot. Leakage grows with fin count,
not length, so the switch is 2 fins.
