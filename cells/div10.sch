v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=clk1g}
C {opin.sym} 0 20 0 0 {name=p1 lab=fb}
C {opin.sym} 0 40 0 0 {name=p2 lab=phase4}
C {opin.sym} 0 60 0 0 {name=p3 lab=phase3}
C {opin.sym} 0 80 0 0 {name=p4 lab=phase2}
C {opin.sym} 0 100 0 0 {name=p5 lab=phase1}
C {opin.sym} 0 120 0 0 {name=p6 lab=phase0}
C {iopin.sym} 0 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mp_in0a L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0 sig_type=std_logic lab=up0}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {parallel branch of the pull-up} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=Mp_in0b L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=series0}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=q0}
C {lab_pin.sym} 580 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {two in series, doubled} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=Mp_in0c L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 0 {name=l8 sig_type=std_logic lab=up0}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 940 -30 0 0 {name=l10 sig_type=std_logic lab=series0}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {two in series, doubled} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Mp_clk0 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 sig_type=std_logic lab=up0}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {in series with the network} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=Mn_in0a L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l16 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1660 30 0 0 {name=l18 sig_type=std_logic lab=down0}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {two in series, doubled} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mn_in0b L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=down0}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {two in series, doubled} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=Mn_in0c L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l24 sig_type=std_logic lab=down0}
C {lab_pin.sym} 180 260 0 1 {name=l25 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 220 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {two in series, doubled} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 260 0 0 {name=Mp_pre0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l28 sig_type=std_logic lab=y0}
C {lab_pin.sym} 540 260 0 1 {name=l29 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 580 230 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {precharge in the low phase} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 260 0 0 {name=Mn_eval0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l32 sig_type=std_logic lab=y0}
C {lab_pin.sym} 900 260 0 1 {name=l33 sig_type=std_logic lab=x0}
C {lab_pin.sym} 940 290 0 0 {name=l34 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 940 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {evaluates within 150 ps} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mn_foot0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l36 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 1260 260 0 1 {name=l37 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1300 290 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {as Mn_eval} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 260 0 0 {name=Mp_out0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l40 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 1620 260 0 1 {name=l41 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1660 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {drives three gates} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Mn_out0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l44 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 1980 260 0 1 {name=l45 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2020 290 0 0 {name=l46 sig_type=std_logic lab=drop0}
C {lab_pin.sym} 2020 260 0 0 {name=l47 sig_type=std_logic lab=vss}
T {drives three gates} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Mn_hold0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l48 sig_type=std_logic lab=drop0}
C {lab_pin.sym} 180 520 0 1 {name=l49 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 220 550 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l51 sig_type=std_logic lab=vss}
T {as Mn_out} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=Mn_q0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l52 sig_type=std_logic lab=q0}
C {lab_pin.sym} 540 520 0 1 {name=l53 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 580 550 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 520 0 0 {name=l55 sig_type=std_logic lab=vss}
T {drives the next flop's input} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 520 0 0 {name=Mp_q0 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 550 0 0 {name=l56 sig_type=std_logic lab=q0}
C {lab_pin.sym} 900 520 0 1 {name=l57 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 940 490 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {drives the next flop's input} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=Mp_in1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l60 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1260 520 0 1 {name=l61 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1300 490 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 520 0 0 {name=Mp_clk1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 550 0 0 {name=l64 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 520 0 1 {name=l65 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1660 490 0 0 {name=l66 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1660 520 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=Mn_in1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l68 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1980 520 0 1 {name=l69 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2020 550 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l71 sig_type=std_logic lab=vss}
T {input stage, transparent in the low phase} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=Mp_pre1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l72 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 780 0 1 {name=l73 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 220 750 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {precharge in the low phase} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 780 0 0 {name=Mn_eval1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l76 sig_type=std_logic lab=y1}
C {lab_pin.sym} 540 780 0 1 {name=l77 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 810 0 0 {name=l78 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 580 780 0 0 {name=l79 sig_type=std_logic lab=vss}
T {evaluates within 150 ps} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 780 0 0 {name=Mn_foot1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l80 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 900 780 0 1 {name=l81 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 940 810 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {as Mn_eval} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=Mp_out1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l84 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1260 780 0 1 {name=l85 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1300 750 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {drives three gates} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 780 0 0 {name=Mn_out1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l88 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1620 780 0 1 {name=l89 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1660 810 0 0 {name=l90 sig_type=std_logic lab=drop1}
C {lab_pin.sym} 1660 780 0 0 {name=l91 sig_type=std_logic lab=vss}
T {drives three gates} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=Mn_hold1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l92 sig_type=std_logic lab=drop1}
C {lab_pin.sym} 1980 780 0 1 {name=l93 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 2020 810 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 780 0 0 {name=l95 sig_type=std_logic lab=vss}
T {as Mn_out} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=Mn_q1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l96 sig_type=std_logic lab=q1}
C {lab_pin.sym} 180 1040 0 1 {name=l97 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 220 1070 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l99 sig_type=std_logic lab=vss}
T {drives the next flop's input} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1040 0 0 {name=Mp_q1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1070 0 0 {name=l100 sig_type=std_logic lab=q1}
C {lab_pin.sym} 540 1040 0 1 {name=l101 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 580 1010 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1040 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {drives the next flop's input} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1040 0 0 {name=Mp_in2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1070 0 0 {name=l104 sig_type=std_logic lab=up2}
C {lab_pin.sym} 900 1040 0 1 {name=l105 sig_type=std_logic lab=q1}
C {lab_pin.sym} 940 1010 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1040 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=Mp_clk2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l108 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1260 1040 0 1 {name=l109 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1300 1010 0 0 {name=l110 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1300 1040 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1040 0 0 {name=Mn_in2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1010 0 0 {name=l112 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1620 1040 0 1 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1660 1070 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1040 0 0 {name=l115 sig_type=std_logic lab=vss}
T {input stage, transparent in the low phase} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=Mp_pre2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l116 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1980 1040 0 1 {name=l117 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 2020 1010 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {precharge in the low phase} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=Mn_eval2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l120 sig_type=std_logic lab=y2}
C {lab_pin.sym} 180 1300 0 1 {name=l121 sig_type=std_logic lab=x2}
C {lab_pin.sym} 220 1330 0 0 {name=l122 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 220 1300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {evaluates within 150 ps} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=Mn_foot2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1270 0 0 {name=l124 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 540 1300 0 1 {name=l125 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 580 1330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {as Mn_eval} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1300 0 0 {name=Mp_out2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1330 0 0 {name=l128 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 900 1300 0 1 {name=l129 sig_type=std_logic lab=y2}
C {lab_pin.sym} 940 1270 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {drives three gates} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=Mn_out2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l132 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1260 1300 0 1 {name=l133 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1300 1330 0 0 {name=l134 sig_type=std_logic lab=drop2}
C {lab_pin.sym} 1300 1300 0 0 {name=l135 sig_type=std_logic lab=vss}
T {drives three gates} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1300 0 0 {name=Mn_hold2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 0 {name=l136 sig_type=std_logic lab=drop2}
C {lab_pin.sym} 1620 1300 0 1 {name=l137 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1660 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 sig_type=std_logic lab=vss}
T {as Mn_out} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=Mn_q2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l140 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1980 1300 0 1 {name=l141 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 2020 1330 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l143 sig_type=std_logic lab=vss}
T {drives the next flop's input} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1560 0 0 {name=Mp_q2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1590 0 0 {name=l144 sig_type=std_logic lab=q2}
C {lab_pin.sym} 180 1560 0 1 {name=l145 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 220 1530 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1560 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {drives the next flop's input} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1560 0 0 {name=Mp_in3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1590 0 0 {name=l148 sig_type=std_logic lab=up3}
C {lab_pin.sym} 540 1560 0 1 {name=l149 sig_type=std_logic lab=q2}
C {lab_pin.sym} 580 1530 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1560 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1560 0 0 {name=Mp_clk3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1590 0 0 {name=l152 sig_type=std_logic lab=x3}
C {lab_pin.sym} 900 1560 0 1 {name=l153 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 940 1530 0 0 {name=l154 sig_type=std_logic lab=up3}
C {lab_pin.sym} 940 1560 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 960 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1560 0 0 {name=Mn_in3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l156 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1260 1560 0 1 {name=l157 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 1590 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1560 0 0 {name=l159 sig_type=std_logic lab=vss}
T {input stage, transparent in the low phase} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1560 0 0 {name=Mp_pre3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1590 0 0 {name=l160 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1620 1560 0 1 {name=l161 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1660 1530 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1560 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {precharge in the low phase} 1680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=Mn_eval3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l164 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1980 1560 0 1 {name=l165 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2020 1590 0 0 {name=l166 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 2020 1560 0 0 {name=l167 sig_type=std_logic lab=vss}
T {evaluates within 150 ps} 2040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=Mn_foot3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l168 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 180 1820 0 1 {name=l169 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 220 1850 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1820 0 0 {name=l171 sig_type=std_logic lab=vss}
T {as Mn_eval} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1820 0 0 {name=Mp_out3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1850 0 0 {name=l172 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 540 1820 0 1 {name=l173 sig_type=std_logic lab=y3}
C {lab_pin.sym} 580 1790 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {drives three gates} 600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1820 0 0 {name=Mn_out3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1790 0 0 {name=l176 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 900 1820 0 1 {name=l177 sig_type=std_logic lab=y3}
C {lab_pin.sym} 940 1850 0 0 {name=l178 sig_type=std_logic lab=drop3}
C {lab_pin.sym} 940 1820 0 0 {name=l179 sig_type=std_logic lab=vss}
T {drives three gates} 960 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1820 0 0 {name=Mn_hold3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l180 sig_type=std_logic lab=drop3}
C {lab_pin.sym} 1260 1820 0 1 {name=l181 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1300 1850 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1820 0 0 {name=l183 sig_type=std_logic lab=vss}
T {as Mn_out} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1820 0 0 {name=Mn_q3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1790 0 0 {name=l184 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1620 1820 0 1 {name=l185 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 1660 1850 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1820 0 0 {name=l187 sig_type=std_logic lab=vss}
T {drives the next flop's input} 1680 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1820 0 0 {name=Mp_q3 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l188 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1980 1820 0 1 {name=l189 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2020 1790 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1820 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {drives the next flop's input} 2040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2080 0 0 {name=Mp_in4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l192 sig_type=std_logic lab=up4}
C {lab_pin.sym} 180 2080 0 1 {name=l193 sig_type=std_logic lab=q3}
C {lab_pin.sym} 220 2050 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2080 0 0 {name=Mp_clk4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2110 0 0 {name=l196 sig_type=std_logic lab=x4}
C {lab_pin.sym} 540 2080 0 1 {name=l197 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 580 2050 0 0 {name=l198 sig_type=std_logic lab=up4}
C {lab_pin.sym} 580 2080 0 0 {name=l199 sig_type=std_logic lab=vdd}
T {input stage, transparent in the low phase} 600 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2080 0 0 {name=Mn_in4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2050 0 0 {name=l200 sig_type=std_logic lab=x4}
C {lab_pin.sym} 900 2080 0 1 {name=l201 sig_type=std_logic lab=q3}
C {lab_pin.sym} 940 2110 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2080 0 0 {name=l203 sig_type=std_logic lab=vss}
T {input stage, transparent in the low phase} 960 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2080 0 0 {name=Mp_pre4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 0 {name=l204 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1260 2080 0 1 {name=l205 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1300 2050 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2080 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {precharge in the low phase} 1320 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2080 0 0 {name=Mn_eval4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2050 0 0 {name=l208 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1620 2080 0 1 {name=l209 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1660 2110 0 0 {name=l210 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1660 2080 0 0 {name=l211 sig_type=std_logic lab=vss}
T {evaluates within 150 ps} 1680 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2080 0 0 {name=Mn_foot4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l212 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1980 2080 0 1 {name=l213 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 2020 2110 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2080 0 0 {name=l215 sig_type=std_logic lab=vss}
T {as Mn_eval} 2040 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=Mp_out4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l216 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 180 2340 0 1 {name=l217 sig_type=std_logic lab=y4}
C {lab_pin.sym} 220 2310 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2340 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {drives three gates} 240 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2340 0 0 {name=Mn_out4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2310 0 0 {name=l220 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 540 2340 0 1 {name=l221 sig_type=std_logic lab=y4}
C {lab_pin.sym} 580 2370 0 0 {name=l222 sig_type=std_logic lab=drop4}
C {lab_pin.sym} 580 2340 0 0 {name=l223 sig_type=std_logic lab=vss}
T {drives three gates} 600 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2340 0 0 {name=Mn_hold4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2310 0 0 {name=l224 sig_type=std_logic lab=drop4}
C {lab_pin.sym} 900 2340 0 1 {name=l225 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 940 2370 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2340 0 0 {name=l227 sig_type=std_logic lab=vss}
T {as Mn_out} 960 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2340 0 0 {name=Mn_q4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l228 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1260 2340 0 1 {name=l229 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1300 2370 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2340 0 0 {name=l231 sig_type=std_logic lab=vss}
T {drives the next flop's input} 1320 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2340 0 0 {name=Mp_q4 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 0 {name=l232 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1620 2340 0 1 {name=l233 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1660 2310 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2340 0 0 {name=l235 sig_type=std_logic lab=vdd}
T {drives the next flop's input} 1680 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2340 0 0 {name=Mn_phase0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2310 0 0 {name=l236 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 1980 2340 0 1 {name=l237 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 2020 2370 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2340 0 0 {name=l239 sig_type=std_logic lab=vss}
T {light load to the logic} 2040 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=Mp_phase0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l240 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 180 2600 0 1 {name=l241 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 220 2570 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2600 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {light load to the logic} 240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2600 0 0 {name=Mn_phase1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2570 0 0 {name=l244 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 540 2600 0 1 {name=l245 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 580 2630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2600 0 0 {name=l247 sig_type=std_logic lab=vss}
T {light load to the logic} 600 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2600 0 0 {name=Mp_phase1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2630 0 0 {name=l248 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 900 2600 0 1 {name=l249 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 940 2570 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2600 0 0 {name=l251 sig_type=std_logic lab=vdd}
T {light load to the logic} 960 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2600 0 0 {name=Mn_phase2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l252 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 1260 2600 0 1 {name=l253 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1300 2630 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2600 0 0 {name=l255 sig_type=std_logic lab=vss}
T {light load to the logic} 1320 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2600 0 0 {name=Mp_phase2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2630 0 0 {name=l256 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 1620 2600 0 1 {name=l257 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1660 2570 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2600 0 0 {name=l259 sig_type=std_logic lab=vdd}
T {light load to the logic} 1680 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=Mn_phase3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l260 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 1980 2600 0 1 {name=l261 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2020 2630 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2600 0 0 {name=l263 sig_type=std_logic lab=vss}
T {light load to the logic} 2040 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2860 0 0 {name=Mp_phase3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l264 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 180 2860 0 1 {name=l265 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 220 2830 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2860 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {light load to the logic} 240 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2860 0 0 {name=Mn_phase4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2830 0 0 {name=l268 sig_type=std_logic lab=phase4}
C {lab_pin.sym} 540 2860 0 1 {name=l269 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 580 2890 0 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2860 0 0 {name=l271 sig_type=std_logic lab=vss}
T {light load to the logic} 600 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2860 0 0 {name=Mp_phase4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2890 0 0 {name=l272 sig_type=std_logic lab=phase4}
C {lab_pin.sym} 900 2860 0 1 {name=l273 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 940 2830 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2860 0 0 {name=l275 sig_type=std_logic lab=vdd}
T {light load to the logic} 960 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2860 0 0 {name=Mn_fb L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 0 {name=l276 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1260 2860 0 1 {name=l277 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 1300 2890 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2860 0 0 {name=l279 sig_type=std_logic lab=vss}
T {fb driver, its edge within 3 ps of the reference buffer over 0.4 to 1.1 V} 1320 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2860 0 0 {name=Mp_fb L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2890 0 0 {name=l280 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1620 2860 0 1 {name=l281 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 1660 2830 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2860 0 0 {name=l283 sig_type=std_logic lab=vdd}
T {fb driver, its edge within 3 ps of the reference buffer over 0.4 to 1.1 V} 1680 2900 0 0 0.2 0.2 {}
C {capa.sym} 2000 2860 0 0 {name=Cwire_fb value=5e-15 m=1}
C {lab_pin.sym} 2000 2830 0 0 {name=l284 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2000 2890 0 0 {name=l285 sig_type=std_logic lab=vss}
T {run to the detector} 2040 2900 0 0 0.2 0.2 {}
C {capa.sym} 200 3120 0 0 {name=Cwire_phase0 value=5e-15 m=1}
C {lab_pin.sym} 200 3090 0 0 {name=l286 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 200 3150 0 0 {name=l287 sig_type=std_logic lab=vss}
T {run to the logic} 240 3160 0 0 0.2 0.2 {}
C {capa.sym} 560 3120 0 0 {name=Cwire_phase1 value=5e-15 m=1}
C {lab_pin.sym} 560 3090 0 0 {name=l288 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 560 3150 0 0 {name=l289 sig_type=std_logic lab=vss}
T {run to the logic} 600 3160 0 0 0.2 0.2 {}
C {capa.sym} 920 3120 0 0 {name=Cwire_phase2 value=5e-15 m=1}
C {lab_pin.sym} 920 3090 0 0 {name=l290 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 920 3150 0 0 {name=l291 sig_type=std_logic lab=vss}
T {run to the logic} 960 3160 0 0 0.2 0.2 {}
C {capa.sym} 1280 3120 0 0 {name=Cwire_phase3 value=5e-15 m=1}
C {lab_pin.sym} 1280 3090 0 0 {name=l292 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 1280 3150 0 0 {name=l293 sig_type=std_logic lab=vss}
T {run to the logic} 1320 3160 0 0 0.2 0.2 {}
C {capa.sym} 1640 3120 0 0 {name=Cwire_phase4 value=5e-15 m=1}
C {lab_pin.sym} 1640 3090 0 0 {name=l294 sig_type=std_logic lab=phase4}
C {lab_pin.sym} 1640 3150 0 0 {name=l295 sig_type=std_logic lab=vss}
T {run to the logic} 1680 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3900 0 0 {name=Mn_fb_drive L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l296 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 180 3900 0 1 {name=l297 sig_type=std_logic lab=q0}
C {lab_pin.sym} 220 3930 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 3900 0 0 {name=l299 sig_type=std_logic lab=vss}
T {fb predriver from q0, so that fb has the edge of the reference buffer} 240 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3900 0 0 {name=Mp_fb_drive L=0.15 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3930 0 0 {name=l300 sig_type=std_logic lab=fb_drive}
C {lab_pin.sym} 540 3900 0 1 {name=l301 sig_type=std_logic lab=q0}
C {lab_pin.sym} 580 3870 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3900 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {fb predriver from q0, so that fb has the edge of the reference buffer} 600 3940 0 0 0.2 0.2 {}
