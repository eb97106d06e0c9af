v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1260 110 0 0 {name=p1 lab=inp}
C {ipin.sym} -1260 310 0 0 {name=p2 lab=inn}
C {ipin.sym} -1080 880 0 0 {name=p3 lab=p}
C {ipin.sym} -1080 725 0 0 {name=p4 lab=modin}
C {ipin.sym} -980 1390 0 0 {name=p5 lab=rst}
C {ipin.sym} -1260 210 0 0 {name=p6 lab=ncml}
C {opin.sym} 1760 150 0 0 {name=p7 lab=outp}
C {opin.sym} 1760 100 0 0 {name=p8 lab=outn}
C {opin.sym} 1600 1390 0 0 {name=p9 lab=modout}
C {iopin.sym} -1300 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} -1300 380 0 1 {name=p11 lab=vss}
N -1300 0 -670 0 {}
N -670 0 -230 0 {}
N -230 0 -110 0 {}
N -110 0 970 0 {}
N 970 0 1090 0 {}
N 1090 0 1900 0 {}
N -1300 380 -560 380 {}
N -560 380 -170 380 {}
N -170 380 130 380 {}
N 130 380 290 380 {}
N 290 380 1030 380 {}
N 1030 380 1330 380 {}
N 1330 380 1490 380 {}
N 1490 380 1900 380 {}
N -1260 110 -1210 110 {}
N -1260 310 -1210 310 {}
N -1150 110 -1060 110 {}
N -1060 110 -940 110 {}
N -1150 310 -1060 310 {}
N -1060 310 -940 310 {}
N -1060 170 -1060 210 {}
N -1060 210 -1060 250 {}
N -1260 210 -1210 210 {}
N -1150 210 -1060 210 {}
N -1060 210 -920 210 {}
N -230 0 -230 20 {}
N -110 0 -110 20 {}
N -230 80 -230 100 {}
N -230 100 -230 190 {}
N -230 100 290 100 {}
N 290 100 290 170 {}
N 290 170 290 190 {}
N 290 100 350 100 {}
N -110 80 -110 130 {}
N -110 130 -110 190 {}
N -110 130 0 130 {}
N 0 130 80 130 {}
N 80 130 110 130 {}
N 110 130 110 150 {}
N 110 150 110 190 {}
N 150 220 160 220 {}
N 160 170 160 220 {}
N 160 170 290 170 {}
N 240 220 250 220 {}
N 240 150 240 220 {}
N 110 150 240 150 {}
N -230 250 -230 270 {}
N -230 270 -170 270 {}
N -170 270 -140 270 {}
N -140 270 -110 270 {}
N -110 250 -110 270 {}
N -170 270 -170 290 {}
N 110 250 110 270 {}
N 110 270 130 270 {}
N 130 270 230 270 {}
N 230 270 290 270 {}
N 290 250 290 270 {}
N 130 270 130 290 {}
N 290 350 290 380 {}
N -670 0 -670 190 {}
N -450 130 -450 190 {}
N -450 130 -110 130 {}
N -670 250 -670 270 {}
N -670 270 -560 270 {}
N -560 270 -470 270 {}
N -470 270 -450 270 {}
N -450 250 -450 270 {}
N -560 270 -560 290 {}
N 970 0 970 20 {}
N 1090 0 1090 20 {}
N 970 80 970 100 {}
N 970 100 970 190 {}
N 970 100 1490 100 {}
N 1490 100 1490 170 {}
N 1490 170 1490 190 {}
N 1490 100 1550 100 {}
N 1090 80 1090 130 {}
N 1090 130 1090 190 {}
N 1090 130 1200 130 {}
N 1200 130 1280 130 {}
N 1280 130 1310 130 {}
N 1310 130 1310 150 {}
N 1310 150 1310 190 {}
N 1350 220 1360 220 {}
N 1360 170 1360 220 {}
N 1360 170 1490 170 {}
N 1440 220 1450 220 {}
N 1440 150 1440 220 {}
N 1310 150 1440 150 {}
N 970 250 970 270 {}
N 970 270 1030 270 {}
N 1030 270 1060 270 {}
N 1060 270 1090 270 {}
N 1090 250 1090 270 {}
N 1030 270 1030 290 {}
N 1310 250 1310 270 {}
N 1310 270 1330 270 {}
N 1330 270 1430 270 {}
N 1430 270 1490 270 {}
N 1490 250 1490 270 {}
N 1330 270 1330 290 {}
N 1490 350 1490 380 {}
N 1550 100 1760 100 {}
N -1300 600 -980 600 {}
N -980 600 -860 600 {}
N -860 600 -680 600 {}
N -680 600 -230 600 {}
N -230 600 -110 600 {}
N -110 600 970 600 {}
N 970 600 1090 600 {}
N 1090 600 1660 600 {}
N 1660 600 1900 600 {}
N -1300 980 -980 980 {}
N -980 980 -680 980 {}
N -680 980 -170 980 {}
N -170 980 130 980 {}
N 130 980 290 980 {}
N 290 980 1030 980 {}
N 1030 980 1330 980 {}
N 1330 980 1490 980 {}
N 1490 980 1660 980 {}
N 1660 980 1900 980 {}
N -980 600 -980 630 {}
N -860 600 -860 630 {}
N -980 690 -980 730 {}
N -980 730 -860 730 {}
N -860 690 -860 730 {}
N -980 730 -980 760 {}
N -980 820 -980 835 {}
N -980 835 -980 850 {}
N -980 910 -980 980 {}
N -1040 660 -1020 660 {}
N -1040 660 -1040 725 {}
N -1040 725 -1040 790 {}
N -1040 790 -1020 790 {}
N -1080 725 -1040 725 {}
N -1080 880 -1020 880 {}
N -680 600 -680 630 {}
N -680 950 -680 980 {}
N -720 660 -720 730 {}
N -720 730 -720 920 {}
N -680 690 -680 790 {}
N -680 790 -680 890 {}
N -860 730 -800 730 {}
N -800 730 -720 730 {}
N -680 790 -620 790 {}
N -230 600 -230 620 {}
N -110 600 -110 620 {}
N -230 680 -230 700 {}
N -230 700 -230 790 {}
N -230 700 290 700 {}
N 290 700 290 770 {}
N 290 770 290 790 {}
N 290 700 350 700 {}
N -110 680 -110 730 {}
N -110 730 -110 790 {}
N -110 730 0 730 {}
N 0 730 80 730 {}
N 80 730 110 730 {}
N 110 730 110 750 {}
N 110 750 110 790 {}
N 150 820 160 820 {}
N 160 770 160 820 {}
N 160 770 290 770 {}
N 240 820 250 820 {}
N 240 750 240 820 {}
N 110 750 240 750 {}
N -230 850 -230 870 {}
N -230 870 -170 870 {}
N -170 870 -140 870 {}
N -140 870 -110 870 {}
N -110 850 -110 870 {}
N -170 870 -170 890 {}
N 110 850 110 870 {}
N 110 870 130 870 {}
N 130 870 230 870 {}
N 230 870 290 870 {}
N 290 850 290 870 {}
N 130 870 130 890 {}
N 290 950 290 980 {}
N 970 600 970 620 {}
N 1090 600 1090 620 {}
N 970 680 970 700 {}
N 970 700 970 790 {}
N 970 700 1490 700 {}
N 1490 700 1490 770 {}
N 1490 770 1490 790 {}
N 1490 700 1550 700 {}
N 1090 680 1090 730 {}
N 1090 730 1090 790 {}
N 1090 730 1200 730 {}
N 1200 730 1280 730 {}
N 1280 730 1310 730 {}
N 1310 730 1310 750 {}
N 1310 750 1310 790 {}
N 1350 820 1360 820 {}
N 1360 770 1360 820 {}
N 1360 770 1490 770 {}
N 1440 820 1450 820 {}
N 1440 750 1440 820 {}
N 1310 750 1440 750 {}
N 970 850 970 870 {}
N 970 870 1030 870 {}
N 1030 870 1060 870 {}
N 1060 870 1090 870 {}
N 1090 850 1090 870 {}
N 1030 870 1030 890 {}
N 1310 850 1310 870 {}
N 1310 870 1330 870 {}
N 1330 870 1430 870 {}
N 1430 870 1490 870 {}
N 1490 850 1490 870 {}
N 1330 870 1330 890 {}
N 1490 950 1490 980 {}
N 1660 600 1660 630 {}
N 1660 690 1660 700 {}
N 1550 700 1660 700 {}
N 1660 930 1660 980 {}
N -1300 1200 -880 1200 {}
N -880 1200 -580 1200 {}
N -580 1200 -340 1200 {}
N -340 1200 -100 1200 {}
N -100 1200 140 1200 {}
N 140 1200 720 1200 {}
N 720 1200 840 1200 {}
N 840 1200 1050 1200 {}
N 1050 1200 1900 1200 {}
N -1300 1580 -880 1580 {}
N -880 1580 -580 1580 {}
N -580 1580 -340 1580 {}
N -340 1580 -100 1580 {}
N -100 1580 140 1580 {}
N 140 1580 780 1580 {}
N 780 1580 1050 1580 {}
N 1050 1580 1900 1580 {}
N -880 1200 -880 1230 {}
N -880 1550 -880 1580 {}
N -920 1260 -920 1390 {}
N -920 1390 -920 1520 {}
N -880 1290 -880 1390 {}
N -880 1390 -880 1490 {}
N -980 1390 -920 1390 {}
N -880 1390 -820 1390 {}
N -580 1200 -580 1250 {}
N -580 1530 -580 1580 {}
N -340 1200 -340 1250 {}
N -340 1530 -340 1580 {}
N -100 1200 -100 1250 {}
N -100 1530 -100 1580 {}
N 140 1200 140 1250 {}
N 140 1530 140 1580 {}
N 720 1200 720 1230 {}
N 840 1200 840 1230 {}
N 760 1260 780 1260 {}
N 780 1260 800 1260 {}
N 780 1260 780 1310 {}
N 720 1310 750 1310 {}
N 750 1310 780 1310 {}
N 720 1290 720 1310 {}
N 720 1310 720 1390 {}
N 840 1290 840 1320 {}
N 840 1320 840 1390 {}
N 720 1450 720 1470 {}
N 720 1470 780 1470 {}
N 780 1470 810 1470 {}
N 810 1470 840 1470 {}
N 840 1450 840 1470 {}
N 780 1470 780 1490 {}
N 780 1550 780 1580 {}
N 1050 1200 1050 1230 {}
N 1050 1550 1050 1580 {}
N 1010 1260 1010 1320 {}
N 1010 1320 1010 1520 {}
N 1050 1290 1050 1390 {}
N 1050 1390 1050 1490 {}
N 840 1320 940 1320 {}
N 940 1320 1010 1320 {}
N 1050 1390 1600 1390 {}
N -1220 1830 -1220 1850 {}
N -1000 1830 -1000 1850 {}
N -780 1830 -780 1850 {}
N -560 1830 -560 1850 {}
N -340 1830 -340 1850 {}
N -120 1830 -120 1850 {}
N 100 1830 100 1850 {}
N 320 1830 320 1850 {}
N -1300 1850 -1220 1850 {}
N -1220 1850 -1000 1850 {}
N -1000 1850 -780 1850 {}
N -780 1850 -560 1850 {}
N -560 1850 -340 1850 {}
N -340 1850 -120 1850 {}
N -120 1850 100 1850 {}
N 100 1850 320 1850 {}
N -1220 1970 -1220 1990 {}
N -1000 1970 -1000 1990 {}
N -780 1970 -780 1990 {}
N -560 1970 -560 1990 {}
N -340 1970 -340 1990 {}
N -120 1970 -120 1990 {}
N 100 1970 100 1990 {}
N 320 1970 320 1990 {}
N -1300 1990 -1220 1990 {}
N -1220 1990 -1000 1990 {}
N -1000 1990 -780 1990 {}
N -780 1990 -560 1990 {}
N -560 1990 -340 1990 {}
N -340 1990 -120 1990 {}
N -120 1990 100 1990 {}
N 100 1990 320 1990 {}
N -1220 2110 -1220 2130 {}
N -1000 2110 -1000 2130 {}
N -780 2110 -780 2130 {}
N -560 2110 -560 2130 {}
N -340 2110 -340 2130 {}
N -120 2110 -120 2130 {}
N 100 2110 100 2130 {}
N 320 2110 320 2130 {}
N -1300 2130 -1220 2130 {}
N -1220 2130 -1000 2130 {}
N -1000 2130 -780 2130 {}
N -780 2130 -560 2130 {}
N -560 2130 -340 2130 {}
N -340 2130 -120 2130 {}
N -120 2130 100 2130 {}
N 100 2130 320 2130 {}
N -1220 2250 -1220 2270 {}
T {FAGUS divider CML 2/3 cell} -1280 -220 0 0 0.6 0.6 {}
T {output latch A (master, slave) and delay latch (A one period late), clocked from the ring through Cc;
swallow = delayed A, and modin, and p: the master then takes one clock more. Each latch draws one tail
current from ncml, which its clock pair steers between the sampling and the hold pairs: two levels
(pair over clock pair) over the tail, so the tail nodes sit at 0.16-0.31 V at 0.665 V and 0.7 V} -1280 -150 0 0 0.25 0.25 {}
T {clock AC coupling and self-bias} -1280 -40 0 0 0.3 0.3 {}
C {capa.sym} -1180 110 3 0 {name=Cc_p value="\{10f*cscale\}" m=1}
C {capa.sym} -1180 310 3 0 {name=Cc_n value="\{10f*cscale\}" m=1}
C {lab_pin.sym} -940 110 0 1 {name=l6 sig_type=std_logic lab=clock}
C {lab_pin.sym} -940 310 0 1 {name=l7 sig_type=std_logic lab=clock_b}
C {res.sym} -1060 140 0 0 {name=Rb_p value="\{50k*rscale\}" m=1}
C {res.sym} -1060 280 2 0 {name=Rb_n value="\{50k*rscale\}" m=1}
C {res.sym} -1180 210 3 0 {name=Rf value="\{20k*rscale\}" m=1}
C {capa.sym} -920 240 0 0 {name=Cf value="\{20f*cscale\}" m=1}
C {lab_pin.sym} -920 270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 210 0 1 {name=l13 sig_type=std_logic lab=bias}
T {10 fF: 73-85 % of the ring
swing reaches the clock pairs} -1240 40 0 0 0.16 0.16 {}
T {Cc_n as Cc_p} -1220 345 0 0 0.16 0.16 {}
T {50 k with 10 fF: high-pass
near 0.3 GHz, far below
2.5 GHz; Rb_n as Rb_p} -1045 160 0 0 0.16 0.16 {}
T {isolates the shared ncml line
from clock feedthrough} -1255 240 0 0 0.16 0.16 {}
T {20 fF: filter corner 0.4 GHz;
bias: the tails' gate, and the
clock pairs' level through Rb} -900 280 0 0 0.16 0.16 {}
T {output latch, master (open while inp is low)} -640 -40 0 0 0.3 0.3 {}
C {res.sym} -110 50 0 0 {name=Rmaster_p value="\{1.6k*rscale\}" m=1}
C {res.sym} -230 50 0 0 {name=Rmaster_n value="\{1.6k*rscale\}" m=1}
C {capa.sym} 0 160 0 0 {name=Cmaster_p value="\{2f*cscale\}" m=1}
C {capa.sym} 350 130 0 0 {name=Cmaster_n value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 350 160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 190 0 1 {name=l25 sig_type=std_logic lab=vss}
C {nmos4.sym} -250 220 0 0 {w=16fin name=Nmaster_in_p model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -90 220 0 1 {w=16fin name=Nmaster_in_n model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -190 320 0 0 {w=8fin name=Nmaster_in_clock model=nmos_slvt nfin=8 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -470 220 0 0 {w=32fin name=Nmaster_swallow_p model=nmos_slvt nfin=32 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -690 220 0 0 {w=32fin name=Nmaster_swallow_n model=nmos_slvt nfin=32 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -580 320 0 0 {w=16fin name=Nmaster_swallow_clock model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 270 220 0 0 {w=36fin name=Nmaster_hold_p model=nmos_slvt nfin=36 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 350 100 0 1 {name=l33 sig_type=std_logic lab=master_n}
C {lab_wire.sym} 80 130 0 0 {name=l34 sig_type=std_logic lab=master_p}
C {lab_wire.sym} -140 270 0 0 {name=l35 sig_type=std_logic lab=master_in_tail}
C {lab_wire.sym} 230 270 0 0 {name=l36 sig_type=std_logic lab=master_hold_tail}
C {lab_pin.sym} -270 220 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} -70 220 0 1 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} -210 320 0 0 {name=l39 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 90 320 0 0 {name=l40 sig_type=std_logic lab=clock}
C {lab_pin.sym} 250 320 0 0 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} -230 220 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 320 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 320 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 320 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 220 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 220 0 0 {name=l48 sig_type=std_logic lab=vss}
C {nmos4.sym} 130 220 0 1 {w=36fin name=Nmaster_hold_n model=nmos_slvt nfin=36 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 110 320 0 0 {w=48fin name=Nmaster_hold_clock model=nmos_slvt nfin=48 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 270 320 0 0 {w=36fin name=Nmaster_tail model=nmos_rvt nfin=36 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_wire.sym} -470 270 0 0 {name=l52 sig_type=std_logic lab=master_swallow_tail}
C {lab_pin.sym} -710 220 0 0 {name=l53 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} -490 220 0 0 {name=l54 sig_type=std_logic lab=swallow_p}
C {lab_pin.sym} -600 320 0 0 {name=l55 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} -670 220 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} -450 220 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 320 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Rmaster_p, _n: 1.6 k: 0.23-0.36 V swing
on the whole tail in hold, a third of
it while sampling, for headroom at 0.665 V} -410 30 0 0 0.16 0.16 {}
T {2 fF: with the clock stopped
at its crossing the cell holds
its state (tt, ff_cold, ff_hot)} 390 172 0 0 0.16 0.16 {}
T {slvt: gain at the low
common mode; input pair
takes D = not A} -360 245 0 0 0.16 0.16 {}
T {clock pair: 8 + 16 sampling fins against a 48-fin hold switch,
so the hold pair takes two thirds of the tail at the crossing and
master and slave are never open together; equal switches let the
state run through both at 2 GHz, ss_hot with fast passives} -150 392 0 0 0.16 0.16 {}
T {cross-coupled hold pair on the
whole tail: regenerates the sample} 350 250 0 0 0.16 0.16 {}
T {the one tail: 9x the ncml diode, about 180 uA
at tt; rvt like the diode, gate on the filtered
bias, so its current ignores the clock amplitude} 320 345 0 0 0.16 0.16 {}
T {swallow pair on twice the
input pair's share of the tail,
overrides it; swallow_n dumps
the current while swallow is 0} -655 140 0 0 0.16 0.16 {}
T {2x the input switch} -535 350 0 0 0.16 0.16 {}
T {output latch, slave (open while inp is high)} 640 -40 0 0 0.3 0.3 {}
C {res.sym} 1090 50 0 0 {name=Rslave_p value="\{2.4k*rscale\}" m=1}
C {res.sym} 970 50 0 0 {name=Rslave_n value="\{2.4k*rscale\}" m=1}
C {capa.sym} 1200 160 0 0 {name=Cslave_p value="\{2f*cscale\}" m=1}
C {capa.sym} 1550 130 0 0 {name=Cslave_n value="\{2f*cscale\}" m=1}
C {lab_pin.sym} 1550 160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 190 0 1 {name=l73 sig_type=std_logic lab=vss}
C {nmos4.sym} 950 220 0 0 {w=24fin name=Nslave_in_p model=nmos_slvt nfin=24 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1110 220 0 1 {w=24fin name=Nslave_in_n model=nmos_slvt nfin=24 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1010 320 0 0 {w=16fin name=Nslave_in_clock model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1470 220 0 0 {w=24fin name=Nslave_hold_p model=nmos_slvt nfin=24 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1330 220 0 1 {w=24fin name=Nslave_hold_n model=nmos_slvt nfin=24 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1310 320 0 0 {w=32fin name=Nslave_hold_clock model=nmos_slvt nfin=32 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1470 320 0 0 {w=24fin name=Nslave_tail model=nmos_rvt nfin=24 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1550 100 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_wire.sym} 1280 130 0 0 {name=l82 sig_type=std_logic lab=outp}
C {lab_wire.sym} 1060 270 0 0 {name=l83 sig_type=std_logic lab=slave_in_tail}
C {lab_wire.sym} 1430 270 0 0 {name=l84 sig_type=std_logic lab=slave_hold_tail}
C {lab_pin.sym} 930 220 0 0 {name=l85 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1130 220 0 1 {name=l86 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 990 320 0 0 {name=l87 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1290 320 0 0 {name=l88 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1450 320 0 0 {name=l89 sig_type=std_logic lab=bias}
C {lab_pin.sym} 970 220 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 320 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 220 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 320 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 320 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 220 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 220 0 0 {name=l96 sig_type=std_logic lab=vss}
T {2.4 k on a 24-fin tail (120 uA at tt): the master's swing;
switches 16 and 32 fins, the hold side larger as in the master;
pairs of 24 fins near 5 uA a fin for headroom at 0.665 V} 1200 40 0 0 0.16 0.16 {}
C {lab_pin.sym} 1760 150 0 0 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1300 600 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1300 980 0 0 {name=l100 sig_type=std_logic lab=vss}
T {enable = modin and p} -1080 560 0 0 0.3 0.3 {}
C {res.sym} -110 650 0 0 {name=Rdelay_p value="\{4.7k*rscale\}" m=1}
C {res.sym} -230 650 0 0 {name=Rdelay_n value="\{4.7k*rscale\}" m=1}
C {capa.sym} 0 760 0 0 {name=Cdelay_p value="\{1f*cscale\}" m=1}
C {capa.sym} 350 730 0 0 {name=Cdelay_n value="\{1f*cscale\}" m=1}
C {lab_pin.sym} -980 660 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 660 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 790 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 880 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 835 0 0 {name=l110 sig_type=std_logic lab=enable_stack}
C {lab_pin.sym} -900 660 0 0 {name=l111 sig_type=std_logic lab=p}
T {small CMOS gates:
static control} -880 890 0 0 0.16 0.16 {}
C {nmos4.sym} -250 820 0 0 {w=12fin name=Ndelay_in_p model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -90 820 0 1 {w=12fin name=Ndelay_in_n model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -680 660 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 920 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_wire.sym} -800 730 0 0 {name=l117 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -620 790 0 1 {name=l118 sig_type=std_logic lab=enable}
T {delay latch, master (samples A)} -640 560 0 0 0.3 0.3 {}
C {nmos4.sym} -190 920 0 0 {w=8fin name=Ndelay_in_clock model=nmos_slvt nfin=8 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 270 820 0 0 {w=12fin name=Ndelay_hold_p model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 130 820 0 1 {w=12fin name=Ndelay_hold_n model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 110 920 0 0 {w=16fin name=Ndelay_hold_clock model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 350 760 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 790 0 1 {name=l125 sig_type=std_logic lab=vss}
C {nmos4.sym} 270 920 0 0 {w=12fin name=Ndelay_tail model=nmos_rvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {res.sym} 1090 650 0 0 {name=Rswallow_p value="\{4.7k*rscale\}" m=1}
C {res.sym} 970 650 0 0 {name=Rswallow_n value="\{4.7k*rscale\}" m=1}
C {capa.sym} 1200 760 0 0 {name=Cswallow_p value="\{1f*cscale\}" m=1}
C {capa.sym} 1550 730 0 0 {name=Cswallow_n value="\{1f*cscale\}" m=1}
C {nmos4.sym} 950 820 0 0 {w=12fin name=Nswallow_in_p model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1110 820 0 1 {w=12fin name=Nswallow_in_n model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 350 700 0 1 {name=l133 sig_type=std_logic lab=delay_n}
C {lab_wire.sym} 80 730 0 0 {name=l134 sig_type=std_logic lab=delay_p}
C {lab_wire.sym} -140 870 0 0 {name=l135 sig_type=std_logic lab=delay_in_tail}
C {lab_wire.sym} 230 870 0 0 {name=l136 sig_type=std_logic lab=delay_hold_tail}
C {lab_pin.sym} -270 820 0 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} -70 820 0 1 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} -210 920 0 0 {name=l139 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 90 920 0 0 {name=l140 sig_type=std_logic lab=clock}
C {lab_pin.sym} 250 920 0 0 {name=l141 sig_type=std_logic lab=bias}
C {lab_pin.sym} -230 820 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 920 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 820 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 920 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 290 920 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -110 820 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 820 0 0 {name=l148 sig_type=std_logic lab=vss}
T {4.7 k: half the slave's
current, twice its load} -400 630 0 0 0.16 0.16 {}
T {half the output latch load} 390 772 0 0 0.16 0.16 {}
T {half size: off
the critical loop} -350 840 0 0 0.16 0.16 {}
T {clock pair 8 and 16 fins, as the slave's at half size} -150 950 0 0 0.16 0.16 {}
T {cross-coupled hold pair,
as large as the input pair} 350 850 0 0 0.16 0.16 {}
T {one tail, 12 fins: half the slave's} 320 950 0 0 0.16 0.16 {}
T {delay latch, slave: swallow = A one period late, and modin, and p} 500 560 0 0 0.3 0.3 {}
C {nmos4.sym} 1010 920 0 0 {w=8fin name=Nswallow_in_clock model=nmos_slvt nfin=8 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1470 820 0 0 {w=12fin name=Nswallow_hold_p model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1330 820 0 1 {w=12fin name=Nswallow_hold_n model=nmos_slvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1310 920 0 0 {w=16fin name=Nswallow_hold_clock model=nmos_slvt nfin=16 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1550 760 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 790 0 1 {name=l161 sig_type=std_logic lab=vss}
C {nmos4.sym} 1470 920 0 0 {w=12fin name=Nswallow_tail model=nmos_rvt nfin=12 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 1640 900 0 0 {w=4fin name=Nswallow_clear model=nmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} 1640 660 0 0 {w=4fin name=Nswallow_clear_b model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -1000 660 0 0 {w=2fin name=Nenable_nand_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -880 660 0 0 {w=2fin name=Nenable_nand_p2 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 790 0 0 {w=2fin name=Nenable_nand_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 880 0 0 {w=2fin name=Nenable_nand_n2 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1550 700 0 1 {name=l169 sig_type=std_logic lab=swallow_n}
C {lab_wire.sym} 1280 730 0 0 {name=l170 sig_type=std_logic lab=swallow_p}
C {lab_wire.sym} 1060 870 0 0 {name=l171 sig_type=std_logic lab=swallow_in_tail}
C {lab_wire.sym} 1430 870 0 0 {name=l172 sig_type=std_logic lab=swallow_hold_tail}
C {lab_pin.sym} 930 820 0 0 {name=l173 sig_type=std_logic lab=delay_p}
C {lab_pin.sym} 1130 820 0 1 {name=l174 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} 990 920 0 0 {name=l175 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1290 920 0 0 {name=l176 sig_type=std_logic lab=clock_b}
C {lab_pin.sym} 1450 920 0 0 {name=l177 sig_type=std_logic lab=bias}
C {lab_pin.sym} 970 820 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 920 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 820 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 920 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 920 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1090 820 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1310 820 0 0 {name=l184 sig_type=std_logic lab=vss}
T {sizes as the delay master} 1200 640 0 0 0.16 0.16 {}
C {pmos4.sym} -700 660 0 0 {w=2fin name=Nenable_inv_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1620 660 0 0 {name=l187 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1660 660 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {nmos4.sym} -700 920 0 0 {w=2fin name=Nenable_inv_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1660 870 0 1 {name=l190 sig_type=std_logic lab=swallow_p}
C {lab_pin.sym} 1620 900 0 0 {name=l191 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1660 900 0 1 {name=l192 sig_type=std_logic lab=vss}
T {modin and p low: swallow 0;
full gate drive beats the 12-fin
tail (swallow_p under 0.35 V)} 1690 930 0 0 0.16 0.16 {}
T {pulls the other
side up} 1690 680 0 0 0.16 0.16 {}
C {lab_pin.sym} -1300 1200 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1300 1580 0 0 {name=l196 sig_type=std_logic lab=vss}
T {reset: A = 1, delay latches 0} -1080 1160 0 0 0.3 0.3 {}
C {pmos4.sym} -900 1260 0 0 {w=2fin name=Nrst_inv_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {inverter for the pull-ups} -865 1278 0 0 0.16 0.16 {}
C {nmos4.sym} -900 1520 0 0 {w=2fin name=Nrst_inv_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -880 1260 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 1520 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 1390 0 1 {name=l203 sig_type=std_logic lab=rst_b}
C {nmos4.sym} -600 1500 0 0 {w=4fin name=Nrst_master_n model=nmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -600 1280 0 0 {w=4fin name=Nrst_master_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -580 1310 0 1 {name=l206 sig_type=std_logic lab=master_p}
C {lab_pin.sym} -580 1470 0 1 {name=l207 sig_type=std_logic lab=master_n}
C {lab_pin.sym} -620 1280 0 0 {name=l208 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -620 1500 0 0 {name=l209 sig_type=std_logic lab=rst}
C {lab_pin.sym} -580 1280 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1500 0 1 {name=l211 sig_type=std_logic lab=vss}
T {4 fins: beats the input
pair, which fights it} -620 1420 0 0 0.16 0.16 {}
T {pull-up of the other side} -620 1340 0 0 0.16 0.16 {}
C {nmos4.sym} -360 1500 0 0 {w=4fin name=Nrst_slave_n model=nmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -360 1280 0 0 {w=4fin name=Nrst_slave_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -340 1310 0 1 {name=l216 sig_type=std_logic lab=outp}
C {lab_pin.sym} -340 1470 0 1 {name=l217 sig_type=std_logic lab=outn}
C {lab_pin.sym} -380 1280 0 0 {name=l218 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -380 1500 0 0 {name=l219 sig_type=std_logic lab=rst}
C {lab_pin.sym} -340 1280 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 1500 0 1 {name=l221 sig_type=std_logic lab=vss}
T {as the master} -380 1420 0 0 0.16 0.16 {}
T {pull-up of the other side} -380 1340 0 0 0.16 0.16 {}
C {nmos4.sym} -120 1500 0 0 {w=4fin name=Nrst_delay_p model=nmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -120 1280 0 0 {w=4fin name=Nrst_delay_n model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -100 1310 0 1 {name=l226 sig_type=std_logic lab=delay_n}
C {lab_pin.sym} -100 1470 0 1 {name=l227 sig_type=std_logic lab=delay_p}
C {lab_pin.sym} -140 1280 0 0 {name=l228 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -140 1500 0 0 {name=l229 sig_type=std_logic lab=rst}
C {lab_pin.sym} -100 1280 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1500 0 1 {name=l231 sig_type=std_logic lab=vss}
T {delay latch to 0} -140 1420 0 0 0.16 0.16 {}
T {pull-up of the other side} -140 1340 0 0 0.16 0.16 {}
C {nmos4.sym} 120 1500 0 0 {w=4fin name=Nrst_swallow_p model=nmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} 120 1280 0 0 {w=4fin name=Nrst_swallow_n model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 140 1310 0 1 {name=l236 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 140 1470 0 1 {name=l237 sig_type=std_logic lab=swallow_p}
C {lab_pin.sym} 100 1280 0 0 {name=l238 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 100 1500 0 0 {name=l239 sig_type=std_logic lab=rst}
C {lab_pin.sym} 140 1280 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 1500 0 1 {name=l241 sig_type=std_logic lab=vss}
T {swallow to 0} 100 1420 0 0 0.16 0.16 {}
T {pull-up of the other side} 100 1340 0 0 0.16 0.16 {}
T {modout: swallow as a CMOS level} 500 1160 0 0 0.3 0.3 {}
C {nmos4.sym} 700 1420 0 0 {w=1fin name=Nmodout_in_p model=nmos_rvt nfin=1 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {mirror load} 630 1275 0 0 0.16 0.16 {}
C {nmos4.sym} 860 1420 0 1 {w=1fin name=Nmodout_in_n model=nmos_rvt nfin=1 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {mirror load} 870 1275 0 0 0.16 0.16 {}
C {nmos4.sym} 760 1520 0 0 {w=1fin name=Nmodout_tail model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {one fin: slow status output} 510 1445 0 0 0.16 0.16 {}
C {pmos4.sym} 740 1260 0 1 {w=1fin name=Nmodout_load_d model=pmos_rvt nfin=1 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {output side} 895 1400 0 0 0.16 0.16 {}
C {pmos4.sym} 820 1260 0 0 {w=1fin name=Nmodout_load model=pmos_rvt nfin=1 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {long switch limits the current} 820 1525 0 0 0.16 0.16 {}
C {lab_pin.sym} 720 1260 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 1260 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1420 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1420 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1520 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1520 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 750 1310 0 0 {name=l261 sig_type=std_logic lab=modout_mirror}
C {lab_wire.sym} 810 1470 0 0 {name=l262 sig_type=std_logic lab=modout_tail}
C {lab_pin.sym} 680 1420 0 0 {name=l263 sig_type=std_logic lab=swallow_n}
C {lab_pin.sym} 880 1420 0 1 {name=l264 sig_type=std_logic lab=swallow_p}
C {pmos4.sym} 1030 1260 0 0 {w=1fin name=Nmodout_inv_p model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {inverter to the rail; weak and long: a 2-fin
inverter into the bare modout wire switched
in 2-3 ps at ff_cold and collapsed the
simulator's time step} 1065 1278 0 0 0.16 0.16 {}
C {nmos4.sym} 1030 1520 0 0 {w=1fin name=Nmodout_inv_n model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the pull-up} 1065 1538 0 0 0.16 0.16 {}
C {lab_pin.sym} 1050 1260 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 1520 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_wire.sym} 940 1320 0 0 {name=l271 sig_type=std_logic lab=modout_amp}
T {wire loads, one a local net} -1300 1720 0 0 0.3 0.3 {}
C {capa.sym} -1220 1800 0 0 {name=Cw_clock value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1220 1770 0 1 {name=l274 sig_type=std_logic lab=clock}
C {capa.sym} -1000 1800 0 0 {name=Cw_clock_b value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1000 1770 0 1 {name=l276 sig_type=std_logic lab=clock_b}
C {capa.sym} -780 1800 0 0 {name=Cw_bias value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -780 1770 0 1 {name=l278 sig_type=std_logic lab=bias}
C {capa.sym} -560 1800 0 0 {name=Cw_master_p value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -560 1770 0 1 {name=l280 sig_type=std_logic lab=master_p}
C {capa.sym} -340 1800 0 0 {name=Cw_master_n value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -340 1770 0 1 {name=l282 sig_type=std_logic lab=master_n}
C {capa.sym} -120 1800 0 0 {name=Cw_master_in_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -120 1770 0 1 {name=l284 sig_type=std_logic lab=master_in_tail}
C {capa.sym} 100 1800 0 0 {name=Cw_swallow_p value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 100 1770 0 1 {name=l286 sig_type=std_logic lab=swallow_p}
C {capa.sym} 320 1800 0 0 {name=Cw_master_swallow_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 320 1770 0 1 {name=l288 sig_type=std_logic lab=master_swallow_tail}
C {lab_pin.sym} -1300 1850 0 0 {name=l289 sig_type=std_logic lab=vss}
C {capa.sym} -1220 1940 0 0 {name=Cw_swallow_n value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1220 1910 0 1 {name=l291 sig_type=std_logic lab=swallow_n}
C {capa.sym} -1000 1940 0 0 {name=Cw_master_hold_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1000 1910 0 1 {name=l293 sig_type=std_logic lab=master_hold_tail}
C {capa.sym} -780 1940 0 0 {name=Cw_slave_in_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -780 1910 0 1 {name=l295 sig_type=std_logic lab=slave_in_tail}
C {capa.sym} -560 1940 0 0 {name=Cw_slave_hold_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -560 1910 0 1 {name=l297 sig_type=std_logic lab=slave_hold_tail}
C {capa.sym} -340 1940 0 0 {name=Cw_delay_p value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -340 1910 0 1 {name=l299 sig_type=std_logic lab=delay_p}
C {capa.sym} -120 1940 0 0 {name=Cw_delay_n value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -120 1910 0 1 {name=l301 sig_type=std_logic lab=delay_n}
C {capa.sym} 100 1940 0 0 {name=Cw_delay_in_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 100 1910 0 1 {name=l303 sig_type=std_logic lab=delay_in_tail}
C {capa.sym} 320 1940 0 0 {name=Cw_delay_hold_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 320 1910 0 1 {name=l305 sig_type=std_logic lab=delay_hold_tail}
C {lab_pin.sym} -1300 1990 0 0 {name=l306 sig_type=std_logic lab=vss}
C {capa.sym} -1220 2080 0 0 {name=Cw_swallow_in_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1220 2050 0 1 {name=l308 sig_type=std_logic lab=swallow_in_tail}
C {capa.sym} -1000 2080 0 0 {name=Cw_swallow_hold_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1000 2050 0 1 {name=l310 sig_type=std_logic lab=swallow_hold_tail}
C {capa.sym} -780 2080 0 0 {name=Cw_enable_b value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -780 2050 0 1 {name=l312 sig_type=std_logic lab=enable_b}
C {capa.sym} -560 2080 0 0 {name=Cw_enable value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -560 2050 0 1 {name=l314 sig_type=std_logic lab=enable}
C {capa.sym} -340 2080 0 0 {name=Cw_enable_stack value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -340 2050 0 1 {name=l316 sig_type=std_logic lab=enable_stack}
C {capa.sym} -120 2080 0 0 {name=Cw_rst_b value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -120 2050 0 1 {name=l318 sig_type=std_logic lab=rst_b}
C {capa.sym} 100 2080 0 0 {name=Cw_modout_mirror value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 100 2050 0 1 {name=l320 sig_type=std_logic lab=modout_mirror}
C {capa.sym} 320 2080 0 0 {name=Cw_modout_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} 320 2050 0 1 {name=l322 sig_type=std_logic lab=modout_tail}
C {lab_pin.sym} -1300 2130 0 0 {name=l323 sig_type=std_logic lab=vss}
C {capa.sym} -1220 2220 0 0 {name=Cw_modout_amp value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1220 2190 0 1 {name=l325 sig_type=std_logic lab=modout_amp}
C {lab_pin.sym} -1300 2270 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 350 0 1 {name=l400 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} -560 350 0 1 {name=l401 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 130 350 0 1 {name=l402 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 290 290 0 1 {name=l403 sig_type=std_logic lab=master_tail}
C {lab_pin.sym} 1030 350 0 1 {name=l404 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1330 350 0 1 {name=l405 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} 1490 290 0 1 {name=l406 sig_type=std_logic lab=slave_tail}
C {lab_pin.sym} -170 950 0 1 {name=l407 sig_type=std_logic lab=delay_tail}
C {lab_pin.sym} 130 950 0 1 {name=l408 sig_type=std_logic lab=delay_tail}
C {lab_pin.sym} 290 890 0 1 {name=l409 sig_type=std_logic lab=delay_tail}
C {lab_pin.sym} 1030 950 0 1 {name=l410 sig_type=std_logic lab=swallow_tail}
C {lab_pin.sym} 1330 950 0 1 {name=l411 sig_type=std_logic lab=swallow_tail}
C {lab_pin.sym} 1490 890 0 1 {name=l412 sig_type=std_logic lab=swallow_tail}
C {capa.sym} -1000 2220 0 0 {name=Cw_master_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -1000 2190 0 1 {name=l414 sig_type=std_logic lab=master_tail}
N -1000 2250 -1000 2270 {}
C {capa.sym} -780 2220 0 0 {name=Cw_slave_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -780 2190 0 1 {name=l417 sig_type=std_logic lab=slave_tail}
N -780 2250 -780 2270 {}
C {capa.sym} -560 2220 0 0 {name=Cw_delay_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -560 2190 0 1 {name=l420 sig_type=std_logic lab=delay_tail}
N -560 2250 -560 2270 {}
C {capa.sym} -340 2220 0 0 {name=Cw_swallow_tail value="\{cwire*cmlwire\}" m=1}
C {lab_pin.sym} -340 2190 0 1 {name=l423 sig_type=std_logic lab=swallow_tail}
N -340 2250 -340 2270 {}
N -1300 2270 -1220 2270 {}
N -1220 2270 -1000 2270 {}
N -1000 2270 -780 2270 {}
N -780 2270 -560 2270 {}
N -560 2270 -340 2270 {}
