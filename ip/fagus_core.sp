* FAGUS PLL core
.subckt fagus_core ref_in band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 p3 p2 p1 p0
+ pump_en frc_up frc_dn hold osc_rst div_rst bias_fast clk_out fb early vi_lo vi_hi vdd vss

* bias and references
xbias bias_fast nb pb ncml nbank vdd vss fagus_bias
xvref vcm vwlo vwhi vdd vss fagus_vref

* detector and pumps
xpfd ref_in fb up upb dn dnb vdd vss fagus_pfd
xcpp up upb dn dnb pump_en frc_up frc_dn trim4 trim3 trim2 trim1 trim0 nb pb vcm vp vdd vss fagus_cp_p
xcpi up upb dn dnb pump_en trim4 trim3 trim2 trim1 trim0 nb pb vi vdd vss fagus_cp_i

* filter and its hold
Nholdp holdb hold vdd vdd pmos_rvt nfin=2 l=42n
Nholdn holdb hold vss vss nmos_rvt nfin=2 l=42n
xlf vp vi vcm hold holdb vdd vss fagus_lf
xwin vi vwlo vwhi vi_lo vi_hi vdd vss fagus_viwin

* oscillator and output
xring vp vi band3 band2 band1 band0 nbank osc_rst outp outn vdd vss fagus_ring
xbuf outp outn clk_out vdd vss fagus_buf

* feedback divider and phase sampler
xdiv outp outn p3 p2 p1 p0 div_rst ncml fb vdd vss fagus_div
xsamp ref_in fb early vdd vss fagus_sampler

* wire loads of the nets local to the core
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_ncml ncml vss {cwire}
Cw_nbank nbank vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_vwlo vwlo vss {cwire}
Cw_vwhi vwhi vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vp vp vss {cwire}
Cw_vi vi vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends fagus_core
