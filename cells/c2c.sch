v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p0 lab=d2_p}
C {ipin.sym} -900 20 0 0 {name=p1 lab=d2_n}
C {ipin.sym} -900 40 0 0 {name=p2 lab=ib_c2c}
C {opin.sym} -900 60 0 0 {name=p3 lab=clk1g}
C {iopin.sym} -900 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 60 0 0 {name=Rload_p W=0.69 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -80 30 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l1 sig_type=std_logic lab=vss}
T {3.1 k, 0.5 V per side} -230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 80 60 0 1 {name=Rload_n W=0.69 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 1 {name=l3 sig_type=std_logic lab=vss}
T {as Rload_p} 110 50 0 0 0.2 0.2 {}
N -80 90 -80 130 {}
N -80 130 -80 170 {}
N 80 90 80 130 {}
N 80 130 80 170 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=Minput_n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l4 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} -80 200 0 1 {name=l5 sig_type=std_logic lab=vss}
T {switches 160 uA on the divider's 0.35 V or more} -330 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 1 {name=Minput_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 200 0 1 {name=l6 sig_type=std_logic lab=d2_p}
C {lab_pin.sym} 80 200 0 0 {name=l7 sig_type=std_logic lab=vss}
T {as Minput_n} 130 210 0 0 0.2 0.2 {}
N -80 230 0 230 {}
N 0 230 80 230 {}
N 0 230 0 270 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 300 0 0 {name=Mtail L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 300 0 1 {name=l9 sig_type=std_logic lab=vss}
T {8 units, 160 uA} 20 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 300 0 1 {name=Mdiode L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 250 0 0 {name=l12 sig_type=std_logic lab=ib_c2c}
T {mirror unit, 20 uA at 2/0.5} -300 320 0 0 0.2 0.2 {}
N -100 300 -40 300 {}
N -140 270 -140 250 {}
N -140 250 -100 250 {}
N -100 250 -100 300 {}
C {capa.sym} -160 160 0 0 {name=Cwire_pre_p value=2e-15 m=1}
C {lab_pin.sym} -160 190 0 0 {name=l13 sig_type=std_logic lab=vss}
C {capa.sym} 160 160 0 0 {name=Cwire_pre_n value=2e-15 m=1}
C {lab_pin.sym} 160 190 0 1 {name=l14 sig_type=std_logic lab=vss}
T {estimated wire load} 170 150 0 0 0.2 0.2 {}
N -80 130 -160 130 {}
N -160 130 -240 130 {}
N 80 130 160 130 {}
N 160 130 240 130 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 160 0 0 {name=Ccouple_p model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF, 0.8 of the swing reaches the inverter} -520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=Ccouple_n model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {as Ccouple_p} 260 150 0 0 0.2 0.2 {}
N -240 190 -240 500 {}
N -240 500 -320 500 {}
N 240 190 240 500 {}
N 240 500 320 500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 440 0 1 {name=Mself_pp L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 410 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 440 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {lvt at its shortest length, threshold 0.79 to 0.80 V at every corner} -340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 560 0 1 {name=Mself_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -360 590 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 560 0 0 {name=l18 sig_type=std_logic lab=vss}
T {lvt, 11 uA self-biased at ss -40 C (standard devices, under 0.3 uA)} -340 600 0 0 0.2 0.2 {}
N -360 470 -360 500 {}
N -360 500 -360 530 {}
N -320 440 -320 500 {}
N -320 500 -320 560 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=Mself_pn L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as Mself_pp} 380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 560 0 0 {name=Mself_nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 590 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 560 0 1 {name=l22 sig_type=std_logic lab=vss}
T {as Mself_np} 380 600 0 0 0.2 0.2 {}
N 360 470 360 500 {}
N 360 500 360 530 {}
N 320 440 320 500 {}
N 320 500 320 560 {}
N -320 560 -320 640 {}
N -320 640 -370 640 {}
C {sky130_fd_pr/res_xhigh_po.sym} -400 640 3 0 {name=Rfeedback_p W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 660 0 0 {name=l23 sig_type=std_logic lab=vss}
T {147 k, corner near 30 MHz with the Miller gain} -460 680 0 0 0.2 0.2 {}
N 320 560 320 640 {}
N 320 640 370 640 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 640 1 0 {name=Rfeedback_n W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 620 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as Rfeedback_p} 380 660 0 0 0.2 0.2 {}
N -360 500 -480 500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 440 0 1 {name=Mmid_pp L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 410 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 440 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {same devices and ratio as the biased stage} -560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 560 0 1 {name=Mmid_np L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 590 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 560 0 0 {name=l28 sig_type=std_logic lab=vss}
N -520 470 -520 500 {}
N -520 500 -520 530 {}
N -480 440 -480 500 {}
N -480 500 -480 560 {}
N -480 560 -480 640 {}
N -480 640 -430 640 {}
N -480 640 -480 860 {}
N -480 860 -480 1040 {}
N 360 500 480 500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 440 0 0 {name=Mmid_pn L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 440 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {dummy, equal load on both halves} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 560 0 0 {name=Mmid_nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 590 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 560 0 1 {name=l32 sig_type=std_logic lab=vss}
N 520 470 520 500 {}
N 520 500 520 530 {}
N 480 440 480 500 {}
N 480 500 480 560 {}
N 480 560 480 640 {}
N 480 640 430 640 {}
N 480 640 480 860 {}
N 480 860 480 1000 {}
N -520 500 -640 500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 440 0 1 {name=Mout_p L=0.35 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 410 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 440 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {7/0.35 against 4/0.15 centres the duty cycle} -780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 560 0 1 {name=Mout_n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 590 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -680 560 0 0 {name=l36 sig_type=std_logic lab=vss}
T {drives 15 clock gates of the divider} -780 620 0 0 0.2 0.2 {}
N -680 470 -680 500 {}
N -680 500 -680 530 {}
N -640 440 -640 500 {}
N -640 500 -640 560 {}
N -680 500 -760 500 {}
C {lab_pin.sym} -760 500 0 0 {name=l37 sig_type=std_logic lab=clk1g}
C {capa.sym} -760 530 0 0 {name=Cwire_clk1g value=1e-14 m=1}
C {lab_pin.sym} -760 560 0 0 {name=l38 sig_type=std_logic lab=vss}
T {clock spine through five flops} -900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 800 0 1 {name=Mkeep_pp L=0.35 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 770 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 800 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {a fifth of Mself_pp, as Mkeep_np is of Mself_np} -700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 920 0 1 {name=Mkeep_np L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 950 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 920 0 0 {name=l42 sig_type=std_logic lab=vss}
T {weak, pulls the halves into antiphase without latching} -760 960 0 0 0.2 0.2 {}
N -460 830 -460 860 {}
N -460 860 -460 890 {}
N -420 800 -420 860 {}
N -420 860 -420 920 {}
N -460 860 -480 860 {}
N -420 920 -420 1000 {}
N -420 1000 480 1000 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 800 0 0 {name=Mkeep_pn L=0.35 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 770 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as Mkeep_pp} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 920 0 0 {name=Mkeep_nn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 950 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 920 0 1 {name=l46 sig_type=std_logic lab=vss}
T {as Mkeep_np} 500 960 0 0 0.2 0.2 {}
N 460 830 460 860 {}
N 460 860 460 890 {}
N 420 800 420 860 {}
N 420 860 420 920 {}
N 460 860 480 860 {}
N 420 920 420 1040 {}
N -480 1040 420 1040 {}
