* FAGUS divider reset retiming
.subckt fagus_div_sync clk rst rst_sync rst_cells vdd vss
* rst high clears both state latches at once. After rst falls, a short pulse at each rising
* clk edge sets the first latch, and at the next edge the second, whose set path passes the
* first latch's state delayed past the end of the pulse: rst_sync falls on the second
* rising clk edge after rst falls.

* clock input: weak pull-down against a strong slvt pull-up puts the trip point near the
* middle of the ring swing (trip 0.42-0.50 V over the corners, swing about 0.3 V to vdd);
* 1 + 4 fins of gate on the ring. A two-high pull-down stack would float at -40 C.
Nin_n clock_b clk vss vss nmos_rvt nfin=1 l=21n
Nin_p clock_b clk vdd vdd pmos_slvt nfin=4 l=21n
Nclock_n clock clock_b vss vss nmos_rvt nfin=2 l=21n
Nclock_p clock clock_b vdd vdd pmos_rvt nfin=2 l=21n

* edge pulse: late1 (clock once more inverted, a sharp edge even when clk is slow) low while
* late4, three gates later, is still low. A NOR on clock_b itself gave a runt pulse at slow
* edges (0.55-0.62 V at 2.5 GHz tt and 1 GHz ff_hot) that could not set the second latch.
Nlate1_n late1 clock vss vss nmos_rvt nfin=1 l=21n
Nlate1_p late1 clock vdd vdd pmos_rvt nfin=1 l=21n
Nlate2_n late2 late1 vss vss nmos_rvt nfin=1 l=21n
Nlate2_p late2 late1 vdd vdd pmos_rvt nfin=1 l=21n
Nlate3_n late3 late2 vss vss nmos_rvt nfin=1 l=21n
Nlate3_p late3 late2 vdd vdd pmos_rvt nfin=1 l=21n
Nlate4_n late4 late3 vss vss nmos_rvt nfin=1 l=21n
Nlate4_p late4 late3 vdd vdd pmos_rvt nfin=1 l=21n
* pulse = NOR(late1, late4); late4 on top keeps the stack node tied between edges
Npulse_n1 pulse late1 vss vss nmos_rvt nfin=2 l=21n
Npulse_n2 pulse late4 vss vss nmos_rvt nfin=2 l=21n
Npulse_p1 pulse_m late4 vdd vdd pmos_rvt nfin=3 l=21n
Npulse_p2 pulse late1 pulse_m vdd pmos_rvt nfin=3 l=21n

* reset input, four gates late: the pulse starts three gates after clock_b, so the release
* meets the pulse of the clk crossing just before it rather than after it, which puts the
* latency boundary 10-35 ps after a crossing
Nrst_in_b_n rst_in_b rst vss vss nmos_rvt nfin=1 l=21n
Nrst_in_b_p rst_in_b rst vdd vdd pmos_rvt nfin=1 l=21n
Nrst_mid_n rst_mid rst_in_b vss vss nmos_rvt nfin=1 l=21n
Nrst_mid_p rst_mid rst_in_b vdd vdd pmos_rvt nfin=1 l=21n
Nrst_mid_b_n rst_mid_b rst_mid vss vss nmos_rvt nfin=1 l=21n
Nrst_mid_b_p rst_mid_b rst_mid vdd vdd pmos_rvt nfin=1 l=21n
Nrst_in_n rst_in rst_mid_b vss vss nmos_rvt nfin=2 l=21n
Nrst_in_p rst_in rst_mid_b vdd vdd pmos_rvt nfin=2 l=21n

* reset complement: supply of the state latches' pull-ups, so that no stack node floats
* in reset
Nrst_b_n rst_b rst_in vss vss nmos_rvt nfin=2 l=21n
Nrst_b_p rst_b rst_in vdd vdd pmos_rvt nfin=2 l=21n

* first state latch: pulse sets it, rst clears it
Nset1_n state1_b pulse vss vss nmos_rvt nfin=2 l=21n
Nkeep1_n state1_b state1 vss vss nmos_rvt nfin=1 l=21n
Nkeep1_p1 keep1_m pulse vdd vdd pmos_rvt nfin=1 l=21n
Nkeep1_p2 state1_b state1 keep1_m vdd pmos_rvt nfin=1 l=21n
Nclr1_n state1 rst_in vss vss nmos_rvt nfin=2 l=21n
Nst1_n state1 state1_b vss vss nmos_rvt nfin=1 l=21n
Nst1_p state1 state1_b rst_b vdd pmos_rvt nfin=2 l=21n

* first state delayed three gates, inverted: it must not reach the second latch
* before the pulse that set the first one has ended
Nhold1_n hold1 state1 vss vss nmos_rvt nfin=1 l=21n
Nhold1_p hold1 state1 vdd vdd pmos_rvt nfin=1 l=21n
Nhold2_n hold2 hold1 vss vss nmos_rvt nfin=1 l=21n
Nhold2_p hold2 hold1 vdd vdd pmos_rvt nfin=1 l=21n
Nhold3_n hold3 hold2 vss vss nmos_rvt nfin=1 l=21n
Nhold3_p hold3 hold2 vdd vdd pmos_rvt nfin=1 l=21n

* second state latch: the pulse passes hold3 (low once the first latch is set) onto state2_b
Nset2_n state2_b pulse hold3 vss nmos_rvt nfin=2 l=21n
Nkeep2_n state2_b state2 vss vss nmos_rvt nfin=1 l=21n
Nkeep2_p1 keep2_m pulse vdd vdd pmos_rvt nfin=1 l=21n
Nkeep2_p2 state2_b state2 keep2_m vdd pmos_rvt nfin=1 l=21n
Nclr2_n state2 rst_in vss vss nmos_rvt nfin=2 l=21n
Nst2_n state2 state2_b vss vss nmos_rvt nfin=1 l=21n
Nst2_p state2 state2_b rst_b vdd pmos_rvt nfin=2 l=21n

* rst_sync drives the CML cell's reset, about 8 fins of gate
Nsync_n rst_sync state2 vss vss nmos_rvt nfin=2 l=21n
Nsync_p rst_sync state2 vdd vdd pmos_rvt nfin=3 l=21n

* rst_cells buffer: three 2/3 cells, about 18 fins of gate
Ncells1_n cells_b rst_sync vss vss nmos_rvt nfin=1 l=21n
Ncells1_p cells_b rst_sync vdd vdd pmos_rvt nfin=2 l=21n
Ncells2_n rst_cells cells_b vss vss nmos_rvt nfin=3 l=21n
Ncells2_p rst_cells cells_b vdd vdd pmos_rvt nfin=4 l=21n

* wire loads
Cw_clock_b clock_b vss {cwire}
Cw_clock clock vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_late4 late4 vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_pulse_m pulse_m vss {cwire}
Cw_rst_in_b rst_in_b vss {cwire}
Cw_rst_mid rst_mid vss {cwire}
Cw_rst_mid_b rst_mid_b vss {cwire}
Cw_rst_in rst_in vss {cwire}
Cw_rst_b rst_b vss {cwire}
Cw_state1_b state1_b vss {cwire}
Cw_state1 state1 vss {cwire}
Cw_keep1_m keep1_m vss {cwire}
Cw_hold1 hold1 vss {cwire}
Cw_hold2 hold2 vss {cwire}
Cw_hold3 hold3 vss {cwire}
Cw_state2_b state2_b vss {cwire}
Cw_state2 state2 vss {cwire}
Cw_keep2_m keep2_m vss {cwire}
Cw_cells_b cells_b vss {cwire}
.ends fagus_div_sync
