v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vtune}
C {iopin.sym} 0 20 0 0 {name=p1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=22.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=zero}
C {lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {R1 5.44 kohm, crossover 2.3 MHz, low so that the 4.7 pF of core and pump on vtune at the lower band edge leave 60 deg; wide so that the heads are a small share} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l13 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 290 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 230 0 0 {name=l15 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 290 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 260 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l17 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l19 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 290 0 0 {name=l20 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 260 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 230 0 0 {name=l21 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l23 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l25 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 550 0 0 {name=l26 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 520 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l27 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 520 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l29 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l31 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 550 0 0 {name=l32 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 520 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 490 0 0 {name=l33 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l35 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l37 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 810 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 780 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 750 0 0 {name=l39 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 810 0 0 {name=l40 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 780 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l41 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 810 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l43 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 810 0 0 {name=l44 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 780 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 750 0 0 {name=l45 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 810 0 0 {name=l46 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l47 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 810 0 0 {name=l48 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l49 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1070 0 0 {name=l50 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1040 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1010 0 0 {name=l51 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1070 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1040 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l53 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1070 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1040 0 0 {name=C1_26 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l55 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1070 0 0 {name=l56 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1040 0 0 {name=C1_27 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1010 0 0 {name=l57 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1070 0 0 {name=l58 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1040 0 0 {name=C1_28 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l59 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1070 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C1_29 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l61 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1330 0 0 {name=l62 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1300 0 0 {name=C1_30 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1270 0 0 {name=l63 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1330 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1300 0 0 {name=C1_31 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l65 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1330 0 0 {name=l66 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1300 0 0 {name=C1_32 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l67 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1330 0 0 {name=l68 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1300 0 0 {name=C1_33 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 0 {name=l69 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1330 0 0 {name=l70 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C1_34 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l71 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1330 0 0 {name=l72 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1560 0 0 {name=C1_35 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1530 0 0 {name=l73 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1590 0 0 {name=l74 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1560 0 0 {name=C1_36 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1530 0 0 {name=l75 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1590 0 0 {name=l76 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1560 0 0 {name=C1_37 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l77 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1590 0 0 {name=l78 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1560 0 0 {name=C1_38 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l79 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1590 0 0 {name=l80 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1560 0 0 {name=C1_39 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1530 0 0 {name=l81 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1590 0 0 {name=l82 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1560 0 0 {name=C1_40 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1530 0 0 {name=l83 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1590 0 0 {name=l84 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1820 0 0 {name=C1_41 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l85 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1850 0 0 {name=l86 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1820 0 0 {name=C1_42 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1790 0 0 {name=l87 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1850 0 0 {name=l88 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1820 0 0 {name=C1_43 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l89 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1850 0 0 {name=l90 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1820 0 0 {name=C1_44 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l91 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1850 0 0 {name=l92 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1820 0 0 {name=C1_45 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1790 0 0 {name=l93 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1850 0 0 {name=l94 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1820 0 0 {name=C1_46 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1790 0 0 {name=l95 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1850 0 0 {name=l96 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2080 0 0 {name=C1_47 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2050 0 0 {name=l97 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 2110 0 0 {name=l98 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2080 0 0 {name=C2_0 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 2050 0 0 {name=l99 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 2110 0 0 {name=l100 sig_type=std_logic lab=vss}
T {C2 0.10 pF at the pump; the core's 2.9 to 4.2 pF and the pump's 0.27 to 0.66 pF sit beside it} 600 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 2080 0 0 {name=C2_1 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l101 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 2110 0 0 {name=l102 sig_type=std_logic lab=vss}
T {C2 0.10 pF at the pump; the core's 2.9 to 4.2 pF and the pump's 0.27 to 0.66 pF sit beside it} 960 2120 0 0 0.2 0.2 {}
C {capa.sym} 1640 2080 0 0 {name=Cw_vtune value=20f m=1}
C {lab_pin.sym} 1640 2050 0 0 {name=l105 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1640 2110 0 0 {name=l106 sig_type=std_logic lab=vss}
T {vtune run from the pump to the oscillator} 1680 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2340 0 0 {name=C1_48 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2310 0 0 {name=l107 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 2370 0 0 {name=l108 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2340 0 0 {name=C1_49 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 2310 0 0 {name=l109 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 2370 0 0 {name=l110 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 2340 0 0 {name=C1_50 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 2310 0 0 {name=l111 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 2370 0 0 {name=l112 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 2340 0 0 {name=C1_51 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l113 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 2370 0 0 {name=l114 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2340 0 0 {name=C1_52 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 2310 0 0 {name=l115 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 2370 0 0 {name=l116 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2340 0 0 {name=C1_53 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2310 0 0 {name=l117 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 2370 0 0 {name=l118 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2600 0 0 {name=C1_54 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2570 0 0 {name=l119 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 2630 0 0 {name=l120 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2600 0 0 {name=C1_55 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 2570 0 0 {name=l121 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 2630 0 0 {name=l122 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 2600 0 0 {name=C1_56 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l123 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 2630 0 0 {name=l124 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 2600 0 0 {name=C1_57 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l125 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 2630 0 0 {name=l126 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2600 0 0 {name=C1_58 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 2570 0 0 {name=l127 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 2630 0 0 {name=l128 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2600 0 0 {name=C1_59 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2570 0 0 {name=l129 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 2630 0 0 {name=l130 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2860 0 0 {name=C1_60 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2830 0 0 {name=l131 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 2890 0 0 {name=l132 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2860 0 0 {name=C1_61 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 2830 0 0 {name=l133 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 2890 0 0 {name=l134 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 2860 0 0 {name=C1_62 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l135 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 2890 0 0 {name=l136 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 2860 0 0 {name=C1_63 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 0 {name=l137 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 2890 0 0 {name=l138 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2860 0 0 {name=C1_64 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 2830 0 0 {name=l139 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 2890 0 0 {name=l140 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2860 0 0 {name=C1_65 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2830 0 0 {name=l141 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 2890 0 0 {name=l142 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3120 0 0 {name=C1_66 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3090 0 0 {name=l143 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 3150 0 0 {name=l144 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3120 0 0 {name=C1_67 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 3090 0 0 {name=l145 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 3150 0 0 {name=l146 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 3120 0 0 {name=C1_68 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 3090 0 0 {name=l147 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 3150 0 0 {name=l148 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 3120 0 0 {name=C1_69 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 0 {name=l149 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 3150 0 0 {name=l150 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 3120 0 0 {name=C1_70 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 3090 0 0 {name=l151 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 3150 0 0 {name=l152 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3120 0 0 {name=C1_71 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3090 0 0 {name=l153 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 3150 0 0 {name=l154 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3380 0 0 {name=C1_72 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3350 0 0 {name=l155 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 3410 0 0 {name=l156 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3380 0 0 {name=C1_73 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 3350 0 0 {name=l157 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 3410 0 0 {name=l158 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 3380 0 0 {name=C1_74 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 3350 0 0 {name=l159 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 3410 0 0 {name=l160 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 3380 0 0 {name=C1_75 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 0 {name=l161 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 3410 0 0 {name=l162 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 3380 0 0 {name=C1_76 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 3350 0 0 {name=l163 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 3410 0 0 {name=l164 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3380 0 0 {name=C1_77 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3350 0 0 {name=l165 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 3410 0 0 {name=l166 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3640 0 0 {name=C1_78 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3610 0 0 {name=l167 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 3670 0 0 {name=l168 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3640 0 0 {name=C1_79 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 3610 0 0 {name=l169 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 3670 0 0 {name=l170 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 3640 0 0 {name=C1_80 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 3610 0 0 {name=l171 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 3670 0 0 {name=l172 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 3640 0 0 {name=C1_81 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 3610 0 0 {name=l173 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 3670 0 0 {name=l174 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 3640 0 0 {name=C1_82 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 3610 0 0 {name=l175 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 3670 0 0 {name=l176 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3640 0 0 {name=C1_83 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3610 0 0 {name=l177 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 3670 0 0 {name=l178 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3900 0 0 {name=C1_84 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3870 0 0 {name=l179 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 3930 0 0 {name=l180 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 3900 0 0 {name=C1_85 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 3870 0 0 {name=l181 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 3930 0 0 {name=l182 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 3900 0 0 {name=C1_86 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 3870 0 0 {name=l183 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 3930 0 0 {name=l184 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 3900 0 0 {name=C1_87 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 0 {name=l185 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 3930 0 0 {name=l186 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 3900 0 0 {name=C1_88 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 3870 0 0 {name=l187 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 3930 0 0 {name=l188 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3900 0 0 {name=C1_89 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3870 0 0 {name=l189 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 3930 0 0 {name=l190 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4160 0 0 {name=C1_90 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4130 0 0 {name=l191 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 4190 0 0 {name=l192 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 4160 0 0 {name=C1_91 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 4130 0 0 {name=l193 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 4190 0 0 {name=l194 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 4160 0 0 {name=C1_92 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 4130 0 0 {name=l195 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 4190 0 0 {name=l196 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 4160 0 0 {name=C1_93 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 0 {name=l197 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 4190 0 0 {name=l198 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 4160 0 0 {name=C1_94 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 4130 0 0 {name=l199 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 4190 0 0 {name=l200 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 4160 0 0 {name=C1_95 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 4130 0 0 {name=l201 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 4190 0 0 {name=l202 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 2040 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4420 0 0 {name=C1_96 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 4390 0 0 {name=l203 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 4450 0 0 {name=l204 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 240 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 4420 0 0 {name=C1_97 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 4390 0 0 {name=l205 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 4450 0 0 {name=l206 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 600 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 4420 0 0 {name=C1_98 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 4390 0 0 {name=l207 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 4450 0 0 {name=l208 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 960 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 4420 0 0 {name=C1_99 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 4390 0 0 {name=l209 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 4450 0 0 {name=l210 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1320 4460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 4420 0 0 {name=C1_100 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 4390 0 0 {name=l211 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 4450 0 0 {name=l212 sig_type=std_logic lab=vss}
T {C1 176 pF as 101 equal squares, large for a short settling tail} 1680 4460 0 0 0.2 0.2 {}
