v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=tank_p}
C {ipin.sym} 0 20 0 0 {name=p1 lab=tank_n}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ib_det}
C {opin.sym} 0 60 0 0 {name=p3 lab=vdet}
C {opin.sym} 0 80 0 0 {name=p4 lab=vrep}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {diode for 20 uA from the bias cell, 32 um2 like both sinks} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MSD L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {detector sink, 20 uA, same size as MB and MSR} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MSR L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=ib_det}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {replica sink, 20 uA, same size as MB and MSD} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MDP L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {12 um2, four times the first cut, at its W/L of 133 so the shortfall holds; 48 um2 detuned the tank 1.7 %} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MDN L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l17 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1660 30 0 0 {name=l18 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {12 um2, four times the first cut, at its W/L of 133 so the shortfall holds; 48 um2 detuned the tank 1.7 %} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CH0 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l20 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 2000 30 0 0 {name=l21 sig_type=std_logic lab=vss}
T {hold, 2 pF in all, 20 uA discharges 100 mV in 10 ns and ripple stays near 2 mV} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=CH1 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 200 290 0 0 {name=l23 sig_type=std_logic lab=vss}
T {hold, 2 pF in all, 20 uA discharges 100 mV in 10 ns and ripple stays near 2 mV} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 260 0 0 {name=RCP W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 230 0 0 {name=l24 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 560 290 0 0 {name=l25 sig_type=std_logic lab=cm}
C {lab_pin.sym} 540 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {about 50 kohm, negligible beside the tank loss} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 260 0 0 {name=RCN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 230 0 0 {name=l27 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 920 290 0 0 {name=l28 sig_type=std_logic lab=cm}
C {lab_pin.sym} 900 260 0 1 {name=l29 sig_type=std_logic lab=vss}
T {matched to RCP so that cm is the tank common mode} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1280 290 0 0 {name=l31 sig_type=std_logic lab=vss}
T {0.2 pF, filters the second harmonic on the common mode} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MRP L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 260 0 1 {name=l33 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1660 290 0 0 {name=l34 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1660 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {same device and current density as MDP} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MRN L=0.3 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 260 0 1 {name=l37 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2020 290 0 0 {name=l38 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2020 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {same device and current density as MDN} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=CR0 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l40 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 200 550 0 0 {name=l41 sig_type=std_logic lab=vss}
T {matches the hold capacitor so both settle alike} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 520 0 0 {name=CR1 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l42 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 560 550 0 0 {name=l43 sig_type=std_logic lab=vss}
T {matches the hold capacitor so both settle alike} 600 560 0 0 0.2 0.2 {}
C {capa.sym} 920 520 0 0 {name=CWP value=10f m=1}
C {lab_pin.sym} 920 490 0 0 {name=l44 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 920 550 0 0 {name=l45 sig_type=std_logic lab=vss}
T {route from the tank to the detector} 960 560 0 0 0.2 0.2 {}
C {capa.sym} 1280 520 0 0 {name=CWN value=10f m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l46 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1280 550 0 0 {name=l47 sig_type=std_logic lab=vss}
T {route from the tank to the detector} 1320 560 0 0 0.2 0.2 {}
C {capa.sym} 1640 520 0 0 {name=CWD value=15f m=1}
C {lab_pin.sym} 1640 490 0 0 {name=l48 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1640 550 0 0 {name=l49 sig_type=std_logic lab=vss}
T {route to the comparators} 1680 560 0 0 0.2 0.2 {}
C {capa.sym} 2000 520 0 0 {name=CWR value=15f m=1}
C {lab_pin.sym} 2000 490 0 0 {name=l50 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2000 550 0 0 {name=l51 sig_type=std_logic lab=vss}
T {route to the comparators} 2040 560 0 0 0.2 0.2 {}
