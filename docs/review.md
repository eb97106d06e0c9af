# Design review table

The plan was reviewed twice before circuit work. The first round gave DR-1 to DR-10; a second reading
of the plan gave four more cases (R2-1 to R2-4). Each row names the test or run that covers the case
and where it stands. "Pending" rows are also in signoff/pending, with their reasons.

| case | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| DR-1 | The calibration force at full current moves the ring ~1 GHz, out of the divider's range | high | Force at Ip/4 through quarter fingers of fagus_cp_p; trim searched upward from code 0 | loop bench prints `force_up_ghz`, `force_down_ghz` and `fc_cal_mhz` from a transistor force step; model bench prints the extreme frequencies of SEARCH and CAL | force step measured on the transistor pumps and filter (loop bench); the model bench is pending |
| DR-2 | Bandwidth lands at the top of 6-12 MHz and only wc is trimmed | high | fc = 6.5 MHz, wp/wc = 10, Ii from the trimmed unit cells (Ii = Ip/2.5), vi and vp devices of one type and length | model bench rows loop_bw and peaking at N = 16 and 20, every corner | pending (model bench) |
| DR-3 | vcm is not stiff under the calibration force | medium | fagus_vref drives vcm from a flipped-voltage follower (Rout <= 40 ohm) | pump bench prints the vcm shift under the force | pending (pump bench) |
| DR-4 | Band bank fed raw from the beta multiplier misses the range at hot and cold corners | high | Temperature-flat bank branch with an RC of at most 30 kHz, bypassed while bias_fast = 1 | vco bench range rows at every corner; noise budget bias line; spur row | pending (vco bench, noise budget, pump bench) |
| DR-5 | Too little integral range after the search and none for drift after lock | high | Degenerated vi device; half a step plus a 60 C drift either side of the hold level; vi window comparators (fagus_viwin) | vco bench span below and above hold per band; model case drifting 60 C after lock | pending (vco bench, model) |
| DR-6 | Frequency monitor flags the lock it has just seen | high | Monitor armed on entering LOCKED with its history cleared, no flag before W + S | model bench monitor_quiet from reset; logic bench case | pending (logic, model) |
| DR-7 | Lock detector looser than the monitor | medium | Lock = no cycle slip over 1024 cycles and vi inside its window; at most three relocks | logic bench cases (slipping loop, ndiv write, relock limit) | pending (logic) |
| DR-8 | No defined start state for ring and divider | high | osc_rst pulls stage 1 apart; divider cells with reset, released together on the divider's own clock | loop bench `count_errors`, `sign_ok` and `first_fb_periods`; vco bench start from outp = outn | loop bench measured; vco bench pending |
| DR-9 | Static phase error under mismatch reaches ~40 ps | high | Reset pulse 25-40 ps; pump sources sized for sigma(dI/I) <= 7 % | pump bench static_phase row, nominal and 10 seeds, every corner | pending (pump bench) |
| DR-10 | Divider range short of what the loop visits | high | Rows tightened to 2.5-6.5 GHz (6.0 GHz with cmlwire = 2) | divider bench rows | pending (divider bench) |
| R2-1 | A die with 12 ps of static phase error reads all early (or all late) at the sampler, so a lock rule that needs a balanced phase monitor never declares lock | high | Lock from D unchanged over 1024 cycles and vi inside its window; PMON_ACC is reported, never a lock condition | logic bench cases with +15 ps and -15 ps of static phase error | pending (logic) |
| R2-2 | The relock count never clears, so a die swept from -40 C to 125 C and back reaches FAIL after four healthy relocks | medium | The relock count clears after LOCKED has held for 2^16 reference cycles (262 us) | logic bench cases: four well-separated relocks that succeed, and a loop that keeps dropping lock and must reach FAIL | pending (logic) |
| R2-3 | The jitter budget leaves out vcm, whose noise reaches vp through Rp unattenuated | high | fagus_vref filters its ladder tap ahead of the follower; the noise budget takes the .noise of fagus_vref at vcm through Kvp as a line of its own | noise budget line for vcm | block filtered; noise budget pending |
| R2-4 | A 10 ns supply ramp can start a beta multiplier whose start-up branch is too weak | high | The bias bench starts the bias three ways: a 10 ns ramp, a 1 ms ramp, and a steady supply from the zero-current state; bias_start takes the worst | bias bench, every corner | met at every corner (README results) |
