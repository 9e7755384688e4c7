v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=vdet}
C {ipin.sym} 0 20 0 0 {name=p1 lab=vrep}
C {ipin.sym} 0 40 0 0 {name=p2 lab=iwin}
C {ipin.sym} 0 60 0 0 {name=p3 lab=iptat}
C {ipin.sym} 0 80 0 0 {name=p4 lab=ib_comp}
C {opin.sym} 0 100 0 0 {name=p5 lab=amp_hi}
C {opin.sym} 0 120 0 0 {name=p6 lab=amp_lo}
C {iopin.sym} 0 140 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MWD L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {iwin diode, 10 to 20 uA, long L to match the window mirrors} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MPD L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {iptat diode, 8 units for the 5/8 copies} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MCD L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {ib_comp diode, 20 uA} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MWN1 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=pwin}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {iwin copy for the PMOS mirror} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MWP L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 30 0 0 {name=l16 sig_type=std_logic lab=pwin}
C {lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=pwin}
C {lab_pin.sym} 1660 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {PMOS diode for iwin, long L for matching} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MWP2 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l20 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=pwin}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {iwin into the top of the window chain} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MWN2 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l24 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 180 260 0 1 {name=l25 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 220 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {iwin back out of vrep} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MPN1 L=4 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l28 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 540 260 0 1 {name=l29 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 580 290 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {5/8 of iptat out of vth_lo, the shortfall share} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 260 0 0 {name=MPN2 L=4 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l32 sig_type=std_logic lab=pptat}
C {lab_pin.sym} 900 260 0 1 {name=l33 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 940 290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {5/8 of iptat for the PMOS mirror} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MPP L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l36 sig_type=std_logic lab=pptat}
C {lab_pin.sym} 1260 260 0 1 {name=l37 sig_type=std_logic lab=pptat}
C {lab_pin.sym} 1300 230 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {PMOS diode for the PTAT share} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 260 0 0 {name=MPP2 L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l40 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1620 260 0 1 {name=l41 sig_type=std_logic lab=pptat}
C {lab_pin.sym} 1660 230 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {PTAT share back into vrep} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 260 0 0 {name=RL0 W=1.41 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 230 0 0 {name=l44 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 2000 290 0 0 {name=l45 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1980 260 0 1 {name=l46 sig_type=std_logic lab=vss}
T {lower offset, about 5 kohm a segment} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 520 0 0 {name=RL1 W=1.41 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 490 0 0 {name=l47 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 200 550 0 0 {name=l48 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 180 520 0 1 {name=l49 sig_type=std_logic lab=vss}
T {lower offset, about 5 kohm a segment} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 520 0 0 {name=RL2 W=1.41 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 490 0 0 {name=l50 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 560 550 0 0 {name=l51 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 540 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {lower offset, about 5 kohm a segment} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 520 0 0 {name=RH W=1.41 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 490 0 0 {name=l53 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 920 550 0 0 {name=l54 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 900 520 0 1 {name=l55 sig_type=std_logic lab=vss}
T {window width, 3 % of the target, 7.5 % of the peak through the detector slope} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MT_hi L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l56 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 1260 520 0 1 {name=l57 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 1300 550 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {20 uA tail} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 520 0 0 {name=MA_hi L=2 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l60 sig_type=std_logic lab=mirror_hi}
C {lab_pin.sym} 1620 520 0 1 {name=l61 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1660 550 0 0 {name=l62 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 1660 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {120 um2 input for under 0.6 mV sigma offset} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MB_hi L=2 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l64 sig_type=std_logic lab=first_hi}
C {lab_pin.sym} 1980 520 0 1 {name=l65 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 2020 550 0 0 {name=l66 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 2020 520 0 0 {name=l67 sig_type=std_logic lab=vss}
T {matched to the other input} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=ML_hi L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l68 sig_type=std_logic lab=mirror_hi}
C {lab_pin.sym} 180 780 0 1 {name=l69 sig_type=std_logic lab=mirror_hi}
C {lab_pin.sym} 220 750 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {load diode, 0.2 V overdrive keeps the input pair saturated} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 780 0 0 {name=MM_hi L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 810 0 0 {name=l72 sig_type=std_logic lab=first_hi}
C {lab_pin.sym} 540 780 0 1 {name=l73 sig_type=std_logic lab=mirror_hi}
C {lab_pin.sym} 580 750 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {load mirror} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 780 0 0 {name=MO_hi L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 810 0 0 {name=l76 sig_type=std_logic lab=second_hi}
C {lab_pin.sym} 900 780 0 1 {name=l77 sig_type=std_logic lab=first_hi}
C {lab_pin.sym} 940 750 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 780 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {same as the load, so 10 uA balances the sink} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=MS_hi L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l80 sig_type=std_logic lab=second_hi}
C {lab_pin.sym} 1260 780 0 1 {name=l81 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 1300 810 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {10 uA second-stage sink} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 780 0 0 {name=MIP_hi L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 810 0 0 {name=l84 sig_type=std_logic lab=amp_hi}
C {lab_pin.sym} 1620 780 0 1 {name=l85 sig_type=std_logic lab=second_hi}
C {lab_pin.sym} 1660 750 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 780 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {output inverter} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MIN_hi L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l88 sig_type=std_logic lab=amp_hi}
C {lab_pin.sym} 1980 780 0 1 {name=l89 sig_type=std_logic lab=second_hi}
C {lab_pin.sym} 2020 810 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 780 0 0 {name=l91 sig_type=std_logic lab=vss}
T {output inverter} 2040 820 0 0 0.2 0.2 {}
C {capa.sym} 200 1040 0 0 {name=CW_hi value=20f m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l92 sig_type=std_logic lab=amp_hi}
C {lab_pin.sym} 200 1070 0 0 {name=l93 sig_type=std_logic lab=vss}
T {route to the logic} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1040 0 0 {name=MT_lo L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1010 0 0 {name=l94 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 540 1040 0 1 {name=l95 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 580 1070 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1040 0 0 {name=l97 sig_type=std_logic lab=vss}
T {20 uA tail} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1040 0 0 {name=MA_lo L=2 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1010 0 0 {name=l98 sig_type=std_logic lab=mirror_lo}
C {lab_pin.sym} 900 1040 0 1 {name=l99 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 940 1070 0 0 {name=l100 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 940 1040 0 0 {name=l101 sig_type=std_logic lab=vss}
T {120 um2 input for under 0.6 mV sigma offset} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=MB_lo L=2 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l102 sig_type=std_logic lab=first_lo}
C {lab_pin.sym} 1260 1040 0 1 {name=l103 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1300 1070 0 0 {name=l104 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 1300 1040 0 0 {name=l105 sig_type=std_logic lab=vss}
T {matched to the other input} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 1040 0 0 {name=ML_lo L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 1070 0 0 {name=l106 sig_type=std_logic lab=mirror_lo}
C {lab_pin.sym} 1620 1040 0 1 {name=l107 sig_type=std_logic lab=mirror_lo}
C {lab_pin.sym} 1660 1010 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1040 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {load diode, 0.2 V overdrive keeps the input pair saturated} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1040 0 0 {name=MM_lo L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l110 sig_type=std_logic lab=first_lo}
C {lab_pin.sym} 1980 1040 0 1 {name=l111 sig_type=std_logic lab=mirror_lo}
C {lab_pin.sym} 2020 1010 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {load mirror} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MO_lo L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l114 sig_type=std_logic lab=second_lo}
C {lab_pin.sym} 180 1300 0 1 {name=l115 sig_type=std_logic lab=first_lo}
C {lab_pin.sym} 220 1270 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1300 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {same as the load, so 10 uA balances the sink} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=MS_lo L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1270 0 0 {name=l118 sig_type=std_logic lab=second_lo}
C {lab_pin.sym} 540 1300 0 1 {name=l119 sig_type=std_logic lab=ib_comp}
C {lab_pin.sym} 580 1330 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1300 0 0 {name=l121 sig_type=std_logic lab=vss}
T {10 uA second-stage sink} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1300 0 0 {name=MIP_lo L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1330 0 0 {name=l122 sig_type=std_logic lab=amp_lo}
C {lab_pin.sym} 900 1300 0 1 {name=l123 sig_type=std_logic lab=second_lo}
C {lab_pin.sym} 940 1270 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {output inverter} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MIN_lo L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l126 sig_type=std_logic lab=amp_lo}
C {lab_pin.sym} 1260 1300 0 1 {name=l127 sig_type=std_logic lab=second_lo}
C {lab_pin.sym} 1300 1330 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1300 0 0 {name=l129 sig_type=std_logic lab=vss}
T {output inverter} 1320 1340 0 0 0.2 0.2 {}
C {capa.sym} 1640 1300 0 0 {name=CW_lo value=20f m=1}
C {lab_pin.sym} 1640 1270 0 0 {name=l130 sig_type=std_logic lab=amp_lo}
C {lab_pin.sym} 1640 1330 0 0 {name=l131 sig_type=std_logic lab=vss}
T {route to the logic} 1680 1340 0 0 0.2 0.2 {}
C {capa.sym} 2000 1300 0 0 {name=CWD value=15f m=1}
C {lab_pin.sym} 2000 1270 0 0 {name=l132 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2000 1330 0 0 {name=l133 sig_type=std_logic lab=vss}
T {vdet shared by both inputs} 2040 1340 0 0 0.2 0.2 {}
C {capa.sym} 200 1560 0 0 {name=CWR value=15f m=1}
C {lab_pin.sym} 200 1530 0 0 {name=l134 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 200 1590 0 0 {name=l135 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1600 0 0 0.2 0.2 {}
