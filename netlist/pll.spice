* holm-tank top level
* Leaf cells come from cells/ through their xschem netlists; the coil is the
* pi model in coil.spice, outside the drawn oscillator cell.

.subckt pll ref_in out_p out_n pfd_en hold1 hold0 trim4 trim3 trim2 trim1 trim0
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 target3 target2 target1 target0
+ ref_fast amp_hi amp_lo phase4 phase3 phase2 phase1 phase0 vdd vss

* REFERENCE AND PHASE DETECTOR
* The reference buffer, the PFD and the dividers run from vdig. The feedback
* edge passes a second reference buffer, so that both PFD inputs are driven
* alike; both edges cross to vdd at the pump's switch drivers.
xrefbuf ref_in ref vdig vss refbuf
xfbbuf fb_div fb vdig vss refbuf
xpfd ref fb pfd_en up upb dn dnb vdig vss pfd

* PUMP AND FILTER
xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp
+ vtune vdd vss cp
xfilter vtune vss filter

* REFERENCES AND SUPPLY
xbandgap vbg iptat_bg vdd vss bandgap
xbias vbg iptat_bg target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out
+ ib_det ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd vss bias
xregulator vref_reg ib_reg vosc vdd vss regulator
xregulator_dig vref_reg ib_reg_dig vdig vdd vss regulator
* The phase path draws under 1 mA, where the regulator's margin falls to 34
* deg; three 1.8 kohm units hold its load above 2 mA.
xbleed0 vdig vss vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
xbleed1 vdig vss vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1
xbleed2 vdig vss vss sky130_fd_pr__res_high_po W=1.41 L=6.7 mult=1 m=1

* OSCILLATOR
xcore tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 vss vco_core
xcoil tank_p tank_n vosc coil

* AMPLITUDE DETECTION
xpeakdet tank_p tank_n ib_det vdet vrep vdd vss peakdet
xcomparators vdet vrep iwin iptat ib_comp amp_hi amp_lo vdd vss comparators

* FEEDBACK DIVIDER
xdiv2 tank_p tank_n ib_div2 d2_p d2_n vdig vss div2
xc2c d2_p d2_n ib_c2c clk1g vdig vss c2c
xdiv10 clk1g fb_div phase4 phase3 phase2 phase1 phase0 vdig vss div10

* OUTPUT
xoutbuf tank_p tank_n ib_out out_p out_n vdd vss outbuf

* ESTIMATED WIRE LOADS
* Routes between blocks, 0.2 fF/um of metal 2 to 4 over the lengths of a
* 600 um by 500 um floorplan.
cw_ref ref vss 20f
cw_fb_div fb_div vss 30f
cw_fb fb vss 20f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_vtune vtune vss 60f
cw_tank_p tank_p vss 25f
cw_tank_n tank_n vss 25f
cw_d2_p d2_p vss 10f
cw_d2_n d2_n vss 10f
cw_clk1g clk1g vss 15f
cw_vdet vdet vss 10f
cw_vrep vrep vss 10f
.ends pll
