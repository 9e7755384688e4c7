v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 0 0 0 0 {name=p0 lab=vbg}
C {opin.sym} 0 20 0 0 {name=p1 lab=iptat}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} 0 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=mp1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {10 uA into Q1, long for matching} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=mp2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=top2}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {10 uA into R1 and Q2} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=mp3 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 0 0 {name=l8 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 940 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {10 uA into R2 and Q3} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=mp4 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {PTAT output, 10 uA} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 30 0 0 {name=l17 sig_type=std_logic lab=gate}
T {dominant pole on the mirror gate, 1.8 pF} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 0 0 0 {name=q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=emitter1}
T {unit emitter} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 260 0 0 {name=r1 W=1.41 L=22.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 230 0 0 {name=l21 sig_type=std_logic lab=top2}
C {lab_pin.sym} 200 290 0 0 {name=l22 sig_type=std_logic lab=emitter2}
C {lab_pin.sym} 180 260 0 1 {name=l23 sig_type=std_logic lab=vss}
T {Vt ln 8 over 10 uA, 5.4 kohm} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 560 260 0 0 {name=q2_0 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 230 0 0 {name=l26 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 920 260 0 0 {name=q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 940 290 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 230 0 0 {name=l29 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1280 260 0 0 {name=q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 230 0 0 {name=l32 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1640 260 0 0 {name=q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 230 0 0 {name=l35 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 260 0 0 {name=q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 260 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 230 0 0 {name=l38 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 200 520 0 0 {name=q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 490 0 0 {name=l41 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 560 520 0 0 {name=q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 580 550 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 490 0 0 {name=l44 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 920 520 0 0 {name=q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 940 550 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 520 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 490 0 0 {name=l47 sig_type=std_logic lab=emitter2}
T {eight units for the 1:8 ratio} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=r2 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 490 0 0 {name=l48 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1280 550 0 0 {name=l49 sig_type=std_logic lab=emitter3}
C {lab_pin.sym} 1260 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {48.5 kohm, set for the flattest vbg from -40 to 85 C} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1640 520 0 0 {name=q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 550 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 490 0 0 {name=l53 sig_type=std_logic lab=emitter3}
T {unit emitter} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 520 0 0 {name=rb W=0.35 L=33 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 490 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 550 0 0 {name=l55 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1980 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {4.4 uA from the supply} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=mn_bias L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l57 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 180 780 0 1 {name=l58 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 220 810 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l60 sig_type=std_logic lab=vss}
T {tail bias diode} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 780 0 0 {name=ma_tail L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 780 0 1 {name=l62 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 580 810 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {4.4 uA tail} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 780 0 0 {name=ma1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l65 sig_type=std_logic lab=load}
C {lab_pin.sym} 900 780 0 1 {name=l66 sig_type=std_logic lab=top2}
C {lab_pin.sym} 940 810 0 0 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 780 0 0 {name=l68 sig_type=std_logic lab=vss}
T {low threshold, inputs near 0.7 V} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 780 0 0 {name=ma2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l69 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1260 780 0 1 {name=l70 sig_type=std_logic lab=emitter1}
C {lab_pin.sym} 1300 810 0 0 {name=l71 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matched to ma1} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 780 0 0 {name=mp_load L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 810 0 0 {name=l73 sig_type=std_logic lab=load}
C {lab_pin.sym} 1620 780 0 1 {name=l74 sig_type=std_logic lab=load}
C {lab_pin.sym} 1660 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {mirror load diode} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=mp_out L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l77 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1980 780 0 1 {name=l78 sig_type=std_logic lab=load}
C {lab_pin.sym} 2020 750 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {mirror load output} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=ms1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l81 sig_type=std_logic lab=kick}
C {lab_pin.sym} 180 1040 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1010 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1040 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1040 0 0 {name=ms2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1010 0 0 {name=l85 sig_type=std_logic lab=kick}
C {lab_pin.sym} 540 1040 0 1 {name=l86 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 580 1070 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {releases the kick once vbg is up} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1040 0 0 {name=ms3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1010 0 0 {name=l89 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 1040 0 1 {name=l90 sig_type=std_logic lab=kick}
C {lab_pin.sym} 940 1070 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1040 0 0 {name=l92 sig_type=std_logic lab=vss}
T {pulls the mirror gate low at power-up} 960 1080 0 0 0.2 0.2 {}
C {capa.sym} 1280 1040 0 0 {name=cw1 value=20f m=1}
C {lab_pin.sym} 1280 1010 0 0 {name=l93 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1280 1070 0 0 {name=l94 sig_type=std_logic lab=vss}
T {mirror gate runs to four wide devices} 1320 1080 0 0 0.2 0.2 {}
C {capa.sym} 1640 1040 0 0 {name=cw2 value=20f m=1}
C {lab_pin.sym} 1640 1010 0 0 {name=l95 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1640 1070 0 0 {name=l96 sig_type=std_logic lab=vss}
T {vbg leaves the cell} 1680 1080 0 0 0.2 0.2 {}
