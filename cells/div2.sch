v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=tank_p}
C {ipin.sym} 0 20 0 0 {name=p1 lab=tank_n}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ib_div2}
C {opin.sym} 0 60 0 0 {name=p3 lab=d2_p}
C {opin.sym} 0 80 0 0 {name=p4 lab=d2_n}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdiode L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {mirror unit, 20 uA at 2/0.5} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 560 0 0 0 {name=Rtop W=0.35 L=30 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 30 0 0 {name=l5 sig_type=std_logic lab=clk_cm}
C {lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {221 k, clock common mode at 0.69 vdd, 2.5 uA} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 0 0 0 {name=Rbottom W=0.35 L=68 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l7 sig_type=std_logic lab=clk_cm}
C {lab_pin.sym} 920 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {tail keeps 0.3 V at ss under the clock pair} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=clk_p}
T {about 100 fF against 16 fF of gate, 0.85 of the swing reaches the pair} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l12 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1640 30 0 0 {name=l13 sig_type=std_logic lab=clk_n}
T {as Ccouple_p} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 0 0 0 {name=Rclock_p W=0.35 L=10 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 sig_type=std_logic lab=clk_cm}
C {lab_pin.sym} 2000 30 0 0 {name=l15 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1980 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {74 k, high-pass corner near 20 MHz} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 260 0 0 {name=Rclock_n W=0.35 L=10 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 230 0 0 {name=l17 sig_type=std_logic lab=clk_cm}
C {lab_pin.sym} 200 290 0 0 {name=l18 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 180 260 0 1 {name=l19 sig_type=std_logic lab=vss}
T {as Rclock_p} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=Mtail_m L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l20 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 540 260 0 1 {name=l21 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 580 290 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l23 sig_type=std_logic lab=vss}
T {6 units, 120 uA} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 260 0 0 {name=Mclock_mp L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l24 sig_type=std_logic lab=track_m}
C {lab_pin.sym} 900 260 0 1 {name=l25 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 940 290 0 0 {name=l26 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 940 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {low overdrive, steers the tail on a small clock} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mclock_mn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l28 sig_type=std_logic lab=hold_m}
C {lab_pin.sym} 1260 260 0 1 {name=l29 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1300 290 0 0 {name=l30 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 1300 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {as the other clock device} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=Mtrack_mp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l32 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1620 260 0 1 {name=l33 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1660 290 0 0 {name=l34 sig_type=std_logic lab=track_m}
C {lab_pin.sym} 1660 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {gm for the track phase} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Mtrack_mn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l36 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 1980 260 0 1 {name=l37 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 2020 290 0 0 {name=l38 sig_type=std_logic lab=track_m}
C {lab_pin.sym} 2020 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {gm for the track phase} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Mhold_mp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l40 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 180 520 0 1 {name=l41 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 220 550 0 0 {name=l42 sig_type=std_logic lab=hold_m}
C {lab_pin.sym} 220 520 0 0 {name=l43 sig_type=std_logic lab=vss}
T {strong hold, slows the free-running rate toward the input} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=Mhold_mn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l44 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 540 520 0 1 {name=l45 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 580 550 0 0 {name=l46 sig_type=std_logic lab=hold_m}
C {lab_pin.sym} 580 520 0 0 {name=l47 sig_type=std_logic lab=vss}
T {as the other hold device} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 520 0 0 {name=Rload_mp W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 490 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 550 0 0 {name=l49 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 900 520 0 1 {name=l50 sig_type=std_logic lab=vss}
T {3.8 k, 0.46 V swing per side} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=Rload_mn W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 550 0 0 {name=l52 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1260 520 0 1 {name=l53 sig_type=std_logic lab=vss}
T {3.8 k, 0.46 V swing per side} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 520 0 0 {name=Mtail_s L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l54 sig_type=std_logic lab=tail_s}
C {lab_pin.sym} 1620 520 0 1 {name=l55 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 1660 550 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l57 sig_type=std_logic lab=vss}
T {6 units, 120 uA} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=Mclock_sp L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l58 sig_type=std_logic lab=track_s}
C {lab_pin.sym} 1980 520 0 1 {name=l59 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2020 550 0 0 {name=l60 sig_type=std_logic lab=tail_s}
C {lab_pin.sym} 2020 520 0 0 {name=l61 sig_type=std_logic lab=vss}
T {low overdrive, steers the tail on a small clock} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=Mclock_sn L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l62 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 180 780 0 1 {name=l63 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 220 810 0 0 {name=l64 sig_type=std_logic lab=tail_s}
C {lab_pin.sym} 220 780 0 0 {name=l65 sig_type=std_logic lab=vss}
T {as the other clock device} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 780 0 0 {name=Mtrack_sp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l66 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 540 780 0 1 {name=l67 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 580 810 0 0 {name=l68 sig_type=std_logic lab=track_s}
C {lab_pin.sym} 580 780 0 0 {name=l69 sig_type=std_logic lab=vss}
T {gm for the track phase} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 780 0 0 {name=Mtrack_sn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l70 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 900 780 0 1 {name=l71 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 940 810 0 0 {name=l72 sig_type=std_logic lab=track_s}
C {lab_pin.sym} 940 780 0 0 {name=l73 sig_type=std_logic lab=vss}
T {gm for the track phase} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=Mhold_sp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l74 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1260 780 0 1 {name=l75 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 1300 810 0 0 {name=l76 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 1300 780 0 0 {name=l77 sig_type=std_logic lab=vss}
T {strong hold, slows the free-running rate toward the input} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 780 0 0 {name=Mhold_sn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l78 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 1620 780 0 1 {name=l79 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1660 810 0 0 {name=l80 sig_type=std_logic lab=hold_s}
C {lab_pin.sym} 1660 780 0 0 {name=l81 sig_type=std_logic lab=vss}
T {as the other hold device} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 780 0 0 {name=Rload_sp W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 750 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 810 0 0 {name=l83 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 1980 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3.8 k, 0.46 V swing per side} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1040 0 0 {name=Rload_sn W=0.69 L=7.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1010 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1070 0 0 {name=l86 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 180 1040 0 1 {name=l87 sig_type=std_logic lab=vss}
T {3.8 k, 0.46 V swing per side} 240 1080 0 0 0.2 0.2 {}
C {capa.sym} 560 1040 0 0 {name=Cwire_clk_p value=3e-15 m=1}
C {lab_pin.sym} 560 1010 0 0 {name=l88 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 560 1070 0 0 {name=l89 sig_type=std_logic lab=vss}
T {clock to both latches} 600 1080 0 0 0.2 0.2 {}
C {capa.sym} 920 1040 0 0 {name=Cwire_clk_n value=3e-15 m=1}
C {lab_pin.sym} 920 1010 0 0 {name=l90 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 920 1070 0 0 {name=l91 sig_type=std_logic lab=vss}
T {clock to both latches} 960 1080 0 0 0.2 0.2 {}
C {capa.sym} 1280 1040 0 0 {name=Cwire_tank_p value=5e-15 m=1}
C {lab_pin.sym} 1280 1010 0 0 {name=l92 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1280 1070 0 0 {name=l93 sig_type=std_logic lab=vss}
T {run from the tank} 1320 1080 0 0 0.2 0.2 {}
C {capa.sym} 1640 1040 0 0 {name=Cwire_tank_n value=5e-15 m=1}
C {lab_pin.sym} 1640 1010 0 0 {name=l94 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1640 1070 0 0 {name=l95 sig_type=std_logic lab=vss}
T {run from the tank} 1680 1080 0 0 0.2 0.2 {}
C {capa.sym} 2000 1040 0 0 {name=Cwire_master_p value=2e-15 m=1}
C {lab_pin.sym} 2000 1010 0 0 {name=l96 sig_type=std_logic lab=master_p}
C {lab_pin.sym} 2000 1070 0 0 {name=l97 sig_type=std_logic lab=vss}
T {estimated wire load} 2040 1080 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=Cwire_master_n value=2e-15 m=1}
C {lab_pin.sym} 200 1270 0 0 {name=l98 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 200 1330 0 0 {name=l99 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1340 0 0 0.2 0.2 {}
C {capa.sym} 560 1300 0 0 {name=Cwire_d2_p value=4e-15 m=1}
C {lab_pin.sym} 560 1270 0 0 {name=l100 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 560 1330 0 0 {name=l101 sig_type=std_logic lab=vss}
T {feedback and run to the converter} 600 1340 0 0 0.2 0.2 {}
C {capa.sym} 920 1300 0 0 {name=Cwire_d2_n value=4e-15 m=1}
C {lab_pin.sym} 920 1270 0 0 {name=l102 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 920 1330 0 0 {name=l103 sig_type=std_logic lab=vss}
T {feedback and run to the converter} 960 1340 0 0 0.2 0.2 {}
