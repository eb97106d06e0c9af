v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 1400 0 0 {name=p1 lab=clk}
C {ipin.sym} -1100 1450 0 0 {name=p2 lab=clkb}
C {ipin.sym} -1080 350 0 0 {name=p3 lab=p}
C {ipin.sym} -1080 800 0 0 {name=p4 lab=modin}
C {ipin.sym} -1100 1500 0 0 {name=p5 lab=rst}
C {opin.sym} 1380 120 0 0 {name=p6 lab=out}
C {opin.sym} 1380 150 0 0 {name=p7 lab=outb}
C {opin.sym} 1380 760 0 0 {name=p8 lab=modout}
C {iopin.sym} -1200 0 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1200 420 0 1 {name=p10 lab=vss}
N -1200 0 -980 0 {}
N -980 0 -820 0 {}
N -820 0 -600 0 {}
N -600 0 -480 0 {}
N -480 0 -300 0 {}
N -300 0 -20 0 {}
N -20 0 100 0 {}
N 100 0 260 0 {}
N 260 0 460 0 {}
N 460 0 880 0 {}
N 880 0 1000 0 {}
N 1000 0 1160 0 {}
N 1160 0 1360 0 {}
N 1360 0 1400 0 {}
N -1200 420 -980 420 {}
N -980 420 -820 420 {}
N -820 420 -600 420 {}
N -600 420 -300 420 {}
N -300 420 -20 420 {}
N -20 420 100 420 {}
N 100 420 260 420 {}
N 260 420 460 420 {}
N 460 420 880 420 {}
N 880 420 1000 420 {}
N 1000 420 1160 420 {}
N 1160 420 1360 420 {}
N 1360 420 1400 420 {}
N -980 0 -980 30 {}
N -820 0 -820 30 {}
N -980 90 -980 110 {}
N -980 110 -940 110 {}
N -940 110 -900 110 {}
N -900 110 -820 110 {}
N -820 90 -820 110 {}
N -900 110 -900 130 {}
N -900 190 -900 210 {}
N -980 210 -980 230 {}
N -980 210 -900 210 {}
N -900 210 -820 210 {}
N -820 210 -820 230 {}
N -980 290 -980 305 {}
N -980 305 -980 320 {}
N -980 380 -980 420 {}
N -820 290 -820 420 {}
N -1040 60 -1020 60 {}
N -1040 60 -1040 160 {}
N -1040 160 -1040 260 {}
N -1040 260 -1020 260 {}
N -1080 350 -1020 350 {}
N -600 0 -600 30 {}
N -480 0 -480 30 {}
N -600 90 -600 130 {}
N -600 130 -600 230 {}
N -600 130 -480 130 {}
N -480 90 -480 130 {}
N -600 290 -600 305 {}
N -600 305 -600 320 {}
N -600 380 -600 420 {}
N -660 60 -640 60 {}
N -660 60 -660 160 {}
N -660 160 -660 260 {}
N -660 260 -640 260 {}
N -820 210 -710 210 {}
N -710 210 -690 210 {}
N -690 210 -690 350 {}
N -690 350 -640 350 {}
N -300 0 -300 30 {}
N -300 390 -300 420 {}
N -340 60 -340 130 {}
N -340 130 -340 360 {}
N -300 90 -300 210 {}
N -300 210 -300 330 {}
N -480 130 -420 130 {}
N -420 130 -340 130 {}
N -300 210 -250 210 {}
N -250 210 -220 210 {}
N -220 150 -220 210 {}
N -220 150 -190 150 {}
N -160 190 -160 210 {}
N -160 310 -160 330 {}
N -20 0 -20 30 {}
N -20 390 -20 420 {}
N -60 60 -60 270 {}
N -60 270 -60 360 {}
N -20 90 -20 150 {}
N -20 150 -20 330 {}
N 100 0 100 30 {}
N 100 390 100 420 {}
N 60 60 60 150 {}
N 60 150 60 360 {}
N 100 90 100 270 {}
N 100 270 100 330 {}
N -130 150 -65 150 {}
N -65 150 -20 150 {}
N -20 150 60 150 {}
N -130 270 -65 270 {}
N -65 270 -60 270 {}
N -60 270 100 270 {}
N 260 0 260 30 {}
N 260 390 260 420 {}
N 220 60 220 270 {}
N 220 270 220 360 {}
N 260 90 260 300 {}
N 260 300 260 330 {}
N 100 270 220 270 {}
N 460 0 460 30 {}
N 460 390 460 420 {}
N 420 60 420 150 {}
N 420 150 420 360 {}
N 460 90 460 300 {}
N 460 300 460 330 {}
N 60 150 420 150 {}
N 740 190 740 210 {}
N 740 310 740 330 {}
N 880 0 880 30 {}
N 880 390 880 420 {}
N 840 60 840 270 {}
N 840 270 840 360 {}
N 880 90 880 150 {}
N 880 150 880 330 {}
N 1000 0 1000 30 {}
N 1000 390 1000 420 {}
N 960 60 960 150 {}
N 960 150 960 360 {}
N 1000 90 1000 270 {}
N 1000 270 1000 330 {}
N 770 150 835 150 {}
N 835 150 880 150 {}
N 880 150 960 150 {}
N 770 270 835 270 {}
N 835 270 840 270 {}
N 840 270 1000 270 {}
N 1160 0 1160 30 {}
N 1160 390 1160 420 {}
N 1120 60 1120 270 {}
N 1120 270 1120 360 {}
N 1160 90 1160 210 {}
N 1160 210 1160 330 {}
N 1000 270 1120 270 {}
N 1360 0 1360 30 {}
N 1360 390 1360 420 {}
N 1320 60 1320 150 {}
N 1320 150 1320 360 {}
N 1360 90 1360 210 {}
N 1360 210 1360 330 {}
N 960 150 1320 150 {}
N -1200 640 -980 640 {}
N -980 640 -820 640 {}
N -820 640 -580 640 {}
N -580 640 -20 640 {}
N -20 640 100 640 {}
N 100 640 260 640 {}
N 260 640 460 640 {}
N 460 640 880 640 {}
N 880 640 1000 640 {}
N 1000 640 1160 640 {}
N 1160 640 1400 640 {}
N -1200 1060 -980 1060 {}
N -980 1060 -820 1060 {}
N -820 1060 -580 1060 {}
N -580 1060 -20 1060 {}
N -20 1060 100 1060 {}
N 100 1060 260 1060 {}
N 260 1060 460 1060 {}
N 460 1060 880 1060 {}
N 880 1060 1000 1060 {}
N 1000 1060 1160 1060 {}
N 1160 1060 1400 1060 {}
N -980 640 -980 670 {}
N -820 640 -820 670 {}
N -980 730 -980 750 {}
N -980 750 -940 750 {}
N -940 750 -900 750 {}
N -900 750 -820 750 {}
N -820 730 -820 750 {}
N -900 750 -900 770 {}
N -900 830 -900 850 {}
N -980 850 -980 870 {}
N -980 850 -900 850 {}
N -900 850 -820 850 {}
N -820 850 -820 870 {}
N -980 930 -980 945 {}
N -980 945 -980 960 {}
N -980 1020 -980 1060 {}
N -820 930 -820 1060 {}
N -1040 700 -1020 700 {}
N -1040 700 -1040 800 {}
N -1040 800 -1040 900 {}
N -1040 900 -1020 900 {}
N -1080 800 -1040 800 {}
N -580 640 -580 670 {}
N -580 1030 -580 1060 {}
N -620 700 -620 850 {}
N -620 850 -620 1000 {}
N -580 730 -580 850 {}
N -580 850 -580 970 {}
N -820 850 -690 850 {}
N -690 850 -620 850 {}
N -580 850 -260 850 {}
N -260 850 -220 850 {}
N -220 790 -220 850 {}
N -220 790 -190 790 {}
N -160 830 -160 850 {}
N -160 950 -160 970 {}
N -20 640 -20 670 {}
N -20 1030 -20 1060 {}
N -60 700 -60 910 {}
N -60 910 -60 1000 {}
N -20 730 -20 790 {}
N -20 790 -20 970 {}
N 100 640 100 670 {}
N 100 1030 100 1060 {}
N 60 700 60 790 {}
N 60 790 60 1000 {}
N 100 730 100 910 {}
N 100 910 100 970 {}
N -130 790 -65 790 {}
N -65 790 -20 790 {}
N -20 790 60 790 {}
N -130 910 -65 910 {}
N -65 910 -60 910 {}
N -60 910 100 910 {}
N 260 640 260 670 {}
N 260 1030 260 1060 {}
N 220 700 220 910 {}
N 220 910 220 1000 {}
N 260 730 260 940 {}
N 260 940 260 970 {}
N 100 910 220 910 {}
N 460 640 460 670 {}
N 460 1030 460 1060 {}
N 420 700 420 790 {}
N 420 790 420 1000 {}
N 460 730 460 940 {}
N 460 940 460 970 {}
N 60 790 420 790 {}
N 740 830 740 850 {}
N 740 950 740 970 {}
N 880 640 880 670 {}
N 880 1030 880 1060 {}
N 840 700 840 910 {}
N 840 910 840 1000 {}
N 880 730 880 790 {}
N 880 790 880 970 {}
N 1000 640 1000 670 {}
N 1000 1030 1000 1060 {}
N 960 700 960 790 {}
N 960 790 960 1000 {}
N 1000 730 1000 910 {}
N 1000 910 1000 970 {}
N 770 790 835 790 {}
N 835 790 880 790 {}
N 880 790 960 790 {}
N 770 910 835 910 {}
N 835 910 840 910 {}
N 840 910 1000 910 {}
N 1160 640 1160 670 {}
N 1160 1030 1160 1060 {}
N 1120 700 1120 910 {}
N 1120 910 1120 1000 {}
N 1160 730 1160 850 {}
N 1160 850 1160 970 {}
N 1000 910 1120 910 {}
N -1200 1280 1400 1280 {}
N -1200 1700 -780 1700 {}
N -780 1700 -520 1700 {}
N -520 1700 -260 1700 {}
N -260 1700 0 1700 {}
N 0 1700 1400 1700 {}
N -780 1610 -780 1700 {}
N -780 1520 -780 1550 {}
N -520 1610 -520 1700 {}
N -520 1520 -520 1550 {}
N -260 1610 -260 1700 {}
N -260 1520 -260 1550 {}
N 0 1610 0 1700 {}
N 0 1520 0 1550 {}
N -1120 1910 -1120 1930 {}
N -900 1910 -900 1930 {}
N -680 1910 -680 1930 {}
N -460 1910 -460 1930 {}
N -240 1910 -240 1930 {}
N -20 1910 -20 1930 {}
N 200 1910 200 1930 {}
N 420 1910 420 1930 {}
N -1200 1930 -1120 1930 {}
N -1120 1930 -900 1930 {}
N -900 1930 -680 1930 {}
N -680 1930 -460 1930 {}
N -460 1930 -240 1930 {}
N -240 1930 -20 1930 {}
N -20 1930 200 1930 {}
N 200 1930 420 1930 {}
N -1120 2050 -1120 2070 {}
N -900 2050 -900 2070 {}
N -680 2050 -680 2070 {}
N -460 2050 -460 2070 {}
N -240 2050 -240 2070 {}
N -20 2050 -20 2070 {}
N 200 2050 200 2070 {}
N 420 2050 420 2070 {}
N -1200 2070 -1120 2070 {}
N -1120 2070 -900 2070 {}
N -900 2070 -680 2070 {}
N -680 2070 -460 2070 {}
N -460 2070 -240 2070 {}
N -240 2070 -20 2070 {}
N -20 2070 200 2070 {}
N 200 2070 420 2070 {}
N -1120 2190 -1120 2210 {}
N -900 2190 -900 2210 {}
N -680 2190 -680 2210 {}
N -460 2190 -460 2210 {}
N -240 2190 -240 2210 {}
N -20 2190 -20 2210 {}
N -1200 2210 -1120 2210 {}
N -1120 2210 -900 2210 {}
N -900 2210 -680 2210 {}
N -680 2210 -460 2210 {}
N -460 2210 -240 2210 {}
N -240 2210 -20 2210 {}
T {FAGUS divider swing-restored pass-transistor 2/3 cell} -1200 -220 0 0 0.6 0.6 {}
T {A (output) and M (modulus) flip-flops, each a master and a slave pass latch with weak keepers;
next A = not A and not swallow, swallow = M and p; next M = modin and A} -1200 -150 0 0 0.25 0.25 {}
T {swallow_b = not (M and p or rst)} -1100 -40 0 0 0.3 0.3 {}
C {pmos4.sym} -1000 60 0 0 {w=2fin name=Nswallow_p1 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -840 60 0 0 {w=2fin name=Nswallow_p2 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -920 160 0 0 {w=2fin name=Nswallow_p3 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 260 0 0 {w=2fin name=Nswallow_n1 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 350 0 0 {w=2fin name=Nswallow_n2 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -800 260 0 1 {w=2fin name=Nswallow_n3 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_wire.sym} -940 110 0 0 {name=l10 sig_type=std_logic lab=swallow_stack}
C {lab_pin.sym} -980 305 0 1 {name=l11 sig_type=std_logic lab=swallow_nstack}
C {lab_pin.sym} -940 160 0 0 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} -780 260 0 1 {name=l13 sig_type=std_logic lab=rst}
C {lab_pin.sym} -860 60 0 0 {name=l14 sig_type=std_logic lab=p}
C {lab_pin.sym} -980 60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 160 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 260 0 0 {name=l20 sig_type=std_logic lab=vss}
T {AOI21, 2 fins each:
parallel pair, series rst
above; series pair,
parallel rst below} -800 300 0 0 0.16 0.16 {}
C {lab_pin.sym} -1040 160 0 0 {name=l22 sig_type=std_logic lab=modout_q}
T {A data: next A = not A and not swallow} -700 -40 0 0 0.3 0.3 {}
C {pmos4.sym} -620 60 0 0 {w=2fin name=Nnext_nand_p1 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -500 60 0 0 {w=2fin name=Nnext_nand_p2 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -620 260 0 0 {w=2fin name=Nnext_nand_n1 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -620 350 0 0 {w=2fin name=Nnext_nand_n2 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -600 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 60 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 305 0 1 {name=l32 sig_type=std_logic lab=next_stack}
C {lab_pin.sym} -660 160 0 0 {name=l33 sig_type=std_logic lab=out_q_b}
C {lab_pin.sym} -520 60 0 0 {name=l34 sig_type=std_logic lab=swallow_b}
C {lab_wire.sym} -710 210 0 0 {name=l35 sig_type=std_logic lab=swallow_b}
T {NAND gives not D = A or swallow} -640 400 0 0 0.16 0.16 {}
C {pmos4.sym} -320 60 0 0 {w=2fin name=Nnext_inv_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {D for the pass pair} -285 78 0 0 0.16 0.16 {}
C {nmos4.sym} -320 360 0 0 {w=2fin name=Nnext_inv_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -300 60 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 360 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} -420 130 0 0 {name=l42 sig_type=std_logic lab=next_b}
C {lab_wire.sym} -250 210 0 0 {name=l43 sig_type=std_logic lab=next}
T {A master latch (open while clk is low)} -200 -40 0 0 0.3 0.3 {}
C {nmos4.sym} -160 170 3 0 {w=2fin name=Namaster_pass model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -160 290 3 0 {w=2fin name=Namaster_pass_b model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -160 210 0 1 {name=l47 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -160 150 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 330 0 1 {name=l49 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -160 270 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -190 150 0 0 {name=l51 sig_type=std_logic lab=next}
C {lab_pin.sym} -190 270 0 0 {name=l52 sig_type=std_logic lab=next_b}
C {pmos4.sym} -40 60 0 0 {w=1fin name=Namaster_keep_p model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -40 360 0 0 {w=1fin name=Namaster_keep_n model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -20 60 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {pmos4.sym} 80 60 0 0 {w=1fin name=Namaster_keep_pb model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 80 360 0 0 {w=1fin name=Namaster_keep_nb model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 100 60 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 360 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_wire.sym} -65 150 0 0 {name=l61 sig_type=std_logic lab=amaster}
C {lab_wire.sym} -65 270 0 0 {name=l62 sig_type=std_logic lab=amaster_b}
C {pmos4.sym} 240 60 0 0 {w=2fin name=Namaster_buf_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {buffer: the slave
never loads the keeper} 275 78 0 0 0.16 0.16 {}
C {nmos4.sym} 240 360 0 0 {w=2fin name=Namaster_buf_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 260 60 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 360 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l68 sig_type=std_logic lab=amaster_drive}
C {pmos4.sym} 440 60 0 0 {w=2fin name=Namaster_buf_pb model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 440 360 0 0 {w=2fin name=Namaster_buf_nb model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 460 60 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 360 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l73 sig_type=std_logic lab=amaster_drive_b}
T {n pass, 2 fins: passes the
low side strongly} -220 340 0 0 0.16 0.16 {}
T {weak keepers, 1 fin 42n:
restore the high side} -50 400 0 0 0.16 0.16 {}
T {A slave latch (open while clk is high)} 700 -40 0 0 0.3 0.3 {}
C {nmos4.sym} 740 170 3 0 {w=2fin name=Naslave_pass model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 740 290 3 0 {w=2fin name=Naslave_pass_b model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 740 210 0 1 {name=l79 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 330 0 1 {name=l81 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 270 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 150 0 0 {name=l83 sig_type=std_logic lab=amaster_drive}
C {lab_pin.sym} 710 270 0 0 {name=l84 sig_type=std_logic lab=amaster_drive_b}
C {pmos4.sym} 860 60 0 0 {w=1fin name=Naslave_keep_p model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 860 360 0 0 {w=1fin name=Naslave_keep_n model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 880 60 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 360 0 1 {name=l88 sig_type=std_logic lab=vss}
C {pmos4.sym} 980 60 0 0 {w=1fin name=Naslave_keep_pb model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 980 360 0 0 {w=1fin name=Naslave_keep_nb model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1000 60 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 360 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_wire.sym} 835 150 0 0 {name=l93 sig_type=std_logic lab=out_q}
C {lab_wire.sym} 835 270 0 0 {name=l94 sig_type=std_logic lab=out_q_b}
C {pmos4.sym} 1140 60 0 0 {w=4fin name=Nout_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {drives the next
cell clock and wire} 1175 78 0 0 0.16 0.16 {}
C {nmos4.sym} 1140 360 0 0 {w=3fin name=Nout_n model=nmos_rvt nfin=3 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {weaker n:
balanced edges} 1175 378 0 0 0.16 0.16 {}
C {lab_pin.sym} 1160 60 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 360 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 210 0 1 {name=l101 sig_type=std_logic lab=out}
C {pmos4.sym} 1340 60 0 0 {w=4fin name=Noutb_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as out} 1375 78 0 0 0.16 0.16 {}
C {nmos4.sym} 1340 360 0 0 {w=3fin name=Noutb_n model=nmos_rvt nfin=3 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as out} 1375 378 0 0 0.16 0.16 {}
C {lab_pin.sym} 1360 60 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 360 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 210 0 1 {name=l108 sig_type=std_logic lab=outb}
T {as the master} 680 340 0 0 0.16 0.16 {}
T {weak keepers} 850 400 0 0 0.16 0.16 {}
C {lab_pin.sym} 1380 120 0 0 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 150 0 0 {name=l112 sig_type=std_logic lab=outb}
C {lab_pin.sym} -1200 640 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 1060 0 0 {name=l114 sig_type=std_logic lab=vss}
T {M data: next M = modin and A, or rst} -1100 600 0 0 0.3 0.3 {}
C {pmos4.sym} -1000 700 0 0 {w=2fin name=Nmod_p1 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -840 700 0 0 {w=2fin name=Nmod_p2 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {pmos4.sym} -920 800 0 0 {w=2fin name=Nmod_p3 model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 900 0 0 {w=2fin name=Nmod_n1 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -1000 990 0 0 {w=2fin name=Nmod_n2 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -800 900 0 1 {w=2fin name=Nmod_n3 model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_wire.sym} -940 750 0 0 {name=l122 sig_type=std_logic lab=mod_stack}
C {lab_pin.sym} -980 945 0 1 {name=l123 sig_type=std_logic lab=mod_nstack}
C {lab_pin.sym} -940 800 0 0 {name=l124 sig_type=std_logic lab=rst}
C {lab_pin.sym} -780 900 0 1 {name=l125 sig_type=std_logic lab=rst}
C {lab_pin.sym} -860 700 0 0 {name=l126 sig_type=std_logic lab=out_q}
C {lab_pin.sym} -980 700 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 700 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 800 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 900 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 900 0 0 {name=l132 sig_type=std_logic lab=vss}
T {AOI21, as swallow_b} -800 940 0 0 0.16 0.16 {}
C {lab_pin.sym} -1020 990 0 0 {name=l134 sig_type=std_logic lab=out_q}
C {pmos4.sym} -600 700 0 0 {w=2fin name=Nmod_inv_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {D for the pass pair} -565 718 0 0 0.16 0.16 {}
C {nmos4.sym} -600 1000 0 0 {w=2fin name=Nmod_inv_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -580 700 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1000 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_wire.sym} -690 850 0 0 {name=l140 sig_type=std_logic lab=mod_b}
C {lab_wire.sym} -260 850 0 0 {name=l141 sig_type=std_logic lab=mod}
T {M master latch (open while clk is low)} -200 600 0 0 0.3 0.3 {}
C {nmos4.sym} -160 810 3 0 {w=2fin name=Nmmaster_pass model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -160 930 3 0 {w=2fin name=Nmmaster_pass_b model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -160 850 0 1 {name=l145 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -160 790 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 970 0 1 {name=l147 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -160 910 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} -190 790 0 0 {name=l149 sig_type=std_logic lab=mod}
C {lab_pin.sym} -190 910 0 0 {name=l150 sig_type=std_logic lab=mod_b}
C {pmos4.sym} -40 700 0 0 {w=1fin name=Nmmaster_keep_p model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} -40 1000 0 0 {w=1fin name=Nmmaster_keep_n model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -20 700 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 1 {name=l154 sig_type=std_logic lab=vss}
C {pmos4.sym} 80 700 0 0 {w=1fin name=Nmmaster_keep_pb model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 80 1000 0 0 {w=1fin name=Nmmaster_keep_nb model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 100 700 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1000 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_wire.sym} -65 790 0 0 {name=l159 sig_type=std_logic lab=mmaster}
C {lab_wire.sym} -65 910 0 0 {name=l160 sig_type=std_logic lab=mmaster_b}
C {pmos4.sym} 240 700 0 0 {w=2fin name=Nmmaster_buf_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {buffer} 275 718 0 0 0.16 0.16 {}
C {nmos4.sym} 240 1000 0 0 {w=2fin name=Nmmaster_buf_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 260 700 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1000 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 940 0 1 {name=l166 sig_type=std_logic lab=mmaster_drive}
C {pmos4.sym} 440 700 0 0 {w=2fin name=Nmmaster_buf_pb model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 440 1000 0 0 {w=2fin name=Nmmaster_buf_nb model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 460 700 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1000 0 1 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 940 0 1 {name=l171 sig_type=std_logic lab=mmaster_drive_b}
T {as the A master} -220 980 0 0 0.16 0.16 {}
T {weak keepers} -50 1040 0 0 0.16 0.16 {}
T {M slave latch (open while clk is high)} 700 600 0 0 0.3 0.3 {}
C {nmos4.sym} 740 810 3 0 {w=2fin name=Nmslave_pass model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 740 930 3 0 {w=2fin name=Nmslave_pass_b model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 740 850 0 1 {name=l177 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 790 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 970 0 1 {name=l179 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 910 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 790 0 0 {name=l181 sig_type=std_logic lab=mmaster_drive}
C {lab_pin.sym} 710 910 0 0 {name=l182 sig_type=std_logic lab=mmaster_drive_b}
C {pmos4.sym} 860 700 0 0 {w=1fin name=Nmslave_keep_p model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 860 1000 0 0 {w=1fin name=Nmslave_keep_n model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 880 700 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 1 {name=l186 sig_type=std_logic lab=vss}
C {pmos4.sym} 980 700 0 0 {w=1fin name=Nmslave_keep_pb model=pmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {nmos4.sym} 980 1000 0 0 {w=1fin name=Nmslave_keep_nb model=nmos_rvt nfin=1 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 1000 700 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1000 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_wire.sym} 835 790 0 0 {name=l191 sig_type=std_logic lab=modout_q}
C {lab_wire.sym} 835 910 0 0 {name=l192 sig_type=std_logic lab=modout_q_b}
C {pmos4.sym} 1140 700 0 0 {w=3fin name=Nmodout_p model=pmos_rvt nfin=3 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {drives the previous
cell and the fb buffer} 1175 718 0 0 0.16 0.16 {}
C {nmos4.sym} 1140 1000 0 0 {w=2fin name=Nmodout_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {weaker n:
balanced edges} 1175 1018 0 0 0.16 0.16 {}
C {lab_pin.sym} 1160 700 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1000 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 850 0 1 {name=l199 sig_type=std_logic lab=modout}
T {as the A slave} 680 980 0 0 0.16 0.16 {}
T {weak keepers} 850 1040 0 0 0.16 0.16 {}
C {lab_pin.sym} 1380 760 0 0 {name=l202 sig_type=std_logic lab=modout}
C {lab_pin.sym} -1200 1280 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1200 1700 0 0 {name=l204 sig_type=std_logic lab=vss}
T {reset: A = 0, M = 1, whatever the clock} -1100 1240 0 0 0.3 0.3 {}
C {nmos4.sym} -800 1580 0 0 {w=2fin name=Nrst_amaster model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -780 1520 0 1 {name=l207 sig_type=std_logic lab=amaster}
C {lab_pin.sym} -820 1580 0 0 {name=l208 sig_type=std_logic lab=rst}
C {lab_pin.sym} -780 1580 0 1 {name=l209 sig_type=std_logic lab=vss}
T {2 fins beat the 1-fin
long keeper} -760 1620 0 0 0.16 0.16 {}
C {nmos4.sym} -540 1580 0 0 {w=2fin name=Nrst_aslave model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -520 1520 0 1 {name=l212 sig_type=std_logic lab=out_q}
C {lab_pin.sym} -560 1580 0 0 {name=l213 sig_type=std_logic lab=rst}
C {lab_pin.sym} -520 1580 0 1 {name=l214 sig_type=std_logic lab=vss}
T {as above} -500 1620 0 0 0.16 0.16 {}
C {nmos4.sym} -280 1580 0 0 {w=2fin name=Nrst_mmaster model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} -260 1520 0 1 {name=l217 sig_type=std_logic lab=mmaster_b}
C {lab_pin.sym} -300 1580 0 0 {name=l218 sig_type=std_logic lab=rst}
C {lab_pin.sym} -260 1580 0 1 {name=l219 sig_type=std_logic lab=vss}
T {as above} -240 1620 0 0 0.16 0.16 {}
C {nmos4.sym} -20 1580 0 0 {w=2fin name=Nrst_mslave model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
C {lab_pin.sym} 0 1520 0 1 {name=l222 sig_type=std_logic lab=modout_q_b}
C {lab_pin.sym} -40 1580 0 0 {name=l223 sig_type=std_logic lab=rst}
C {lab_pin.sym} 0 1580 0 1 {name=l224 sig_type=std_logic lab=vss}
T {as above} 20 1620 0 0 0.16 0.16 {}
T {wire loads, one a local net} -1200 1800 0 0 0.3 0.3 {}
C {capa.sym} -1120 1880 0 0 {name=Cw_swallow_stack value="\{cwire\}" m=1}
C {lab_pin.sym} -1120 1850 0 1 {name=l228 sig_type=std_logic lab=swallow_stack}
C {capa.sym} -900 1880 0 0 {name=Cw_modout_q value="\{cwire\}" m=1}
C {lab_pin.sym} -900 1850 0 1 {name=l230 sig_type=std_logic lab=modout_q}
C {capa.sym} -680 1880 0 0 {name=Cw_swallow_b value="\{cwire\}" m=1}
C {lab_pin.sym} -680 1850 0 1 {name=l232 sig_type=std_logic lab=swallow_b}
C {capa.sym} -460 1880 0 0 {name=Cw_swallow_nstack value="\{cwire\}" m=1}
C {lab_pin.sym} -460 1850 0 1 {name=l234 sig_type=std_logic lab=swallow_nstack}
C {capa.sym} -240 1880 0 0 {name=Cw_next_b value="\{cwire\}" m=1}
C {lab_pin.sym} -240 1850 0 1 {name=l236 sig_type=std_logic lab=next_b}
C {capa.sym} -20 1880 0 0 {name=Cw_out_q_b value="\{cwire\}" m=1}
C {lab_pin.sym} -20 1850 0 1 {name=l238 sig_type=std_logic lab=out_q_b}
C {capa.sym} 200 1880 0 0 {name=Cw_next_stack value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1850 0 1 {name=l240 sig_type=std_logic lab=next_stack}
C {capa.sym} 420 1880 0 0 {name=Cw_next value="\{cwire\}" m=1}
C {lab_pin.sym} 420 1850 0 1 {name=l242 sig_type=std_logic lab=next}
C {lab_pin.sym} -1200 1930 0 0 {name=l243 sig_type=std_logic lab=vss}
C {capa.sym} -1120 2020 0 0 {name=Cw_amaster value="\{cwire\}" m=1}
C {lab_pin.sym} -1120 1990 0 1 {name=l245 sig_type=std_logic lab=amaster}
C {capa.sym} -900 2020 0 0 {name=Cw_amaster_b value="\{cwire\}" m=1}
C {lab_pin.sym} -900 1990 0 1 {name=l247 sig_type=std_logic lab=amaster_b}
C {capa.sym} -680 2020 0 0 {name=Cw_amaster_drive value="\{cwire\}" m=1}
C {lab_pin.sym} -680 1990 0 1 {name=l249 sig_type=std_logic lab=amaster_drive}
C {capa.sym} -460 2020 0 0 {name=Cw_amaster_drive_b value="\{cwire\}" m=1}
C {lab_pin.sym} -460 1990 0 1 {name=l251 sig_type=std_logic lab=amaster_drive_b}
C {capa.sym} -240 2020 0 0 {name=Cw_out_q value="\{cwire\}" m=1}
C {lab_pin.sym} -240 1990 0 1 {name=l253 sig_type=std_logic lab=out_q}
C {capa.sym} -20 2020 0 0 {name=Cw_mod_stack value="\{cwire\}" m=1}
C {lab_pin.sym} -20 1990 0 1 {name=l255 sig_type=std_logic lab=mod_stack}
C {capa.sym} 200 2020 0 0 {name=Cw_mod_b value="\{cwire\}" m=1}
C {lab_pin.sym} 200 1990 0 1 {name=l257 sig_type=std_logic lab=mod_b}
C {capa.sym} 420 2020 0 0 {name=Cw_mod_nstack value="\{cwire\}" m=1}
C {lab_pin.sym} 420 1990 0 1 {name=l259 sig_type=std_logic lab=mod_nstack}
C {lab_pin.sym} -1200 2070 0 0 {name=l260 sig_type=std_logic lab=vss}
C {capa.sym} -1120 2160 0 0 {name=Cw_mod value="\{cwire\}" m=1}
C {lab_pin.sym} -1120 2130 0 1 {name=l262 sig_type=std_logic lab=mod}
C {capa.sym} -900 2160 0 0 {name=Cw_mmaster value="\{cwire\}" m=1}
C {lab_pin.sym} -900 2130 0 1 {name=l264 sig_type=std_logic lab=mmaster}
C {capa.sym} -680 2160 0 0 {name=Cw_mmaster_b value="\{cwire\}" m=1}
C {lab_pin.sym} -680 2130 0 1 {name=l266 sig_type=std_logic lab=mmaster_b}
C {capa.sym} -460 2160 0 0 {name=Cw_mmaster_drive value="\{cwire\}" m=1}
C {lab_pin.sym} -460 2130 0 1 {name=l268 sig_type=std_logic lab=mmaster_drive}
C {capa.sym} -240 2160 0 0 {name=Cw_mmaster_drive_b value="\{cwire\}" m=1}
C {lab_pin.sym} -240 2130 0 1 {name=l270 sig_type=std_logic lab=mmaster_drive_b}
C {capa.sym} -20 2160 0 0 {name=Cw_modout_q_b value="\{cwire\}" m=1}
C {lab_pin.sym} -20 2130 0 1 {name=l272 sig_type=std_logic lab=modout_q_b}
C {lab_pin.sym} -1200 2210 0 0 {name=l273 sig_type=std_logic lab=vss}
