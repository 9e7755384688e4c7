v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=d2_p}
C {ipin.sym} 0 20 0 0 {name=p1 lab=d2_n}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ib_c2c}
C {opin.sym} 0 60 0 0 {name=p3 lab=clk1g}
C {iopin.sym} 0 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdiode L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=ib_c2c}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=ib_c2c}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {mirror unit, 20 uA at 2/0.5} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=Mtail L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=ib_c2c}
C {lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {8 units, 160 uA} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Minput_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l8 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 900 0 0 1 {name=l9 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 940 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {switches 160 uA on the divider's 0.35 V or more} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Minput_n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l12 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1260 0 0 1 {name=l13 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {as Minput_p} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 0 0 0 {name=Rload_p W=0.69 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 30 0 0 {name=l17 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {3.1 k, 0.5 V per side} 1680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rload_n W=0.69 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1980 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as Rload_p} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l22 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 200 290 0 0 {name=l23 sig_type=std_logic lab=bias_p}
T {50 fF, 0.8 of the swing reaches the inverter} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 260 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 230 0 0 {name=l24 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 560 290 0 0 {name=l25 sig_type=std_logic lab=bias_n}
T {as Ccouple_p} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 260 0 0 {name=Mself_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 230 0 0 {name=l26 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 900 260 0 1 {name=l27 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 940 290 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l29 sig_type=std_logic lab=vss}
T {lvt, 11 uA self-biased at ss -40 C (standard devices, under 0.3 uA)} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=Mself_pp L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l30 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 1260 260 0 1 {name=l31 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1300 230 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {lvt at its shortest length, threshold 0.79 to 0.80 V at every corner} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1640 260 0 0 {name=Rfeedback_p W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 230 0 0 {name=l34 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 1640 290 0 0 {name=l35 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {147 k, corner near 30 MHz with the Miller gain} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 260 0 0 {name=Mself_nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l37 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 1980 260 0 1 {name=l38 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2020 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as Mself_np} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=Mself_pn L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 550 0 0 {name=l41 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 180 520 0 1 {name=l42 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 220 490 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 520 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {as Mself_pp} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 560 520 0 0 {name=Rfeedback_n W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 490 0 0 {name=l45 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 560 550 0 0 {name=l46 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 540 520 0 1 {name=l47 sig_type=std_logic lab=vss}
T {as Rfeedback_p} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 520 0 0 {name=Mkeep_np L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 0 {name=l48 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 900 520 0 1 {name=l49 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 940 550 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 520 0 0 {name=l51 sig_type=std_logic lab=vss}
T {weak, pulls the halves into antiphase without latching} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 520 0 0 {name=Mkeep_pp L=0.35 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l52 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 1260 520 0 1 {name=l53 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 1300 490 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 520 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {a fifth of Mself_pp, as Mkeep_np is of Mself_np} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 520 0 0 {name=Mkeep_nn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 490 0 0 {name=l56 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 1620 520 0 1 {name=l57 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 1660 550 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {as Mkeep_np} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 520 0 0 {name=Mkeep_pn L=0.35 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l60 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 1980 520 0 1 {name=l61 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 2020 490 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {as Mkeep_pp} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=Mmid_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 750 0 0 {name=l64 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 180 780 0 1 {name=l65 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 220 810 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l67 sig_type=std_logic lab=vss}
T {same devices and ratio as the biased stage} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 780 0 0 {name=Mmid_pp L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 810 0 0 {name=l68 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 540 780 0 1 {name=l69 sig_type=std_logic lab=self_p}
C {lab_pin.sym} 580 750 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 780 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {same devices and ratio as the biased stage} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 780 0 0 {name=Mmid_nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l72 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 900 780 0 1 {name=l73 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 940 810 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 780 0 0 {name=l75 sig_type=std_logic lab=vss}
T {dummy, equal load on both halves} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 780 0 0 {name=Mmid_pn L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l76 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1260 780 0 1 {name=l77 sig_type=std_logic lab=self_n}
C {lab_pin.sym} 1300 750 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 780 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {dummy, equal load on both halves} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 780 0 0 {name=Mout_n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l80 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1620 780 0 1 {name=l81 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1660 810 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l83 sig_type=std_logic lab=vss}
T {drives 15 clock gates of the divider} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 780 0 0 {name=Mout_p L=0.35 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l84 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 1980 780 0 1 {name=l85 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 2020 750 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {7/0.35 against 4/0.15 centres the duty cycle} 2040 820 0 0 0.2 0.2 {}
C {capa.sym} 200 1040 0 0 {name=Cwire_clk1g value=1e-14 m=1}
C {lab_pin.sym} 200 1010 0 0 {name=l88 sig_type=std_logic lab=clk1g}
C {lab_pin.sym} 200 1070 0 0 {name=l89 sig_type=std_logic lab=vss}
T {clock spine through five flops} 240 1080 0 0 0.2 0.2 {}
C {capa.sym} 560 1040 0 0 {name=Cwire_pre_p value=2e-15 m=1}
C {lab_pin.sym} 560 1010 0 0 {name=l90 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 560 1070 0 0 {name=l91 sig_type=std_logic lab=vss}
T {estimated wire load} 600 1080 0 0 0.2 0.2 {}
C {capa.sym} 920 1040 0 0 {name=Cwire_pre_n value=2e-15 m=1}
C {lab_pin.sym} 920 1010 0 0 {name=l92 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 920 1070 0 0 {name=l93 sig_type=std_logic lab=vss}
T {estimated wire load} 960 1080 0 0 0.2 0.2 {}
