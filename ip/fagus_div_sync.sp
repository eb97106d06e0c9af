* FAGUS divider reset retiming
.subckt fagus_div_sync clk rst rst_sync rst_cells vdd vss

* retiming clock from the ring
Xclock_buf vss vdd clk sync_clock BUFx2_ASAP7_75t_R
Xrst_inv vss vdd rst rst_b INVx1_ASAP7_75t_R

* six flops, set or cleared at once by rst, alternately (each QN inverts):
* rst_sync rises with rst and falls just after the sixth clk rising edge
* after rst falls, which puts the first fb edge N input periods after it
Xsync1 vss vdd sync_clock vss vdd rst_b sync1 DFFASRHQNx1_ASAP7_75t_R
Xsync2 vss vdd sync_clock sync1 rst_b vdd sync2 DFFASRHQNx1_ASAP7_75t_R
Xsync3 vss vdd sync_clock sync2 vdd rst_b sync3 DFFASRHQNx1_ASAP7_75t_R
Xsync4 vss vdd sync_clock sync3 rst_b vdd sync4 DFFASRHQNx1_ASAP7_75t_R
Xsync5 vss vdd sync_clock sync4 vdd rst_b sync5 DFFASRHQNx1_ASAP7_75t_R
Xsync6 vss vdd sync_clock sync5 rst_b vdd rst_sync DFFASRHQNx1_ASAP7_75t_R

* the CML cell takes rst_sync straight from the flop (it decides the edge);
* the CMOS cells are clocked a period later and take it through a buffer
Xrst_buf vss vdd rst_sync rst_cells BUFx2_ASAP7_75t_R

* wire loads
Cw_sync_clock sync_clock vss {cwire}
Cw_rst_b rst_b vss {cwire}
Cw_sync1 sync1 vss {cwire}
Cw_sync2 sync2 vss {cwire}
Cw_sync3 sync3 vss {cwire}
Cw_sync4 sync4 vss {cwire}
Cw_sync5 sync5 vss {cwire}
.ends fagus_div_sync
