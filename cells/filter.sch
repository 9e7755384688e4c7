v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vtune}
C {iopin.sym} 0 20 0 0 {name=p1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=26.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l0 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=zero}
C {lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {R1 6.48 kohm, loop gain 1 at 2.65 MHz with 564 uA at trim 15, pump charge gain 1.00, 100 MHz/V; wide so that the heads are a small share} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C1_2 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=C1_3 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1_4 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=C1_5 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l13 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 290 0 0 {name=l14 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=C1_6 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 230 0 0 {name=l15 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 290 0 0 {name=l16 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 260 0 0 {name=C1_7 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l17 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=C1_8 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l19 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 290 0 0 {name=l20 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 260 0 0 {name=C1_9 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 230 0 0 {name=l21 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 260 0 0 {name=C1_10 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l23 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 290 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C1_11 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l25 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 550 0 0 {name=l26 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 520 0 0 {name=C1_12 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l27 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 520 0 0 {name=C1_13 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l29 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=C1_14 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l31 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 550 0 0 {name=l32 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 520 0 0 {name=C1_15 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 490 0 0 {name=l33 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 550 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=C1_16 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l35 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 550 0 0 {name=l36 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=C1_17 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l37 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 810 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 780 0 0 {name=C1_18 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 750 0 0 {name=l39 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 810 0 0 {name=l40 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 780 0 0 {name=C1_19 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l41 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 810 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 780 0 0 {name=C1_20 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l43 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 810 0 0 {name=l44 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 780 0 0 {name=C1_21 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 750 0 0 {name=l45 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 810 0 0 {name=l46 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=C1_22 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l47 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 810 0 0 {name=l48 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=C1_23 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l49 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1070 0 0 {name=l50 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1040 0 0 {name=C1_24 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1010 0 0 {name=l51 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1070 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1040 0 0 {name=C1_25 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l53 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1070 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1040 0 0 {name=C1_26 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l55 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1070 0 0 {name=l56 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1040 0 0 {name=C1_27 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1010 0 0 {name=l57 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1070 0 0 {name=l58 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1040 0 0 {name=C1_28 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l59 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1070 0 0 {name=l60 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C1_29 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l61 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1330 0 0 {name=l62 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1300 0 0 {name=C1_30 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1270 0 0 {name=l63 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1330 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1300 0 0 {name=C1_31 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l65 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1330 0 0 {name=l66 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1300 0 0 {name=C1_32 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l67 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1330 0 0 {name=l68 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1300 0 0 {name=C1_33 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 0 {name=l69 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1330 0 0 {name=l70 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C1_34 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l71 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1330 0 0 {name=l72 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1560 0 0 {name=C1_35 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1530 0 0 {name=l73 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1590 0 0 {name=l74 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1560 0 0 {name=C1_36 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1530 0 0 {name=l75 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1590 0 0 {name=l76 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1560 0 0 {name=C1_37 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l77 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1590 0 0 {name=l78 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1560 0 0 {name=C1_38 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l79 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1590 0 0 {name=l80 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1560 0 0 {name=C1_39 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1530 0 0 {name=l81 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1590 0 0 {name=l82 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1560 0 0 {name=C1_40 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1530 0 0 {name=l83 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1590 0 0 {name=l84 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1820 0 0 {name=C1_41 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1790 0 0 {name=l85 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 1850 0 0 {name=l86 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1820 0 0 {name=C1_42 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1790 0 0 {name=l87 sig_type=std_logic lab=zero}
C {lab_pin.sym} 560 1850 0 0 {name=l88 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1820 0 0 {name=C1_43 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l89 sig_type=std_logic lab=zero}
C {lab_pin.sym} 920 1850 0 0 {name=l90 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 960 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1820 0 0 {name=C1_44 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l91 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1280 1850 0 0 {name=l92 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1820 0 0 {name=C1_45 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1790 0 0 {name=l93 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1640 1850 0 0 {name=l94 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 1680 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1820 0 0 {name=C1_46 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1790 0 0 {name=l95 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2000 1850 0 0 {name=l96 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 2040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2080 0 0 {name=C1_47 model=cap_mim_m3_1 W=29.33 L=29.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2050 0 0 {name=l97 sig_type=std_logic lab=zero}
C {lab_pin.sym} 200 2110 0 0 {name=l98 sig_type=std_logic lab=vss}
T {C1 83.5 pF as 48 equal squares, zero at fc/9} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2080 0 0 {name=C2_0 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 2050 0 0 {name=l99 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 2110 0 0 {name=l100 sig_type=std_logic lab=vss}
T {C2 0.10 pF at the pump; with 0.08 pF of wiring and 3.19 pF of oscillator 3.37 pF, pole at 2.9 fc} 600 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 2080 0 0 {name=C2_1 model=cap_mim_m3_1 W=4.82 L=4.82 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l101 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 2110 0 0 {name=l102 sig_type=std_logic lab=vss}
T {C2 0.10 pF at the pump; with 0.08 pF of wiring and 3.19 pF of oscillator 3.37 pF, pole at 2.9 fc} 960 2120 0 0 0.2 0.2 {}
C {capa.sym} 1640 2080 0 0 {name=Cw_vtune value=20f m=1}
C {lab_pin.sym} 1640 2050 0 0 {name=l105 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1640 2110 0 0 {name=l106 sig_type=std_logic lab=vss}
T {vtune run from the pump to the oscillator} 1680 2120 0 0 0.2 0.2 {}
