v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1220 -190 0 0 {name=p0 lab=ref}
C {ipin.sym} 1220 -190 0 1 {name=p1 lab=fb}
C {ipin.sym} 340 -700 0 0 {name=p2 lab=pfd_en}
C {opin.sym} -1560 500 0 1 {name=p3 lab=up}
C {opin.sym} -1560 1050 0 1 {name=p4 lab=upb}
C {opin.sym} 1560 500 0 0 {name=p5 lab=dn}
C {opin.sym} 1560 1050 0 0 {name=p6 lab=dnb}
C {iopin.sym} -1380 300 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1380 700 0 1 {name=p8 lab=vss}
T {REF FLOP} -1120 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -300 0 0 {name=MPA1u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -300 0 1 {name=l0 sig_type=std_logic lab=vdd}
T {arming pull-up, off in reset} -1065 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -190 0 0 {name=MPA2u L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {arms A while ref is low} -1065 -178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -20 0 0 {name=MNAu L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 -20 0 1 {name=l2 sig_type=std_logic lab=vss}
T {lvt, A falls 15 to 23 ps after rst} -1065 -8 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -820 -300 0 0 {name=MPBu L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -800 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {precharges B, 24 um ends the pulse fast} -785 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -150 0 0 {name=MNB1u L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -800 -150 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 -150 0 0 {name=l5 sig_type=std_logic lab=ref}
T {lvt, B settles low before the reset} -785 -138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -20 0 0 {name=MNB2u L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -800 -20 0 1 {name=l6 sig_type=std_logic lab=vss}
T {as wide as the clock device} -785 -8 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -540 -300 0 0 {name=MPSu L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -300 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {reset's own buffer of B, high switching point} -505 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -20 0 0 {name=MNSu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small, keeps the load on B light} -505 -8 0 0 0.15 0.15 {}
N -1080 -380 -800 -380 {}
N -800 -380 -520 -380 {}
N -520 -380 -140 -380 {}
C {lab_pin.sym} -1080 -380 0 0 {name=l9 sig_type=std_logic lab=vdd}
N -1080 -380 -1080 -330 {}
N -1080 -270 -1080 -220 {}
N -1080 -160 -1080 -100 {}
N -1080 -100 -1080 -50 {}
N -1080 10 -1080 100 {}
N -800 -380 -800 -330 {}
N -800 -270 -800 -230 {}
N -800 -230 -800 -180 {}
N -800 -120 -800 -50 {}
N -800 10 -800 100 {}
N -520 -380 -520 -330 {}
N -520 -270 -520 -170 {}
N -520 -170 -520 -50 {}
N -520 10 -520 100 {}
N -1080 -100 -900 -100 {}
N -900 -300 -900 -100 {}
N -900 -100 -900 -20 {}
N -900 -300 -840 -300 {}
N -900 -20 -840 -20 {}
N -1220 -190 -1120 -190 {}
N -800 -230 -620 -230 {}
N -620 -300 -620 -230 {}
N -620 -230 -620 -20 {}
N -620 -300 -560 -300 {}
N -620 -20 -560 -20 {}
N -1160 -860 -1160 -300 {}
N -1160 -300 -1120 -300 {}
N -1160 -300 -1160 -20 {}
N -1160 -20 -1120 -20 {}
N -1080 100 -800 100 {}
N -800 100 -520 100 {}
N -520 100 -140 100 {}
N -140 100 140 100 {}
C {lab_pin.sym} -1080 100 0 0 {name=l10 sig_type=std_logic lab=vss}
T {FB FLOP} 980 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 1 {name=MPA1d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {as MPA1u} 910 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -190 0 1 {name=MPA2d L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -190 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {as MPA2u} 910 -178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -20 0 1 {name=MNAd L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -20 0 0 {name=l13 sig_type=std_logic lab=vss}
T {as MNAu} 910 -8 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 1 {name=MPBd L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -300 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {as MPBu} 630 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -150 0 1 {name=MNB1d L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -150 0 1 {name=l16 sig_type=std_logic lab=fb}
T {as MNB1u} 630 -138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -20 0 1 {name=MNB2d L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -20 0 0 {name=l17 sig_type=std_logic lab=vss}
T {as MNB2u} 630 -8 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -300 0 1 {name=MPSd L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {as MPSu} 300 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -20 0 1 {name=MNSd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -20 0 0 {name=l19 sig_type=std_logic lab=vss}
T {as MNSu} 300 -8 0 0 0.15 0.15 {}
N 140 -380 520 -380 {}
N 520 -380 800 -380 {}
N 800 -380 1080 -380 {}
C {lab_pin.sym} 1080 -380 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1080 -380 1080 -330 {}
N 1080 -270 1080 -220 {}
N 1080 -160 1080 -100 {}
N 1080 -100 1080 -50 {}
N 1080 10 1080 100 {}
N 800 -380 800 -330 {}
N 800 -270 800 -230 {}
N 800 -230 800 -180 {}
N 800 -120 800 -50 {}
N 800 10 800 100 {}
N 520 -380 520 -330 {}
N 520 -270 520 -170 {}
N 520 -170 520 -50 {}
N 520 10 520 100 {}
N 1080 -100 900 -100 {}
N 900 -300 900 -100 {}
N 900 -100 900 -20 {}
N 900 -300 840 -300 {}
N 900 -20 840 -20 {}
N 1220 -190 1120 -190 {}
N 800 -230 620 -230 {}
N 620 -300 620 -230 {}
N 620 -230 620 -20 {}
N 620 -300 560 -300 {}
N 620 -20 560 -20 {}
N 1160 -860 1160 -300 {}
N 1160 -300 1120 -300 {}
N 1160 -300 1160 -20 {}
N 1160 -20 1120 -20 {}
N 140 100 520 100 {}
N 520 100 800 100 {}
N 800 100 1080 100 {}
C {lab_pin.sym} 1080 100 0 1 {name=l21 sig_type=std_logic lab=vss}
T {RESET NAND, MIRRORED STACKS} -130 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 0 {name=MPRa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {ends the reset} -125 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 -170 0 0 {name=MNRa L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
T {lvt 8 um, rstb falls} -125 -158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 -40 0 0 {name=MNRb L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {in 25 to 36 ps} -125 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 1 {name=MPRb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -300 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {as MPRa} 10 -288 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -170 0 1 {name=MNRc L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -170 0 0 {name=l26 sig_type=std_logic lab=vss}
T {as MNRa} 10 -158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -40 0 1 {name=MNRd L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l27 sig_type=std_logic lab=vss}
T {as MNRb} 10 -28 0 0 0.15 0.15 {}
N -140 -380 -140 -330 {}
N 140 -380 140 -330 {}
N -140 -270 -140 -240 {}
N -140 -240 -140 -200 {}
N 140 -270 140 -240 {}
N 140 -240 140 -200 {}
N -140 -240 0 -240 {}
N 0 -240 140 -240 {}
N -140 -140 -140 -70 {}
N 140 -140 140 -70 {}
N -140 -10 -140 100 {}
N 140 -10 140 100 {}
N -520 -170 -260 -170 {}
N -260 -300 -260 -170 {}
N -260 -300 -180 -300 {}
N -260 -170 -180 -170 {}
N -260 -170 -260 40 {}
N -260 40 220 40 {}
N 220 40 220 -40 {}
N 220 -40 180 -40 {}
N 520 -170 260 -170 {}
N 260 -300 260 -170 {}
N 260 -300 180 -300 {}
N 260 -170 180 -170 {}
N 260 -170 260 60 {}
N 260 60 -220 60 {}
N -220 60 -220 -40 {}
N -220 -40 -180 -40 {}
T {RESET DRIVER AND ENABLE} 180 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPRi L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {32 um, rst rises in 26 to 34 ps} 235 -688 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPRj L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -700 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {pfd_en low holds rst high} 435 -688 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -580 0 0 {name=MNRi L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l30 sig_type=std_logic lab=vss}
T {ends the reset, light load on rstb} 235 -568 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -470 0 0 {name=MNRj L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -470 0 0 {name=l32 sig_type=std_logic lab=pfd_en}
T {as MNRi} 235 -458 0 0 0.15 0.15 {}
C {capa.sym} 680 -610 0 0 {name=Cw_rst value=5f m=1}
C {lab_pin.sym} 680 -580 0 0 {name=l33 sig_type=std_logic lab=vss}
T {reset runs to both flops} 700 -620 0 0 0.15 0.15 {}
N 220 -780 220 -730 {}
N 220 -780 420 -780 {}
N 420 -780 420 -730 {}
C {lab_pin.sym} 220 -780 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 220 -670 220 -640 {}
N 220 -640 220 -610 {}
N 420 -670 420 -640 {}
N 220 -640 420 -640 {}
N 420 -640 600 -640 {}
N 600 -640 680 -640 {}
N 600 -640 600 -860 {}
N -1160 -860 600 -860 {}
N 600 -860 1160 -860 {}
N 220 -550 220 -500 {}
N 220 -440 220 -420 {}
C {lab_pin.sym} 220 -420 0 0 {name=l35 sig_type=std_logic lab=vss}
N 0 -240 0 -580 {}
N 0 -580 180 -580 {}
N 0 -580 0 -700 {}
N 0 -700 180 -700 {}
N 340 -700 380 -700 {}
T {UP OUTPUTS} -1380 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 380 0 1 {name=MPT1u L=0.15 W=4.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 380 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {4.1 um sets the reset pulse (trimmed)} -965 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 620 0 1 {name=MNT1u L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 620 0 0 {name=l37 sig_type=std_logic lab=vss}
T {standard device narrows the spread over corners} -965 592 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1060 380 0 1 {name=MPT2u L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 380 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {taper to the output stage} -1265 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1060 620 0 1 {name=MNT2u L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 620 0 0 {name=l39 sig_type=std_logic lab=vss}
T {lvt, settles within a short pulse} -1265 592 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1360 380 0 1 {name=MPT3u L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 380 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {drives the pump input and its run} -1560 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1360 620 0 1 {name=MNT3u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 620 0 0 {name=l41 sig_type=std_logic lab=vss}
T {lvt, full swing in 100 ps} -1560 592 0 0 0.15 0.15 {}
C {capa.sym} -1480 530 0 0 {name=Cw_up value=10f m=1}
C {lab_pin.sym} -1480 560 0 0 {name=l42 sig_type=std_logic lab=vss}
T {run to the pump} -1560 575 0 0 0.15 0.15 {}
N -1380 300 -1080 300 {}
N -1080 300 -780 300 {}
N -780 300 -780 350 {}
N -1080 300 -1080 350 {}
N -1380 300 -1380 350 {}
N -780 410 -780 500 {}
N -780 500 -780 590 {}
N -780 500 -980 500 {}
N -980 380 -980 500 {}
N -980 500 -980 620 {}
N -980 380 -1040 380 {}
N -980 620 -1040 620 {}
N -1080 410 -1080 500 {}
N -1080 500 -1080 590 {}
N -1080 500 -1280 500 {}
N -1280 380 -1280 500 {}
N -1280 500 -1280 620 {}
N -1280 380 -1340 380 {}
N -1280 620 -1340 620 {}
N -1380 410 -1380 500 {}
N -1380 500 -1380 590 {}
N -1380 500 -1480 500 {}
N -1480 500 -1560 500 {}
N -1380 700 -1080 700 {}
N -1080 700 -780 700 {}
N -780 650 -780 700 {}
N -1080 650 -1080 700 {}
N -1380 650 -1380 700 {}
N -620 -20 -620 380 {}
N -620 380 -740 380 {}
N -620 380 -620 620 {}
N -620 620 -740 620 {}
N -620 620 -620 930 {}
N -620 930 -740 930 {}
N -620 930 -620 1170 {}
N -620 1170 -740 1170 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 930 0 1 {name=MPC1u L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 930 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {6 um, upb falls with up} -965 902 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 1170 0 1 {name=MNC1u L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 1170 0 0 {name=l44 sig_type=std_logic lab=vss}
T {as MNT1u} -965 1142 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 1000 0 1 {name=MNC2u L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1000 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -940 1000 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {always-on pass gate matches one inverter delay} -1265 977 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -960 1100 0 1 {name=MPC2u L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1100 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 1100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pass gate, twice the NMOS} -1265 1112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1360 930 0 1 {name=MPC3u L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 930 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {6 um, lighter than MPT3u behind the pass gate} -1560 902 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1360 1170 0 1 {name=MNC3u L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 1170 0 0 {name=l50 sig_type=std_logic lab=vss}
T {lvt, as MPC3u} -1560 1142 0 0 0.15 0.15 {}
C {capa.sym} -1480 1080 0 0 {name=Cw_upb value=10f m=1}
C {lab_pin.sym} -1480 1110 0 0 {name=l51 sig_type=std_logic lab=vss}
T {run to the pump} -1560 1125 0 0 0.15 0.15 {}
N -1380 850 -780 850 {}
C {lab_pin.sym} -1380 850 0 0 {name=l52 sig_type=std_logic lab=vdd}
N -780 850 -780 900 {}
N -1380 850 -1380 900 {}
N -780 960 -780 1050 {}
N -780 1050 -780 1140 {}
N -780 1050 -980 1050 {}
N -980 1030 -980 1050 {}
N -980 1050 -980 1070 {}
N -980 970 -1060 970 {}
N -980 1130 -1060 1130 {}
N -1060 970 -1060 1050 {}
N -1060 1050 -1060 1130 {}
N -1060 1050 -1280 1050 {}
N -1280 930 -1280 1050 {}
N -1280 1050 -1280 1170 {}
N -1280 930 -1340 930 {}
N -1280 1170 -1340 1170 {}
N -1380 960 -1380 1050 {}
N -1380 1050 -1380 1140 {}
N -1380 1050 -1480 1050 {}
N -1480 1050 -1560 1050 {}
N -1380 1250 -780 1250 {}
C {lab_pin.sym} -1380 1250 0 0 {name=l53 sig_type=std_logic lab=vss}
N -780 1200 -780 1250 {}
N -1380 1200 -1380 1250 {}
T {DN OUTPUTS} 1180 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 380 0 0 {name=MPT1d L=0.15 W=4.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 380 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {as MPT1u} 800 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 620 0 0 {name=MNT1d L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 620 0 1 {name=l55 sig_type=std_logic lab=vss}
T {as MNT1u} 800 592 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 380 0 0 {name=MPT2d L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 380 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as MPT2u} 1100 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 620 0 0 {name=MNT2d L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 620 0 1 {name=l57 sig_type=std_logic lab=vss}
T {as MNT2u} 1100 592 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 380 0 0 {name=MPT3d L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 380 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {as MPT3u} 1400 352 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 620 0 0 {name=MNT3d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 620 0 1 {name=l59 sig_type=std_logic lab=vss}
T {as MNT3u} 1400 592 0 0 0.15 0.15 {}
C {capa.sym} 1480 530 0 0 {name=Cw_dn value=10f m=1}
C {lab_pin.sym} 1480 560 0 1 {name=l60 sig_type=std_logic lab=vss}
T {run to the pump} 1500 575 0 0 0.15 0.15 {}
N 780 300 1080 300 {}
N 1080 300 1380 300 {}
C {lab_pin.sym} 1380 300 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 780 300 780 350 {}
N 1080 300 1080 350 {}
N 1380 300 1380 350 {}
N 780 410 780 500 {}
N 780 500 780 590 {}
N 780 500 980 500 {}
N 980 380 980 500 {}
N 980 500 980 620 {}
N 980 380 1040 380 {}
N 980 620 1040 620 {}
N 1080 410 1080 500 {}
N 1080 500 1080 590 {}
N 1080 500 1280 500 {}
N 1280 380 1280 500 {}
N 1280 500 1280 620 {}
N 1280 380 1340 380 {}
N 1280 620 1340 620 {}
N 1380 410 1380 500 {}
N 1380 500 1380 590 {}
N 1380 500 1480 500 {}
N 1480 500 1560 500 {}
N 780 700 1080 700 {}
N 1080 700 1380 700 {}
C {lab_pin.sym} 1380 700 0 1 {name=l62 sig_type=std_logic lab=vss}
N 780 650 780 700 {}
N 1080 650 1080 700 {}
N 1380 650 1380 700 {}
N 620 -20 620 380 {}
N 620 380 740 380 {}
N 620 380 620 620 {}
N 620 620 740 620 {}
N 620 620 620 930 {}
N 620 930 740 930 {}
N 620 930 620 1170 {}
N 620 1170 740 1170 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 930 0 0 {name=MPC1d L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {as MPC1u} 800 902 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1170 0 0 {name=MNC1d L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as MNT1u} 800 1142 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=MNC2d L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1000 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {as MNC2u} 1075 977 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MPC2d L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1100 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {as MPC2u} 1075 1112 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 930 0 0 {name=MPC3d L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 930 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {as MPC3u} 1400 902 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1170 0 0 {name=MNC3d L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 1 {name=l70 sig_type=std_logic lab=vss}
T {as MNC3u} 1400 1142 0 0 0.15 0.15 {}
C {capa.sym} 1480 1080 0 0 {name=Cw_dnb value=10f m=1}
C {lab_pin.sym} 1480 1110 0 1 {name=l71 sig_type=std_logic lab=vss}
T {run to the pump} 1500 1125 0 0 0.15 0.15 {}
N 780 850 1380 850 {}
C {lab_pin.sym} 1380 850 0 1 {name=l72 sig_type=std_logic lab=vdd}
N 780 850 780 900 {}
N 1380 850 1380 900 {}
N 780 960 780 1050 {}
N 780 1050 780 1140 {}
N 780 1050 980 1050 {}
N 980 1030 980 1050 {}
N 980 1050 980 1070 {}
N 980 970 1060 970 {}
N 980 1130 1060 1130 {}
N 1060 970 1060 1050 {}
N 1060 1050 1060 1130 {}
N 1060 1050 1280 1050 {}
N 1280 930 1280 1050 {}
N 1280 1050 1280 1170 {}
N 1280 930 1340 930 {}
N 1280 1170 1340 1170 {}
N 1380 960 1380 1050 {}
N 1380 1050 1380 1140 {}
N 1380 1050 1480 1050 {}
N 1480 1050 1560 1050 {}
N 780 1250 1380 1250 {}
C {lab_pin.sym} 1380 1250 0 1 {name=l73 sig_type=std_logic lab=vss}
N 780 1200 780 1250 {}
N 1380 1200 1380 1250 {}
