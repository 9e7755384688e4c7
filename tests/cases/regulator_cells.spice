* two cells in the form signoff hands to a command bench
.subckt bandgap vbg iptat vdd vss
Xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
.subckt regulator vref_reg ib_reg vosc vdd vss
XMN_FB load fb tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4
+ mult=1 m=1
Xmn_ref gate vref_reg tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 mult=1 m=1
Xrd_0 fb vosc vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
.ends
