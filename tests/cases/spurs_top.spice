* phase path of a small top level
.subckt pll ref_in vdd vss
xrefbuf ref_in ref vdig vss refbuf
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xregulator_dig vref_reg ib_reg_dig vdig vdd vss regulator
xbleed0 vdig vss vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
xdiv2 tank_p tank_n ib_div2 d2_p d2_n vdig vss div2
xc2c d2_p d2_n ib_c2c clk1g vdig vss c2c
xdiv10 clk1g fb phase4 phase3 phase2 phase1
+ phase0 vdig vss div10
cw_fb fb vss 30f
cw_vtune vtune vss 60f
.ends pll
