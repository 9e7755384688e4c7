v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=ref_in}
C {opin.sym} 0 20 0 0 {name=p1 lab=ref}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} 0 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {small input load on the 50 ohm line} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 580 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {threshold near mid-supply} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=ref}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {drives the PFD flop inputs in about 40 ps} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP2 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1300 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {equal rise and fall} 1320 40 0 0 0.2 0.2 {}
C {capa.sym} 1640 0 0 0 {name=Cw_ref value=10f m=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l16 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1640 30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {run to the PFD} 1680 40 0 0 0.2 0.2 {}
