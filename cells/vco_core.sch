v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=tank_p}
C {iopin.sym} 0 20 0 0 {name=p1 lab=tank_n}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vosc}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vtune}
C {ipin.sym} 0 80 0 0 {name=p4 lab=band2}
C {ipin.sym} 0 100 0 0 {name=p5 lab=band1}
C {ipin.sym} 0 120 0 0 {name=p6 lab=band0}
C {ipin.sym} 0 140 0 0 {name=p7 lab=code5}
C {ipin.sym} 0 160 0 0 {name=p8 lab=code4}
C {ipin.sym} 0 180 0 0 {name=p9 lab=code3}
C {ipin.sym} 0 200 0 0 {name=p10 lab=code2}
C {ipin.sym} 0 220 0 0 {name=p11 lab=code1}
C {ipin.sym} 0 240 0 0 {name=p12 lab=code0}
C {ipin.sym} 0 260 0 0 {name=p13 lab=vvar2}
C {ipin.sym} 0 280 0 0 {name=p14 lab=vvar1}
C {ipin.sym} 0 300 0 0 {name=p15 lab=vvar0}
C {iopin.sym} 0 320 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l0 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 180 0 0 1 {name=l1 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {gm of 25 mS at 1.25 mA starts the tank at code 0, full switching at 8 mA} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 540 0 0 1 {name=l5 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 580 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {gm of 25 mS at 1.25 mA starts the tank at code 0, full switching at 8 mA} 600 40 0 0 0.2 0.2 {}
C {capa.sym} 920 0 0 0 {name=CW1 value=20f m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {pair sources to the tail array} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MV1 L=0.5 W=152 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l10 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1300 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.46 pF small-signal swing per side over the window, step centred near vmid by the 1.5 V tank bias} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MV2 L=0.5 W=152 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l14 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1620 0 0 1 {name=l15 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1660 30 0 0 {name=l16 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {0.46 pF small-signal swing per side over the window, step centred near vmid by the 1.5 V tank bias} 1680 40 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=CW2 value=15f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l18 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2000 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {vtune routing across both varactors} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=MF1 L=0.5 W=1240 nf=248 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 260 0 1 {name=l21 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 220 290 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 260 0 0 {name=l23 sig_type=std_logic lab=vss}
T {5.6 pF per side at Vgs 1.5 V, Q near 170 at 2 GHz, sets band 4 at vmid to 2.000 GHz} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MF2 L=0.5 W=1240 nf=248 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l25 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 580 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {5.6 pF per side at Vgs 1.5 V, Q near 170 at 2 GHz, sets band 4 at vmid to 2.000 GHz} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 260 0 0 {name=CB0P0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l28 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 920 290 0 0 {name=l29 sig_type=std_logic lab=bank0_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 260 0 0 {name=CB0N0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l30 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1280 290 0 0 {name=l31 sig_type=std_logic lab=bank0_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 260 0 0 {name=MB0 L=0.15 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 0 {name=l32 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 1620 260 0 1 {name=l33 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1660 290 0 0 {name=l34 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 1660 260 0 0 {name=l35 sig_type=std_logic lab=vss}
T {series switch across 2 units, Q above 40 at 2 GHz} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MD0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l36 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 1980 260 0 1 {name=l37 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2020 290 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 2040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 520 0 0 {name=RU0P W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 490 0 0 {name=l40 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 200 550 0 0 {name=l41 sig_type=std_logic lab=bank0_p}
C {lab_pin.sym} 180 520 0 1 {name=l42 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=MD0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 490 0 0 {name=l43 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 540 520 0 1 {name=l44 sig_type=std_logic lab=band0}
C {lab_pin.sym} 580 550 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 520 0 0 {name=l46 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 920 520 0 0 {name=RU0N W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 490 0 0 {name=l47 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 920 550 0 0 {name=l48 sig_type=std_logic lab=bank0_n}
C {lab_pin.sym} 900 520 0 1 {name=l49 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=CB1P0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l50 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1280 550 0 0 {name=l51 sig_type=std_logic lab=bank1_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 520 0 0 {name=CB1N0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 490 0 0 {name=l52 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1640 550 0 0 {name=l53 sig_type=std_logic lab=bank1_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 1680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=CB1P1 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l54 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2000 550 0 0 {name=l55 sig_type=std_logic lab=bank1_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 2040 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=CB1N1 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l56 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 200 810 0 0 {name=l57 sig_type=std_logic lab=bank1_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 780 0 0 {name=MB1 L=0.15 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l58 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 540 780 0 1 {name=l59 sig_type=std_logic lab=band1}
C {lab_pin.sym} 580 810 0 0 {name=l60 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 580 780 0 0 {name=l61 sig_type=std_logic lab=vss}
T {series switch across 4 units, Q above 40 at 2 GHz} 600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 780 0 0 {name=MD1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 750 0 0 {name=l62 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 900 780 0 1 {name=l63 sig_type=std_logic lab=band1}
C {lab_pin.sym} 940 810 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 780 0 0 {name=l65 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 960 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 780 0 0 {name=RU1P W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 750 0 0 {name=l66 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 1280 810 0 0 {name=l67 sig_type=std_logic lab=bank1_p}
C {lab_pin.sym} 1260 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 1320 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 780 0 0 {name=MD1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 750 0 0 {name=l69 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 1620 780 0 1 {name=l70 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1660 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 1680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 780 0 0 {name=RU1N W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 750 0 0 {name=l73 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 2000 810 0 0 {name=l74 sig_type=std_logic lab=bank1_n}
C {lab_pin.sym} 1980 780 0 1 {name=l75 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=CB2P0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 0 {name=l76 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 200 1070 0 0 {name=l77 sig_type=std_logic lab=bank2_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1040 0 0 {name=CB2N0 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1010 0 0 {name=l78 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 560 1070 0 0 {name=l79 sig_type=std_logic lab=bank2_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1040 0 0 {name=CB2P1 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l80 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 920 1070 0 0 {name=l81 sig_type=std_logic lab=bank2_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 960 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1040 0 0 {name=CB2N1 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l82 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1280 1070 0 0 {name=l83 sig_type=std_logic lab=bank2_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 1320 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1040 0 0 {name=CB2P2 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1010 0 0 {name=l84 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1640 1070 0 0 {name=l85 sig_type=std_logic lab=bank2_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 1680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1040 0 0 {name=CB2N2 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l86 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2000 1070 0 0 {name=l87 sig_type=std_logic lab=bank2_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 2040 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CB2P3 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l88 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 200 1330 0 0 {name=l89 sig_type=std_logic lab=bank2_p}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1300 0 0 {name=CB2N3 model=cap_mim_m3_1 W=11.77 L=11.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 1270 0 0 {name=l90 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 560 1330 0 0 {name=l91 sig_type=std_logic lab=bank2_n}
T {bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap} 600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1300 0 0 {name=MB2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1270 0 0 {name=l92 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} 900 1300 0 1 {name=l93 sig_type=std_logic lab=band2}
C {lab_pin.sym} 940 1330 0 0 {name=l94 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 940 1300 0 0 {name=l95 sig_type=std_logic lab=vss}
T {series switch across 8 units, Q above 40 at 2 GHz} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MD2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l96 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} 1260 1300 0 1 {name=l97 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1300 1330 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1300 0 0 {name=l99 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 1320 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1640 1300 0 0 {name=RU2P W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1270 0 0 {name=l100 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 1640 1330 0 0 {name=l101 sig_type=std_logic lab=bank2_p}
C {lab_pin.sym} 1620 1300 0 1 {name=l102 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 1680 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MD2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l103 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 1980 1300 0 1 {name=l104 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2020 1330 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l106 sig_type=std_logic lab=vss}
T {pulls the bottom plate to vss when the bit is on} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1560 0 0 {name=RU2N W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1530 0 0 {name=l107 sig_type=std_logic lab=vosc}
C {lab_pin.sym} 200 1590 0 0 {name=l108 sig_type=std_logic lab=bank2_n}
C {lab_pin.sym} 180 1560 0 1 {name=l109 sig_type=std_logic lab=vss}
T {200 kohm off-state bias, 7.5 uA when on} 240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1560 0 0 {name=RT W=5.73 L=2.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1530 0 0 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 1590 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1560 0 1 {name=l112 sig_type=std_logic lab=vss}
T {20.75 code steps of fixed conductance: 0.4 V reachable at ff, 0.8 V at ss} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1560 0 0 {name=RC0 W=1.41 L=13.57 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1530 0 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 1590 0 0 {name=l114 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 900 1560 0 1 {name=l115 sig_type=std_logic lab=vss}
T {code0 branch of 1 steps less its switch} 960 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1560 0 0 {name=MC0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l116 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 1260 1560 0 1 {name=l117 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1300 1590 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1560 0 0 {name=l119 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 1320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1560 0 0 {name=RC1 W=1.41 L=6.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1530 0 0 {name=l120 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 1590 0 0 {name=l121 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1620 1560 0 1 {name=l122 sig_type=std_logic lab=vss}
T {code1 branch of 2 steps less its switch} 1680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=MC1 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l123 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1980 1560 0 1 {name=l124 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2020 1590 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=l126 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 2040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1820 0 0 {name=RC2 W=1.41 L=3.39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1790 0 0 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 1850 0 0 {name=l128 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 180 1820 0 1 {name=l129 sig_type=std_logic lab=vss}
T {code2 branch of 4 steps less its switch} 240 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1820 0 0 {name=MC2 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1790 0 0 {name=l130 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 540 1820 0 1 {name=l131 sig_type=std_logic lab=code2}
C {lab_pin.sym} 580 1850 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1820 0 0 {name=l133 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 600 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 1820 0 0 {name=RC3 W=5.73 L=6.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 1790 0 0 {name=l134 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 1850 0 0 {name=l135 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 900 1820 0 1 {name=l136 sig_type=std_logic lab=vss}
T {code3 branch of 8 steps less its switch} 960 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1820 0 0 {name=MC3 L=0.15 W=12.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l137 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1260 1820 0 1 {name=l138 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1300 1850 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1820 0 0 {name=l140 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 1320 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1640 1820 0 0 {name=RC4 W=5.73 L=3.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1640 1790 0 0 {name=l141 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1640 1850 0 0 {name=l142 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 1620 1820 0 1 {name=l143 sig_type=std_logic lab=vss}
T {code4 branch of 16 steps less its switch} 1680 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1820 0 0 {name=MC4 L=0.15 W=24.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l144 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 1980 1820 0 1 {name=l145 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2020 1850 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1820 0 0 {name=l147 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 2040 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2080 0 0 {name=RC5 W=5.73 L=1.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2050 0 0 {name=l148 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 2110 0 0 {name=l149 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 180 2080 0 1 {name=l150 sig_type=std_logic lab=vss}
T {code5 branch of 32 steps less its switch} 240 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2080 0 0 {name=MC5 L=0.15 W=48.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2050 0 0 {name=l151 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 540 2080 0 1 {name=l152 sig_type=std_logic lab=code5}
C {lab_pin.sym} 580 2110 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2080 0 0 {name=l154 sig_type=std_logic lab=vss}
T {on-resistance 4 % of its branch, scaled with it} 600 2120 0 0 0.2 0.2 {}
