v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=tank_p}
C {ipin.sym} 0 20 0 0 {name=p1 lab=tank_n}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ib_out}
C {opin.sym} 0 60 0 0 {name=p3 lab=out_p}
C {opin.sym} 0 80 0 0 {name=p4 lab=out_n}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdiode L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {mirror unit, 20 uA at 2/0.5} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=Mtail L=0.5 W=330 nf=165 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {165 fingers of the diode's 2 um, 3.3 mA} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mpair_p L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {steers 3.3 mA on 0.35 V differential peak} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mpair_n L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {as Mpair_p} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=Rload_p W=5.73 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 30 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {about 270 ohm, pole near 2.6 GHz with 230 fF} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rload_n W=5.73 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as Rload_p} 2040 40 0 0 0.2 0.2 {}
C {capa.sym} 200 260 0 0 {name=Cwire_tank_p value=5e-15 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 200 290 0 0 {name=l23 sig_type=std_logic lab=vss}
T {run from the tank} 240 300 0 0 0.2 0.2 {}
C {capa.sym} 560 260 0 0 {name=Cwire_tank_n value=5e-15 m=1}
C {lab_pin.sym} 560 230 0 0 {name=l24 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 560 290 0 0 {name=l25 sig_type=std_logic lab=vss}
T {run from the tank} 600 300 0 0 0.2 0.2 {}
C {capa.sym} 920 260 0 0 {name=Cwire_tail value=5e-15 m=1}
C {lab_pin.sym} 920 230 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 290 0 0 {name=l27 sig_type=std_logic lab=vss}
T {estimated wire load} 960 300 0 0 0.2 0.2 {}
C {capa.sym} 1280 260 0 0 {name=Cwire_out_p value=1e-14 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l28 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1280 290 0 0 {name=l29 sig_type=std_logic lab=vss}
T {wide run to the pad side} 1320 300 0 0 0.2 0.2 {}
C {capa.sym} 1640 260 0 0 {name=Cwire_out_n value=1e-14 m=1}
C {lab_pin.sym} 1640 230 0 0 {name=l30 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1640 290 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wide run to the pad side} 1680 300 0 0 0.2 0.2 {}
