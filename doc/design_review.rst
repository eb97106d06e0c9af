Design review
=============

The plan was reviewed before any circuit work (cases DR-1 to DR-10), read again for four more cases
(R2-1 to R2-4), the netlists of the first loop were reviewed once more before it locked (cases FL-1
to FL-10), the release that locked at every corner was reviewed again (cases CR-1 to CR-13), and the
repaired release once more (cases CR-14 to CR-18). Each row gives the failing case, its severity,
the fix, the test or run that covers it and where it stands. A pending row is also in
``signoff/pending`` with its reason.

The loop bench is ``bench/loop.py``; its runs are named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 26 20 13

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The calibration force at full current moves the ring about 1 GHz, out of the divider's range
     - high
     - Force at Ip/4 through the quarter of fagus_cp_p's source and sink; trim searched upward from
       code 0
     - loop bench force run prints ``force_vp_up_v``, ``force_vp_down_v`` and ``fc_cal_mhz``; the
       model bench prints the extreme frequencies of SEARCH and CAL (``search_fmin_ghz``,
       ``search_fmax_ghz``) from the logic on the real-number models; divider rows
     - force run and model bench at every corner (README); the divider rows are met at every
       corner (clean-clone CI run)
   * - DR-2
     - Bandwidth lands at the top of 6-12 MHz and only wc is trimmed
     - high
     - fc = 6.5 MHz, wp/wc = 10, Ii from the same trimmed reference (Ii = Ip/2.5), vi and vp
       devices of one type and length (Kvp/Kvi = 3.5 by geometry)
     - model bench rows loop_bw and peaking at N = 16 and 20 after the calibration's trim, every
       corner; the planted fault tests/faults/lf_integral_cap.patch moves peaking
     - see the README's table (model bench)
   * - DR-3
     - vcm is not stiff under the calibration force
     - medium
     - fagus_vref drives vcm from a push-pull follower; Rp and the hold switch return to it
     - pump bench prints ``vcm_shift_mv`` under the force at the top trim code
     - measured at every corner (pump bench, README)
   * - DR-4
     - The band bank fed raw from the beta multiplier misses the range at hot and cold corners
     - high
     - Temperature-flat bank branch with an RC of at most 30 kHz, bypassed while bias_fast = 1
     - vco bench range rows at every corner; noise budget line ``jitter_bias_ps``; spur row
     - see the README's table (vco, model and pump benches)
   * - DR-5
     - Too little integral range after the search and none for drift after lock
     - high
     - Degenerated vi device; half a step plus a 60 C drift either side of the hold level; vi
       window comparators (fagus_viwin)
     - vco bench ``span_below_pct_min`` and ``span_above_pct_min``; the model bench's measured drift
       (``drift_ppm_per_c``); logic bench case test_temperature_drift_60c (60 C after lock on each
       corner's measured drift, stays locked)
     - the logic case passes at every corner on the drift measured in ``make rnm-cases`` on 0964cc8;
       the spans fall short of half a step plus that drift (own pending row dr5_drift)
   * - DR-6
     - The frequency monitor flags the lock it has just seen
     - high
     - Monitor armed on entering LOCKED with its history cleared, no flag before W + S
     - model bench ``false_flags`` from reset (row monitor_quiet); logic bench cases
       test_monitor_armed_at_lock and test_corners_locked_quiet
     - met (logic bench; model bench, README)
   * - DR-7
     - The lock detector is looser than the monitor
     - medium
     - Lock = no cycle slip over 1024 cycles and vi inside its window; at most three relocks
     - logic bench cases test_slipping_loop_never_locks, test_ndiv_write_relocks, test_relock_limit
     - met (logic bench)
   * - DR-8
     - No defined start state for ring and divider
     - high
     - osc_rst pulls ring stage 1 apart; the divider cells leave reset together on the ring edge
       that fagus_div_sync retimes
     - loop bench ``count_errors``, ``sign_ok`` and ``first_fb_periods`` (check run); vco bench
       ``start_ns`` from outp = outn with rst low
     - see the README's table (loop and vco benches)
   * - DR-9
     - Static phase error under mismatch reaches about 40 ps
     - high
     - Reset pulse 25-40 ps; pump pairs sized for sigma(dI/I) <= 7 %
     - pump bench static_phase row, nominal and 10 seeds, every corner; ``reset_width_ps``
     - see the README's table (pump bench)
   * - DR-10
     - The divider's range is short of what the loop visits
     - high
     - Rows tightened to 2.5-6.5 GHz (6.0 GHz with cmlwire = 2)
     - divider bench rows div_fmax, div_fmin and their cmlwire = 2 forms; the model's divider
       asserts its range; the planted faults tests/faults/cml_latch_caps.patch (fmax 6.0 GHz at tt,
       2.0 GHz at ss_cold and ss_hot) and tests/faults/cml_delay_load.patch (fmin 7.5 GHz at every
       corner), both rewritten for the steered-latch sheet; the committed netlists of the three
       divider leaves are held equal to the ones built from their sheets (signoff's rebuilt check);
       ``make cml-wire`` gives each margin at both wire loads (doc/cml_wire.md); ``make crossings``
       runs the divider at the four crossings of the ranges (doc/crossings.md), where it divides
       right at 7.0 and 2.0 GHz at both loads (runs of 22 December)
     - met at every corner with both wire loads (clean-clone CI run); the CML cell's race on slow
       edges at ff_hot is mended by keep tails (doc/failures.md)
   * - R2-1
     - A die with 12 ps of static phase error reads all early (or all late) at the sampler, so a
       lock rule that needs a balanced phase monitor never declares lock
     - high
     - Lock from D unchanged over 1024 cycles and vi inside its window; PMON_ACC is reported, never
       a lock condition
     - logic bench cases test_static_phase_plus_15ps and test_static_phase_minus_15ps (LOCKED, PMON_ACC
       reads +1024 and -1024)
     - met (logic bench)
   * - R2-2
     - The relock count never clears, so a die swept from -40 C to 125 C and back reaches FAIL
       after four healthy relocks
     - medium
     - The relock count clears after LOCKED has held for 2^16 reference cycles (262 us)
     - logic bench cases test_separated_relocks and test_relock_limit; the planted fault
       tests/faults/logic_relock_clear.patch fails both
     - met (logic bench)
   * - R2-3
     - The jitter budget leaves out vcm, whose noise reaches vp through Rp
     - high
     - fagus_vref filters its ladder tap ahead of the follower; the noise budget takes the .noise
       of fagus_vref at vcm through Kvp as a line of its own
     - noise budget line ``jitter_vcm_ps`` (model bench)
     - in the budget at every corner (README)
   * - R2-4
     - A 10 ns supply ramp can start a beta multiplier whose start-up branch is too weak
     - high
     - The bias bench starts the bias three ways: a 10 ns ramp, a 1 ms ramp, and a steady supply
       from the zero-current state; bias_start takes the worst
     - bias bench, every corner
     - met at every corner
   * - FL-1
     - With pump_en = 0 the pumps left nodes between two off switches, and the core had no
       operating point
     - high
     - Hand-written pumps keep their currents flowing: parked on vcm (cp_p) or on the dump (cp_i)
     - every loop-bench deck starts with no DC shunt
     - see the README's table; the starts are in bench/loop.py
   * - FL-2
     - A 1 Gohm DC shunt on every node loaded the filtered nbank line and slowed the ring 8 %
     - high
     - No rshunt in any deck; the settling and check runs take a 0.1 fF capacitive shunt, which
       moves no DC point
     - loop bench prints ``cshunt_ring_pct``
     - met
   * - FL-3
     - Kit standard cells inside the analog core (extracted parasitics) stopped the operating point
       and the time step
     - high
     - fagus_pfd and fagus_div_sync are written in transistors, {cwire} on every internal net
     - every loop-bench deck; no kit cell in the netlist
     - met
   * - FL-4
     - Six retiming flip-flops only delayed the first fb edge
     - medium
     - Two latches in fagus_div_sync; the first fb edge comes on the 16th ring edge after the release
       at every corner, and the loop bench places the release by that count
     - check run ``first_fb_periods`` and ``check_first_error_ps``
     - met at every corner (first error 82-250 ps, clean-clone CI run)
   * - FL-5
     - The phase sampler's SR latch starts at its metastable point
     - medium
     - The decks start it with early low (``.ic``)
     - every loop-bench deck
     - met
   * - FL-6
     - Band switches drew charge from the filtered nbank line, some 20 us to recover
     - high
     - Bank gates always on nbank, switches in the bank drains
     - vco bench ``band_settle_ns`` (band 7 to 8 with vi held)
     - see the README's table (vco bench)
   * - FL-7
     - The loop bench picked the band in the bypassed bias state
     - medium
     - The band sweep and trials run with bias_fast = 0
     - loop bench ring runs
     - met
   * - FL-8
     - The pumps' stacks and the divider set the simulation cost
     - medium
     - Pumps of 39 and 34 devices (were 260 and 145); the bench prints the CPU time of each run
     - loop bench ``cpu_*_s``
     - met (tt bench 15 minutes, slowest corner 24)
   * - FL-9
     - No whole-transistor settling run
     - medium
     - ``make loop-full`` runs the all-transistor settling at tt (80 reference cycles)
     - loop_full bench, recorded in the README
     - run at tt
   * - FL-10
     - The review table was not where the specification puts it
     - low
     - This file
     - none needed
     - met
   * - CR-1
     - The tt check run started from initial conditions on the ring, buffer, bias, vref, vi and vp
       only; the pumps, PFD, divider and sampler started at 0 V and the integral pump worked at
       about 15 %
     - critical
     - The check run starts from the core's own settled state in reset (three runs held in reset
       from the ring's and pumps' own operating points, every node settled within 2 mV over its
       last 10 ns); it fails where vp or vi moves more than 20 % off Ip/Cp or Ii/Ci per second of
       net up pulse. The whole core's own operating point fails at tt (doc/failures.md)
     - loop bench ``vp_move_ratio``, ``vi_move_ratio``, ``reset_drift_mv``; the start of each run
       in its log; tests/test_loop_bench.py (pump_moves)
     - see the README (loop bench); the core's operating point is pending (core_operating_point)
   * - CR-2
     - The settling run ended inside the integral path's slow tail, so residual_ps read the tail
     - high
     - The settling run goes on by 25-cycle chunks until the means of two successive 25-cycle
       windows agree within 0.5 ps, at most 400 cycles; residual_ps from the last window, its mean
       printed as ``settled_offset_ps``
     - loop bench ``settle_cycles``, ``settle_window_change_ps``, ``settled_offset_ps``;
       tests/test_loop_bench.py (settled, settle_figures)
     - see the README (loop bench)
   * - CR-3
     - Bias mirrors of 4-16 fins spread the ring about 9 % sigma at ss_cold
     - high
     - The bank diode is 96 fins at the ring's bank devices' density, the CTAT mirror a degenerated
       1:6 pair (160 and 960 fins) lifted by a level shifter, Nvgs 64 fins, the core four times
       wider; the vco bench runs the ten seeds at the 5.0 GHz band's hold level and at the bank's
       ends (``ring_spread_pct``, ``worst_seed_margin_low_pct``, ``worst_seed_margin_high_pct``).
       The bias now draws about 0.5 mW at tt against the plan's 0.1 mW. A triode device in series
       with the CTAT resistor lets the bank follow rscale about as weakly as the vi swing, so the
       bank holds where the passives cross the transistors
     - vco bench at every corner (ring spread 0.74-1.57 % sigma, worst seed -3.5 %); buffer bench
       under mismatch (duty rows); ``make crossings`` (doc/crossings.md); tests/test_vco.py
       (spread_pct, seed_margins_pct)
     - met in the clean-clone CI run of 22 December on aa59b35 (README), and at every crossing in
       the crossing runs of that day on a98670f and 48f5192
   * - CR-4
     - CML latch tails gated by the clock itself
     - high
     - Each latch of fagus_div_cml23 draws one tail current from ncml, steered by a clock pair
       between its sampling and hold pairs (hold side twice the sampling side); AC coupling and
       self-bias kept. The divider bench prints figures that fail both rows where nothing divides
       right; both CML fault patches rewritten for the new sheet
     - divider bench at every corner and both wire loads; the crossing of slow devices with fast
       passives at ss_hot; tests/test_divider.py (no_division_figures); the two CML faults
     - met (7.0 / 2.0 GHz everywhere, the crossing too, in the corner runs of 21 December)
   * - CR-5
     - The pumps' pairs share one gate line, not cascodes
     - medium
     - Each pump's sources and sinks sit under true cascodes on their own gate lines, each from a
       local diode fed by 10 uA (fagus_cp_p) or 20 uA (fagus_cp_i) from nb and pb; the sources,
       mirrors and reference diodes are sized in fins for the up/down match (1200 fins at 168 nm
       in fagus_cp_p; 960-fin source and sink and a 1920-fin mirror in fagus_cp_i). A first
       version on one-fin lines put extra charge on vi in the loop and widened the up/down spread
       (doc/failures.md)
     - pump bench at every corner (up/down sigma over ten seeds 3.1-5.7 %, current change over each
       window within 2.4 %, static phase 4.9-8.5 ps); loop bench at every corner (vp and vi moves
       0.91-0.98 times Ip/Cp and Ii/Ci); model bench at ff_cold
     - met in the runs of 22 December on the cascoded pumps (README)
   * - CR-6
     - The loop bench's release and preset were fixed for N = 20
     - high
     - The preset band and vi, the release (N - 5 ring periods ahead of the first fb edge) and the
       expected count follow ``--ndiv``
     - ``make loop-n16`` (bench loop_n16 at every corner); tests/test_loop_bench.py (fb_periods,
       check_figures at N = 16 and 20)
     - met: every loop row's figure at N = 16 at every corner, on the cascoded pumps, in the
       ``make loop-n16`` run of 22 December on eea21f3 (README, loop at N = 16)
   * - CR-7
     - A mismatch seed whose reset point failed ran on the nominal die's state as initial conditions
     - medium
     - A seed's reset point is solved again with the nominal die's as a nodeset; initial conditions
       only from the sample's own solved point; a seed with no start fails its bench
     - bench/spice.py (take_snapshot, snapshot_lines); buffer and pump benches' seeds
     - met in the code; the buffer bench's seeds in the README
   * - CR-8
     - The functions behind five loop rows had no test
     - high
     - Known-answer tests with both signs, N - 1 and 2N cycles, tails from the end, unequal values
       in both orders, and garbled inputs; each planted mutation fails them
     - tests/test_loop_bench.py
     - met (pytest)
   * - CR-9
     - The divider's source swing from a hand table; the pump spur from nominal passives
     - medium
     - The divider bench runs the ring at its corner through bands 0, 5, 10 and 15 in one run and
       gives each trial the ring's low and high levels at its frequency, interpolated between the
       bands (the table by corner name is gone). The pump bench takes Rp, Cp and Ci from an AC run
       of fagus_lf in its own folder and prints them. With Ci written 0.5 pF vi's ripple rises
       tenfold, but the spur moves by 0.3 dB: vp's ripple sets it, so that fault stays the peaking
       row's (doc/failures.md)
     - divider bench at tt and ss_cold on 65bdac2 and pump bench at tt on cd75d1b and on a copy
       with tests/faults/lf_integral_cap.patch (23 December); both benches at every corner in the
       clean-clone CI run on 955a2c1 (README); tests/test_divider.py, tests/test_pump.py
     - met: the divider divides right at 7.0 and 2.0 GHz and the pump's figures are unchanged at
       the corners run (README for every corner)
   * - CR-10
     - Model assertions only logged; model parameters not the corner's; drift of the wrong sign;
       stale corner files
     - high
     - model/run_logic.py prints model_violations and exits 1 when an assertion fired; the model
       bench adds the transistor divider's miscounts, and the project's row model_assertions
       (max 0) fails at that corner. The model bench
       measures at its corner and passes to the model: vcm and the window taps (fagus_vref's
       operating point), both pumps' down/up ratios, the sampler's offset (one run with the data
       edge stepped across the clock edge), the gains in the N = 16 band (one more ring trial;
       the ring model's gains are linear in the band's frequency through the two measured bands),
       the ring's drift (lock band at lock vi, 30 C apart), and the divider's range and delay: the
       logic on the model at N = 16 and 20 with the range open gives the lowest and highest
       frequencies the model's divider counts at, and the transistor divider runs at both. The
       drift case runs on each corner's measured drift; ``make rnm-cases`` writes
       tests/cases/rnm_CORNER.txt from the model bench's runs (model/rnm_cases.py), and the
       corners case runs at N = 16 and 20
     - tests/test_model_gate.py (tests/faults/rnm_pfd_reset_long.patch on a copy);
       tests/test_model_bench.py; model bench at every corner in ``make rnm-cases`` on 0964cc8
       (23 December): no assertion fired, drift +137 (tt), -438 (ss_cold), -51 (ss_hot), +267
       (ff_cold) and +519 (ff_hot) ppm/C, the divider right at 1.9-3.7 GHz (N = 16) and
       5.7-5.8 GHz (N = 20); logic bench cases test_temperature_drift_60c and
       test_corners_locked_quiet, which pass at every corner on those files; the clean-clone CI run on
       955a2c1, where the row model_assertions is met at every corner (README)
     - met; DR-5's spans stay short of the measured drift (dr5_drift in ``signoff/pending``)
   * - CR-11
     - Enable low keeps FAIL and the relock count; PMON_WIN overflows its accumulator
     - high
     - Enable low clears fail, band_fail, cal_fail, the relock count and the loss cause with the
       return to RESET; a PMON_WIN above 32767 is refused and flagged. The calibration case that
       cannot succeed now has a nearest code other than 31, and the reset test drives the bus unknown
     - logic bench cases test_disable_clears_flags, test_pmon_window_limit,
       test_calibration_nearest_kept (tests/faults/logic_cal_last_code.patch in
       tests/test_logic.py) and test_reset_outputs_known
     - met (logic bench)
   * - CR-12
     - CI took 87-94 of its 120 minutes
     - high
     - The simulator runner in bench/spice.py; a step collapse goes straight to the finer step;
       ring trials stepped in one run and the lock band found by halves; every bench's independent
       runs at once with each run's own CPU; shorter oscillator and buffer slots read from their
       waveforms; each divider code's operating point solved once; the locked rows run longest
       first; the loop bench's check run goes on beside its settling run; a ring deck after a
       sample's first tries the start that got the first through (no failed operating points
       before it at ff_cold); the lock and shunt trials at once, and no shunt trial in the model
       bench. The jitter estimate stays in the model bench, whose row (model.jitter_ps) is locked.
       Larger, finer-laddered and breakpoint-held steps for the settling run, the check run and the
       divider collapsed or saved nothing (doc/failures.md, CI time)
     - the clean-clone CI run's time and each bench's CPU (README); tests/test_loop_bench.py
       (ring characterisation's starts and shunt trial)
     - open: 2512 s (42 minutes) in the clean-clone CI run on 74a1a29, 2483 s on 667c607 and 2284 s
       on 8898094, then 3040 s (51 minutes) on aa59b35 and 2701 s (1 s over 45 minutes) on
       ca64355 the same day, with the same figures; on 23 December, with the model bench's corner
       parameters and the oscillator bench's first step at 2.8 ps, 2445 s on 983f0ce and 3297 s
       on 955a2c1 an hour later with the same benches and 30-60 % more CPU in every bench
       (README; ci_time in signoff/pending); with the logic's flow and its fault, 2710 s on
       4a1426e (about 314 CPU minutes), 2539 s on af00e27 (about 301) and 2409 s on 603c7ea
       (about 286)
   * - CR-13
     - PFD ref input tuned to the bench's ref line; a capacitor without cscale; a leakage comment
     - low
     - The ref input is sized as the fb side's, so both detector inputs are alike. The pump and loop
       benches drive ref_in through a CMOS buffer of the divider's fb buffer's size from a 30 ps
       source edge (bench/spice.py, reference_driver), in place of the 200 ohm and 10 fF line. The
       hold switch's comment gives its measured leakage (0.5-5.9 pA at ff_hot). The buffer's dummy
       load capacitor (Cdummy_load) scales with cscale
     - pump bench at every corner (static phase 7.1-10.8 ps in the clean-clone CI run on aa59b35);
       loop bench at every corner in that run (settled offset -1.75 to 3.39 ps); tests/test_pump.py
       (drivers alike); a leakage deck at ff_hot and tt; buffer bench at every corner
     - met
   * - CR-14
     - fagus_ctrl had never been placed, routed or timed. It has two clocks (ref_clk, and fb at up
       to about 430 MHz in the band search), a Gray sample on the falling reference edge, a Gray
       crossing from fb to ref_clk and three two-flop synchronisers, which a one-clock SDC would
       time as synchronous or leave untimed
     - high
     - flow/fagus_ctrl.sdc (ps) creates ref_clk at 4000 ps and fb at 2000 ps (500 MHz, above the
       divider's 7.0 GHz / 16). The Gray bus from fb to the falling reference edge is bounded by
       one fb period with ``set_max_delay -ignore_clock_latency`` and its hold check dropped, and
       the reset into fb's own synchroniser likewise; the falling-to-rising half-cycle path and
       the synchronisers' first flops are timed as ordinary ref_clk paths. Every port has an
       input or output delay against the mean clock arrival at the registers, each with its
       reason. The flow (flow/run.sh) runs the stock ORFS asap7 flow with CORNER = WC for
       synthesis, CORNERS = slow fast, a 5 % derate in the SDC, a 20 ps hold margin and the SDC
       read again after the tree
     - flow bench (bench/flow.py): ``setup_slack_ns``, ``hold_slack_ns`` and their per-corner
       forms, ``violations``, ``untimed`` (check_setup's lines: unconstrained endpoints, unclocked
       registers, loops), the crossing's paths in reports/fagus_crossing.rpt of its run;
       tests/test_flow.py (report readers)
     - met in the clean-clone CI runs on 4a1426e, af00e27 and 603c7ea (23 December): worst setup slack
       1.020 ns (slow corner), worst hold slack 0.019 ns (fast corner), no violation, nothing
       untimed (README, Layout of the logic)
   * - Layout fault
     - A slip in the logic's layout set-up: fb's period written 2.0 in the ps SDC, as if in ns
     - (planted)
     - tests/faults/flow_fb_period_ns.patch, applied to a copy by the sign-off's fault check
     - [[fault]] entry with fails = "spec:slack_setup"
     - caught in the clean-clone CI runs on 4a1426e, af00e27 and 603c7ea: setup slack -0.943 ns
   * - CR-15
     - Documents from earlier circuits: doc/cml_wire.md predates the steered CML latches, the
       README's N = 16 table is from eea21f3, before the bank's triode device, and
       doc/crossings.md is from a98670f and 48f5192
     - medium
     - ``make cml-wire``, ``make loop-n16`` and ``make crossings`` run again on the final design,
       each document written again from its run. doc/cml_wire.md gives each margin's move in its
       own unit beside the change in %, with the step of the search that found it. Each figure
       now worse has a line in doc/failures.md (the CML cell's smallest swing at ss_cold, the
       divider's lowest frequency with slow devices and fast passives). The divider's ring run at
       ss_cold with the high supply found no start, and takes the oscillator bench's held outputs
       under every start as its last pass
     - ``make cml-wire`` on 06776ce, ``make loop-n16`` on c86653b and ``make crossings`` on 18db9e3
       with its divider run at ss_cold and 0.735 V on 37519f0 (all 23 December);
       tests/test_cml_wire.py (the move column), tests/test_divider.py (the ring run's passes)
     - met: no margin of the CML cell moves by a step of its search with its wire loads doubled
       (the delay by 0.12-0.20 ps); at N = 16 every loop row is met at every corner; every block
       meets every row at every crossing (the bias at the passive crossings: pending row
       crossing_bias_passives)
   * - CR-16
     - After ten cycles the transistor check run's error is 1.6-2.9 times the model's (tt 57.6
       against 27.8 ps); a fit of its ring phase puts the ring 0.10-0.28 % below 5.0 GHz at the
       start, a frequency step the model's run lacks
     - medium
     - The check run did start slow. Its state in reset starts from initial conditions, whose
       device-internal nodes at 0 V kick the bias, and the kick leaves the bank line's filter
       (1 Mohm, 5.4 pF) 0.40-0.42 mV low; the reset runs' settled test cannot see a 5.4 us tail,
       and with df/dnbank of 20.4 GHz/V the ring ran about 0.17 % slow. Neither the capacitive
       shunt's correction nor the pumps' load on the bias moves it (a free-running core run and a
       ring deck with both pumps, at tt). The state now takes nbank from its operating point. The
       bench prints the model's agreement started on frequency (the row) and given the ring's
       offset over the 4 ns before the pumps turn on
     - loop bench: ``step_error_pct``, ``check_start_offset_pct``, ``step_error_offset_pct``;
       tests/test_model.py (the model's frequency offset), tests/test_loop_bench.py (the start
       offset)
     - met: in the clean-clone CI run on 1c3f901 (23 December) the model follows the check run
       within 0.8-3.6 % of its largest error at every corner (5.3-14.5 % in the run on 603c7ea), and
       at N = 16 within 1.2-4.0 % (``make loop-n16`` on c86653b); given the start offset
       (-0.05 to +0.29 %) for the whole run it is 3.5-10.6 % off, since vcm settles about 1 mV
       lower as the ring starts, so the start offset does not hold
   * - CR-17
     - The README's results table lost its header and separator lines, so it rendered as text
     - low
     - bench/datasheet.py writes the README's results table and the datasheet's tables from one
       file of figures collected from a CI run (doc/datasheet_figures.json), and the README's and
       the datasheet's lists of open items from signoff/pending
     - tests/test_datasheet.py, which renders every generated block again and fails where a
       committed one differs
     - met
   * - CR-18
     - Project files named issues by number (the pending list's ci_time, a failures heading)
     - low
     - Both reworded in the project's own terms
     - ``signoff/pending``, doc/failures.md
     - met
   * - Power by block
     - The specification's power row gives one total; the budget by block (ring 3.5, buffer 1.5,
       divider 1.4 mW ...) was never measured
     - low
     - Every block of the core on its own zero-volt supply source in the check run (the CML cell on
       a supply port of the divider's own), and the core on one more; the blocks must add up to the
       core's source within 0.5 % or the bench fails, and the rest of the bench's supply is its
       reference buffer
     - loop bench (``power_BLOCK_mw``, ``power_blocks_mw``, ``power_core_mw``,
       ``power_unassigned_mw``); tests/test_loop_bench.py (the split and the sum)
     - met: in the clean-clone CI run on 1c3f901 the blocks add up to the core's source at every
       corner (2.24 mW at tt, 3.30 mW at ff_hot, the highest); at tt the ring draws 0.64, the bias
       0.53, the buffer 0.45, the CML cell 0.35 and the rest 0.27 mW (doc/datasheet.md)
   * - Crossing: the bias's passives
     - signoff refuses rscale, cscale and cwire for the bias bench, whose own deck never names them,
       so ``make crossings`` runs the bias at the supply crossings only
     - low
     - none in the tool; its own deck runs with each passive crossing's corner lines in its place
     - the bias deck at both passive crossings (23 December): 32.5 and 52.1 ns
     - open (tool): crossing_bias_passives in ``signoff/pending``
   * - Two-core budget
     - CI on a two-core machine: at most 200 CPU minutes for the whole of ``.ci/run``, about 100
       minutes on two cores, where the clean-clone runs took about 280 CPU minutes
     - high
     - Cuts of work, not of checks (doc/failures.md, CI time): the divider's collapsed runs go on at
       3 ps before 2 ps and a trial's later codes start at the step that got its first through; the
       loop bench's 300 ns reset run goes on by gear at 50 ps where trap collapses; the PFD run stops
       after the pulse it reads; the pump bench's band search starts at band 10. Each bench starts
       as many ngspice runs as it has cores (nproc), and the benches' time-outs allow two cores.
       ``make test`` prints the CPU by bench, corner and fault
     - doc/ci_cuts.md (every figure of the run on d306259 against the run after the cuts, written by
       bench/ci_compare.py); the CPU table of bench/ci_cpu.py in the README; the clean-clone CI on
       two cores (``taskset -c 0,1``); tests/test_ci_cpu.py, tests/test_ci_compare.py,
       tests/test_jobs.py
     - open: ci_time in ``signoff/pending``; the clean-clone CI run on a7bc36e took 5231 s on eight
       cores and 632 CPU minutes in all (SIGNOFF PASS); the two-core run on 13e0a40 ran 39 minutes
       and was stopped, at its rate about 332 minutes in all; doc/ci_cuts.md: 1305 of 1320 figures
       equal
   * - Release readiness
     - Every row of ``signoff/pending`` must be mended, or stand with its best figure, three
       recorded attempts and its analysis, before a release
     - high
     - The list read row by row: the datasheet row is mended by doc/datasheet.md.
       core_operating_point stands with its attempts (gmin and source stepping, nodesets, solver
       settings, the core without a block) and its analysis in doc/failures.md. ci_time stands with
       its attempts in doc/failures.md (CI time), and ci_cut_divider_step waits on the model bench's
       divider step. dr5_drift and pump_ratio_spread stand with their
       best figures and their analysis in their reasons, but no design attempt on either is
       recorded, so neither is ready for a release. crossing_bias_passives waits on the tool
     - ``signoff/pending``; the README's and the datasheet's lists, written from it
     - open: no release is cut while dr5_drift and pump_ratio_spread lack their attempts
   * - Held band
     - A supply or temperature change after lock takes vi out of its window, and the loop relocks
     - medium
     - none in the circuit; stated in the datasheet (How to drive it)
     - none
     - open: dr5_drift in ``signoff/pending``
