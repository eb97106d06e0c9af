v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 170 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 630 0 0 {name=p2 lab=inn}
C {opin.sym} 810 165 0 0 {name=p3 lab=out}
C {opin.sym} 810 625 0 0 {name=p4 lab=outb}
C {iopin.sym} -120 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 330 0 1 {name=p6 lab=vss}
N 120 0 120 30 {}
N 240 0 240 30 {}
N 160 60 180 60 {}
N 180 60 200 60 {}
N 180 60 180 110 {}
N 120 110 150 110 {}
N 150 110 180 110 {}
N 120 90 120 110 {}
N 120 110 120 140 {}
N 240 90 240 120 {}
N 240 120 240 140 {}
N 120 200 120 220 {}
N 120 220 180 220 {}
N 180 220 210 220 {}
N 210 220 240 220 {}
N 240 200 240 220 {}
N 180 220 180 240 {}
N 180 300 180 330 {}
N 40 170 80 170 {}
N 450 0 450 30 {}
N 450 300 450 330 {}
N 410 60 410 120 {}
N 410 120 410 270 {}
N 450 90 450 165 {}
N 450 165 450 240 {}
N 710 0 710 30 {}
N 710 300 710 330 {}
N 670 60 670 165 {}
N 670 165 670 270 {}
N 710 90 710 165 {}
N 710 165 710 240 {}
N 240 120 340 120 {}
N 340 120 410 120 {}
N 450 165 510 165 {}
N 510 165 670 165 {}
N 710 165 810 165 {}
N -120 0 120 0 {}
N 120 0 240 0 {}
N 240 0 450 0 {}
N 450 0 710 0 {}
N 710 0 900 0 {}
N -120 330 180 330 {}
N 180 330 450 330 {}
N 450 330 710 330 {}
N 710 330 900 330 {}
N 120 460 120 490 {}
N 240 460 240 490 {}
N 160 520 180 520 {}
N 180 520 200 520 {}
N 180 520 180 570 {}
N 120 570 150 570 {}
N 150 570 180 570 {}
N 120 550 120 570 {}
N 120 570 120 600 {}
N 240 550 240 580 {}
N 240 580 240 600 {}
N 120 660 120 680 {}
N 120 680 180 680 {}
N 180 680 210 680 {}
N 210 680 240 680 {}
N 240 660 240 680 {}
N 180 680 180 700 {}
N 180 760 180 790 {}
N 40 630 80 630 {}
N 450 460 450 490 {}
N 450 760 450 790 {}
N 410 520 410 580 {}
N 410 580 410 730 {}
N 450 550 450 625 {}
N 450 625 450 700 {}
N 710 460 710 490 {}
N 710 760 710 790 {}
N 670 520 670 625 {}
N 670 625 670 730 {}
N 710 550 710 625 {}
N 710 625 710 700 {}
N 240 580 340 580 {}
N 340 580 410 580 {}
N 450 625 510 625 {}
N 510 625 670 625 {}
N 710 625 810 625 {}
N -120 460 120 460 {}
N 120 460 240 460 {}
N 240 460 450 460 {}
N 450 460 710 460 {}
N 710 460 900 460 {}
N -120 790 180 790 {}
N 180 790 450 790 {}
N 450 790 710 790 {}
N 710 790 900 790 {}
N -40 990 -40 1010 {}
N 180 990 180 1010 {}
N 400 990 400 1010 {}
N 620 990 620 1010 {}
N -120 1010 -40 1010 {}
N -40 1010 180 1010 {}
N 180 1010 400 1010 {}
N 400 1010 620 1010 {}
N -40 1130 -40 1150 {}
N 180 1130 180 1150 {}
N 400 1130 400 1150 {}
N 620 1130 620 1150 {}
N -120 1150 -40 1150 {}
N -40 1150 180 1150 {}
N 180 1150 400 1150 {}
N 400 1150 620 1150 {}
T {FAGUS divider CML to CMOS converter} -120 -140 0 0 0.6 0.6 {}
T {two mirror amplifiers, one a phase, each followed by two inverters} -120 -90 0 0 0.3 0.3 {}
T {amplifier for out (in phase with inp)} 40 -40 0 0 0.3 0.3 {}
C {nmos4.sym} 100 170 0 0 {w=2fin name=Ntrue_in_p model=nmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {mirror load} 30 75 0 0 0.16 0.16 {}
C {nmos4.sym} 260 170 0 1 {w=2fin name=Ntrue_in_n model=nmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {mirror load} 270 75 0 0 0.16 0.16 {}
C {nmos4.sym} 160 270 0 0 {w=2fin name=Ntrue_tail model=nmos_rvt nfin=2 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {lvt: gain at the CML
common mode near 0.55 V} -30 190 0 0 0.16 0.16 {}
C {pmos4.sym} 140 60 0 1 {w=2fin name=Ntrue_load_d model=pmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {output side} 295 150 0 0 0.16 0.16 {}
C {pmos4.sym} 220 60 0 0 {w=2fin name=Ntrue_load model=pmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {gate at vdd, long: limits the
current with no bias line} 220 275 0 0 0.16 0.16 {}
C {lab_pin.sym} 120 60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 270 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 150 110 0 0 {name=l20 sig_type=std_logic lab=true_mirror}
C {lab_wire.sym} 210 220 0 0 {name=l21 sig_type=std_logic lab=true_tail}
C {lab_pin.sym} 280 170 0 1 {name=l22 sig_type=std_logic lab=inn}
C {pmos4.sym} 430 60 0 0 {w=2fin name=Ntrue_inv1_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {small first inverter: light
load on the amplifier} 465 78 0 0 0.16 0.16 {}
C {nmos4.sym} 430 270 0 0 {w=2fin name=Ntrue_inv1_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the pull-up} 465 288 0 0 0.16 0.16 {}
C {lab_pin.sym} 450 60 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {pmos4.sym} 690 60 0 0 {w=4fin name=Ntrue_inv2_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {drives the first SRPT
cell clock and wire} 725 78 0 0 0.16 0.16 {}
C {nmos4.sym} 690 270 0 0 {w=3fin name=Ntrue_inv2_n model=nmos_rvt nfin=3 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {weaker n: balanced edges} 725 288 0 0 0.16 0.16 {}
C {lab_pin.sym} 710 60 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 340 120 0 0 {name=l35 sig_type=std_logic lab=true_amp}
C {lab_wire.sym} 510 165 0 0 {name=l36 sig_type=std_logic lab=true_b}
T {amplifier for outb (in phase with inn)} 40 420 0 0 0.3 0.3 {}
C {nmos4.sym} 100 630 0 0 {w=2fin name=Ncomp_in_p model=nmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 30 535 0 0 0.16 0.16 {}
C {nmos4.sym} 260 630 0 1 {w=2fin name=Ncomp_in_n model=nmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 270 535 0 0 0.16 0.16 {}
C {nmos4.sym} 160 730 0 0 {w=2fin name=Ncomp_tail model=nmos_rvt nfin=2 l=42n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} -30 650 0 0 0.16 0.16 {}
C {pmos4.sym} 140 520 0 1 {w=2fin name=Ncomp_load_d model=pmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 295 610 0 0 0.16 0.16 {}
C {pmos4.sym} 220 520 0 0 {w=2fin name=Ncomp_load model=pmos_lvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 220 735 0 0 0.16 0.16 {}
C {lab_pin.sym} 120 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 520 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 730 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 730 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 150 570 0 0 {name=l54 sig_type=std_logic lab=comp_mirror}
C {lab_wire.sym} 210 680 0 0 {name=l55 sig_type=std_logic lab=comp_tail}
C {lab_pin.sym} 280 630 0 1 {name=l56 sig_type=std_logic lab=inp}
C {pmos4.sym} 430 520 0 0 {w=2fin name=Ncomp_inv1_p model=pmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 465 538 0 0 0.16 0.16 {}
C {nmos4.sym} 430 730 0 0 {w=2fin name=Ncomp_inv1_n model=nmos_rvt nfin=2 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 465 748 0 0 0.16 0.16 {}
C {lab_pin.sym} 450 520 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 730 0 1 {name=l62 sig_type=std_logic lab=vss}
C {pmos4.sym} 690 520 0 0 {w=4fin name=Ncomp_inv2_p model=pmos_rvt nfin=4 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 725 538 0 0 0.16 0.16 {}
C {nmos4.sym} 690 730 0 0 {w=3fin name=Ncomp_inv2_n model=nmos_rvt nfin=3 l=21n spiceprefix="" format="@spiceprefix@name @pinlist @model nfin=@nfin l=@l"}
T {as the true side} 725 748 0 0 0.16 0.16 {}
C {lab_pin.sym} 710 520 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_wire.sym} 340 580 0 0 {name=l69 sig_type=std_logic lab=comp_amp}
C {lab_wire.sym} 510 625 0 0 {name=l70 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} -120 460 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 790 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire loads, one a local net} -120 880 0 0 0.3 0.3 {}
C {capa.sym} -40 960 0 0 {name=Cw_true_mirror value="\{cwire\}" m=1}
C {lab_pin.sym} -40 930 0 1 {name=l75 sig_type=std_logic lab=true_mirror}
C {capa.sym} 180 960 0 0 {name=Cw_true_tail value="\{cwire\}" m=1}
C {lab_pin.sym} 180 930 0 1 {name=l77 sig_type=std_logic lab=true_tail}
C {capa.sym} 400 960 0 0 {name=Cw_true_amp value="\{cwire\}" m=1}
C {lab_pin.sym} 400 930 0 1 {name=l79 sig_type=std_logic lab=true_amp}
C {capa.sym} 620 960 0 0 {name=Cw_true_b value="\{cwire\}" m=1}
C {lab_pin.sym} 620 930 0 1 {name=l81 sig_type=std_logic lab=true_b}
C {lab_pin.sym} -120 1010 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} -40 1100 0 0 {name=Cw_comp_mirror value="\{cwire\}" m=1}
C {lab_pin.sym} -40 1070 0 1 {name=l84 sig_type=std_logic lab=comp_mirror}
C {capa.sym} 180 1100 0 0 {name=Cw_comp_tail value="\{cwire\}" m=1}
C {lab_pin.sym} 180 1070 0 1 {name=l86 sig_type=std_logic lab=comp_tail}
C {capa.sym} 400 1100 0 0 {name=Cw_comp_amp value="\{cwire\}" m=1}
C {lab_pin.sym} 400 1070 0 1 {name=l88 sig_type=std_logic lab=comp_amp}
C {capa.sym} 620 1100 0 0 {name=Cw_comp_b value="\{cwire\}" m=1}
C {lab_pin.sym} 620 1070 0 1 {name=l90 sig_type=std_logic lab=comp_b}
C {lab_pin.sym} -120 1150 0 0 {name=l91 sig_type=std_logic lab=vss}
