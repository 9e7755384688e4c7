v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=ref}
C {ipin.sym} 0 20 0 0 {name=p1 lab=fb}
C {ipin.sym} 0 40 0 0 {name=p2 lab=pfd_en}
C {opin.sym} 0 60 0 0 {name=p3 lab=up}
C {opin.sym} 0 80 0 0 {name=p4 lab=upb}
C {opin.sym} 0 100 0 0 {name=p5 lab=dn}
C {opin.sym} 0 120 0 0 {name=p6 lab=dnb}
C {iopin.sym} 0 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPA1u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0 sig_type=std_logic lab=xu}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {arming pull-up, in series with the clock} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPA2u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=au}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 580 -30 0 0 {name=l6 sig_type=std_logic lab=xu}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {arming pull-up} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MNAu L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=au}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {reset clears A fast, sets the pulse with MPB} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPBu L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=au}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {precharges B, 6 um for a pulse near 200 ps on vdig} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNB1u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l16 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1660 30 0 0 {name=l18 sig_type=std_logic lab=yu}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {evaluates B, 4 um so that B falls before the reset clears A} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNB2u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=yu}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=au}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {evaluates B when armed, as wide as the clock device} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MPA1d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l24 sig_type=std_logic lab=xd}
C {lab_pin.sym} 180 260 0 1 {name=l25 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 230 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 260 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {arming pull-up, in series with the clock} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 260 0 0 {name=MPA2d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l28 sig_type=std_logic lab=ad}
C {lab_pin.sym} 540 260 0 1 {name=l29 sig_type=std_logic lab=fb}
C {lab_pin.sym} 580 230 0 0 {name=l30 sig_type=std_logic lab=xd}
C {lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {arming pull-up} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 260 0 0 {name=MNAd L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l32 sig_type=std_logic lab=ad}
C {lab_pin.sym} 900 260 0 1 {name=l33 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {reset clears A fast, sets the pulse with MPB} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MPBd L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l36 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1260 260 0 1 {name=l37 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1300 230 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {precharges B, 6 um for a pulse near 200 ps on vdig} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MNB1d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l40 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1620 260 0 1 {name=l41 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1660 290 0 0 {name=l42 sig_type=std_logic lab=yd}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=vss}
T {evaluates B, 4 um so that B falls before the reset clears A} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MNB2d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l44 sig_type=std_logic lab=yd}
C {lab_pin.sym} 1980 260 0 1 {name=l45 sig_type=std_logic lab=ad}
C {lab_pin.sym} 2020 290 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l47 sig_type=std_logic lab=vss}
T {evaluates B when armed, as wide as the clock device} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 780 0 0 {name=MNT1u L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l80 sig_type=std_logic lab=t1u}
C {lab_pin.sym} 900 780 0 1 {name=l81 sig_type=std_logic lab=bu}
C {lab_pin.sym} 940 810 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {output chain} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=MPT1u L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l84 sig_type=std_logic lab=t1u}
C {lab_pin.sym} 1260 780 0 1 {name=l85 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1300 750 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {output chain} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 780 0 0 {name=MNT2u L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l88 sig_type=std_logic lab=t2u}
C {lab_pin.sym} 1620 780 0 1 {name=l89 sig_type=std_logic lab=t1u}
C {lab_pin.sym} 1660 810 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l91 sig_type=std_logic lab=vss}
T {output chain} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=MPT2u L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l92 sig_type=std_logic lab=t2u}
C {lab_pin.sym} 1980 780 0 1 {name=l93 sig_type=std_logic lab=t1u}
C {lab_pin.sym} 2020 750 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {output chain} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MNT3u L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l96 sig_type=std_logic lab=up}
C {lab_pin.sym} 180 1040 0 1 {name=l97 sig_type=std_logic lab=t2u}
C {lab_pin.sym} 220 1070 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l99 sig_type=std_logic lab=vss}
T {drives the pump's switch drivers} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1040 0 0 {name=MPT3u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1070 0 0 {name=l100 sig_type=std_logic lab=up}
C {lab_pin.sym} 540 1040 0 1 {name=l101 sig_type=std_logic lab=t2u}
C {lab_pin.sym} 580 1010 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1040 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {drives the pump's switch drivers} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1040 0 0 {name=MNC1u L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1010 0 0 {name=l104 sig_type=std_logic lab=c1u}
C {lab_pin.sym} 900 1040 0 1 {name=l105 sig_type=std_logic lab=bu}
C {lab_pin.sym} 940 1070 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1040 0 0 {name=l107 sig_type=std_logic lab=vss}
T {complement chain, drives the pass gate} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=MPC1u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l108 sig_type=std_logic lab=c1u}
C {lab_pin.sym} 1260 1040 0 1 {name=l109 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1300 1010 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1040 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {complement chain, drives the pass gate} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1040 0 0 {name=MNC2u L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1010 0 0 {name=l112 sig_type=std_logic lab=c2u}
C {lab_pin.sym} 1620 1040 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1070 0 0 {name=l114 sig_type=std_logic lab=c1u}
C {lab_pin.sym} 1660 1040 0 0 {name=l115 sig_type=std_logic lab=vss}
T {always-on pass gate matches one inverter delay} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=MPC2u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l116 sig_type=std_logic lab=c2u}
C {lab_pin.sym} 1980 1040 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1010 0 0 {name=l118 sig_type=std_logic lab=c1u}
C {lab_pin.sym} 2020 1040 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {always-on pass gate matches one inverter delay} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MNC3u L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l120 sig_type=std_logic lab=upb}
C {lab_pin.sym} 180 1300 0 1 {name=l121 sig_type=std_logic lab=c2u}
C {lab_pin.sym} 220 1330 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {drives the pump's switch drivers} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1300 0 0 {name=MPC3u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1330 0 0 {name=l124 sig_type=std_logic lab=upb}
C {lab_pin.sym} 540 1300 0 1 {name=l125 sig_type=std_logic lab=c2u}
C {lab_pin.sym} 580 1270 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {drives the pump's switch drivers} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1300 0 0 {name=MNT1d L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1270 0 0 {name=l128 sig_type=std_logic lab=t1d}
C {lab_pin.sym} 900 1300 0 1 {name=l129 sig_type=std_logic lab=bd}
C {lab_pin.sym} 940 1330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1300 0 0 {name=l131 sig_type=std_logic lab=vss}
T {output chain} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=MPT1d L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l132 sig_type=std_logic lab=t1d}
C {lab_pin.sym} 1260 1300 0 1 {name=l133 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1300 1270 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1300 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {output chain} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1300 0 0 {name=MNT2d L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1270 0 0 {name=l136 sig_type=std_logic lab=t2d}
C {lab_pin.sym} 1620 1300 0 1 {name=l137 sig_type=std_logic lab=t1d}
C {lab_pin.sym} 1660 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 sig_type=std_logic lab=vss}
T {output chain} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MPT2d L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l140 sig_type=std_logic lab=t2d}
C {lab_pin.sym} 1980 1300 0 1 {name=l141 sig_type=std_logic lab=t1d}
C {lab_pin.sym} 2020 1270 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {output chain} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MNT3d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l144 sig_type=std_logic lab=dn}
C {lab_pin.sym} 180 1560 0 1 {name=l145 sig_type=std_logic lab=t2d}
C {lab_pin.sym} 220 1590 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1560 0 0 {name=l147 sig_type=std_logic lab=vss}
T {drives the pump's switch drivers} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1560 0 0 {name=MPT3d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1590 0 0 {name=l148 sig_type=std_logic lab=dn}
C {lab_pin.sym} 540 1560 0 1 {name=l149 sig_type=std_logic lab=t2d}
C {lab_pin.sym} 580 1530 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1560 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {drives the pump's switch drivers} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1560 0 0 {name=MNC1d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1530 0 0 {name=l152 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 900 1560 0 1 {name=l153 sig_type=std_logic lab=bd}
C {lab_pin.sym} 940 1590 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1560 0 0 {name=l155 sig_type=std_logic lab=vss}
T {complement chain, drives the pass gate} 960 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1560 0 0 {name=MPC1d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=l156 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 1260 1560 0 1 {name=l157 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1300 1530 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1560 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {complement chain, drives the pass gate} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1560 0 0 {name=MNC2d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1530 0 0 {name=l160 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 1620 1560 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1590 0 0 {name=l162 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 1660 1560 0 0 {name=l163 sig_type=std_logic lab=vss}
T {always-on pass gate matches one inverter delay} 1680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1560 0 0 {name=MPC2d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l164 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 1980 1560 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1530 0 0 {name=l166 sig_type=std_logic lab=c1d}
C {lab_pin.sym} 2020 1560 0 0 {name=l167 sig_type=std_logic lab=vdd}
T {always-on pass gate matches one inverter delay} 2040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=MNC3d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l168 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 180 1820 0 1 {name=l169 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 220 1850 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1820 0 0 {name=l171 sig_type=std_logic lab=vss}
T {drives the pump's switch drivers} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1820 0 0 {name=MPC3d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1850 0 0 {name=l172 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 540 1820 0 1 {name=l173 sig_type=std_logic lab=c2d}
C {lab_pin.sym} 580 1790 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1820 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {drives the pump's switch drivers} 600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNSu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l300 sig_type=std_logic lab=su}
C {lab_pin.sym} 180 520 0 1 {name=l301 sig_type=std_logic lab=bu}
C {lab_pin.sym} 220 550 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 520 0 0 {name=l303 sig_type=std_logic lab=vss}
T {reset's own buffer of B, keeps the reset's load off the output chain} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 520 0 0 {name=MPSu L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 520 0 1 {name=l305 sig_type=std_logic lab=bu}
C {lab_pin.sym} 580 550 0 0 {name=l306 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 520 0 0 {name=l307 sig_type=std_logic lab=vdd}
T {reset's own buffer of B} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 520 0 0 {name=MNSd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l308 sig_type=std_logic lab=sd}
C {lab_pin.sym} 900 520 0 1 {name=l309 sig_type=std_logic lab=bd}
C {lab_pin.sym} 940 550 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l311 sig_type=std_logic lab=vss}
T {reset's own buffer of B, keeps the reset's load off the output chain} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 520 0 0 {name=MPSd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 520 0 1 {name=l313 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1300 550 0 0 {name=l314 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1300 520 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {reset's own buffer of B} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 520 0 0 {name=MNRa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l316 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 520 0 1 {name=l317 sig_type=std_logic lab=su}
C {lab_pin.sym} 1660 550 0 0 {name=l318 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1660 520 0 0 {name=l319 sig_type=std_logic lab=vss}
T {NAND of both set flops, one of two mirrored stacks} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MNRb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l320 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 1980 520 0 1 {name=l321 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2020 550 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l323 sig_type=std_logic lab=vss}
T {NAND of both set flops, one of two mirrored stacks} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNRc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l324 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 780 0 1 {name=l325 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 810 0 0 {name=l326 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 220 780 0 0 {name=l327 sig_type=std_logic lab=vss}
T {mirrored stack, so neither input is nearer the output} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 780 0 0 {name=MNRd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l328 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 540 780 0 1 {name=l329 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 810 0 0 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 780 0 0 {name=l331 sig_type=std_logic lab=vss}
T {mirrored stack, so neither input is nearer the output} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2080 0 0 {name=MPRa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2050 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2080 0 1 {name=l333 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 2110 0 0 {name=l334 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 2080 0 0 {name=l335 sig_type=std_logic lab=vdd}
T {NAND pull-up, ends the reset} 600 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2080 0 0 {name=MPRb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2050 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2080 0 1 {name=l337 sig_type=std_logic lab=sd}
C {lab_pin.sym} 940 2110 0 0 {name=l338 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 2080 0 0 {name=l339 sig_type=std_logic lab=vdd}
T {NAND pull-up, ends the reset} 960 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2080 0 0 {name=MPRi L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2080 0 1 {name=l341 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 1300 2110 0 0 {name=l342 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1300 2080 0 0 {name=l343 sig_type=std_logic lab=vdd}
T {drives rst high into both flops} 1320 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2080 0 0 {name=MPRj L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2050 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2080 0 1 {name=l345 sig_type=std_logic lab=pfd_en}
C {lab_pin.sym} 1660 2110 0 0 {name=l346 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1660 2080 0 0 {name=l347 sig_type=std_logic lab=vdd}
T {pfd_en low holds rst high} 1680 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2080 0 0 {name=MNRi L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l348 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1980 2080 0 1 {name=l349 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 2020 2110 0 0 {name=l350 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2020 2080 0 0 {name=l351 sig_type=std_logic lab=vss}
T {ends the reset pulse} 2040 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MNRj L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 0 {name=l352 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 180 2340 0 1 {name=l353 sig_type=std_logic lab=pfd_en}
C {lab_pin.sym} 220 2370 0 0 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2340 0 0 {name=l355 sig_type=std_logic lab=vss}
T {ends the reset pulse} 240 2380 0 0 0.2 0.2 {}
C {capa.sym} 920 1820 0 0 {name=Cw_rst value=5f m=1}
C {lab_pin.sym} 920 1790 0 0 {name=l176 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 1850 0 0 {name=l177 sig_type=std_logic lab=vss}
T {reset runs to both flops} 960 1860 0 0 0.2 0.2 {}
C {capa.sym} 1280 1820 0 0 {name=Cw_up value=10f m=1}
C {lab_pin.sym} 1280 1790 0 0 {name=l178 sig_type=std_logic lab=up}
C {lab_pin.sym} 1280 1850 0 0 {name=l179 sig_type=std_logic lab=vss}
T {run to the pump} 1320 1860 0 0 0.2 0.2 {}
C {capa.sym} 1640 1820 0 0 {name=Cw_upb value=10f m=1}
C {lab_pin.sym} 1640 1790 0 0 {name=l180 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1640 1850 0 0 {name=l181 sig_type=std_logic lab=vss}
T {run to the pump} 1680 1860 0 0 0.2 0.2 {}
C {capa.sym} 2000 1820 0 0 {name=Cw_dn value=10f m=1}
C {lab_pin.sym} 2000 1790 0 0 {name=l182 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2000 1850 0 0 {name=l183 sig_type=std_logic lab=vss}
T {run to the pump} 2040 1860 0 0 0.2 0.2 {}
C {capa.sym} 200 2080 0 0 {name=Cw_dnb value=10f m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l184 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 200 2110 0 0 {name=l185 sig_type=std_logic lab=vss}
T {run to the pump} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MNDa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l356 sig_type=std_logic lab=rdl}
C {lab_pin.sym} 180 2600 0 1 {name=l357 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 2630 0 0 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l359 sig_type=std_logic lab=vss}
T {reset delay: two small inverters stretch the pulse to about 350 ps, so that the pump's current settles inside it} 240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2600 0 0 {name=MPDa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2630 0 0 {name=l360 sig_type=std_logic lab=rdl}
C {lab_pin.sym} 540 2600 0 1 {name=l361 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 2570 0 0 {name=l362 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2600 0 0 {name=l363 sig_type=std_logic lab=vdd}
T {reset delay} 600 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2600 0 0 {name=MNDb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2570 0 0 {name=l364 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 900 2600 0 1 {name=l365 sig_type=std_logic lab=rdl}
C {lab_pin.sym} 940 2630 0 0 {name=l366 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2600 0 0 {name=l367 sig_type=std_logic lab=vss}
T {reset delay} 960 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2600 0 0 {name=MPDb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 0 {name=l368 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 1260 2600 0 1 {name=l369 sig_type=std_logic lab=rdl}
C {lab_pin.sym} 1300 2570 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2600 0 0 {name=l371 sig_type=std_logic lab=vdd}
T {reset delay} 1320 2640 0 0 0.2 0.2 {}
