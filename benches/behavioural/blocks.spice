* Behavioural stand-ins for the loop's blocks, bench-side only. Each has the
* ports of its cell, so the loop bench swaps a cell for its stand-in by name.
* The beh_ parameters hold the plan's loop values (800 uA, 4.2 kohm, 68 pF,
* 2 pF, 100 MHz/V and 2 pF of varactor), not the block benches' figures.

.param beh_f0=2e9 beh_kvco=100e6 beh_v0=0.85 beh_amp=0.6 beh_cvar=2p
.param beh_icp=800u beh_r1=4.2k beh_c1=68p beh_c2=2p

* DIGITAL PRIMITIVES
.model beh_adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_adc_zero adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40e-12 t_fall=40e-12)
.model beh_dac_cml dac_bridge(out_low={vdd-0.4} out_high={vdd} out_undef={vdd-0.2} t_rise=40e-12 t_fall=40e-12)
.model beh_buffer d_buffer(rise_delay=80e-12 fall_delay=80e-12)
.model beh_inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model beh_and d_and(rise_delay=200e-12 fall_delay=20e-12)
.model beh_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model beh_dff d_dff(clk_delay=60e-12 set_delay=20e-12 reset_delay=40e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model beh_tff d_tff(clk_delay=40e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
.model beh_one d_pullup(load=1e-15)

.subckt beh_refbuf ref_in ref vdd vss
ain [ref_in] [din] beh_adc_half
abuf din dout beh_buffer
aout [dout] [ref] beh_dac_cmos
.ends beh_refbuf

.subckt beh_pfd ref fb pfd_en up upb dn dnb vdd vss
ain [ref fb pfd_en] [dref dfb den] beh_adc_half
aone one beh_one
aup one dref NULL reset qup qupb beh_dff
adn one dfb NULL reset qdn qdnb beh_dff
aboth [qup qdn] both beh_and
adisable den denb beh_inverter
areset [both denb] reset beh_or
aout [qup qupb qdn qdnb] [up upb dn dnb] beh_dac_cmos
.ends beh_pfd

.subckt beh_cp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi
+ icp ib_amp vtune vdd vss
bpump vss vtune i = beh_icp*0.5*(1+tanh((v(up)-v(vdd)/2)/0.03)) - beh_icp*0.5*(1+tanh((v(dn)-v(vdd)/2)/0.03))
ricp icp vss 30k
ramp ib_amp vss 35k
.ends beh_cp

.subckt beh_filter vtune vss
r1 vtune zero {beh_r1}
c1 zero vss {beh_c1}
c2 vtune vss {beh_c2}
.ends beh_filter

.subckt beh_bandgap vbg iptat vdd vss
vbg vbg vss 1.232
iptat vdd iptat 10u
.ends beh_bandgap

.subckt beh_bias vbg iptat_in target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c
+ ib_out ib_det ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd vss
rin iptat_in vss 60k
icp vdd icp 25u
iamp vdd ib_amp 20u
idiv2 vdd ib_div2 20u
ic2c vdd ib_c2c 20u
iout vdd ib_out 20u
idet vdd ib_det 20u
icomp vdd ib_comp 20u
ireg vdd ib_reg 20u
iregd vdd ib_reg_dig 20u
iwin vdd iwin 15u
iptat vdd iptat 5u
vmid vmid vss 0.85
vlo vcal_lo vss 0.60
vhi vcal_hi vss 1.10
vref vref_reg vss 1.232
vvar2 vvar2 vss 0.85
vvar1 vvar1 vss 0.85
vvar0 vvar0 vss 0.85
.ends beh_bias

.subckt beh_regulator vref_reg ib_reg vosc vdd vss
vreg vout vss 1.5
rreg vout vosc 0.2
rib ib_reg vss 35k
.ends beh_regulator

* The phase integrates from zero, switched on after the operating point so that
* the integrator has a defined start.
.subckt beh_vco_core tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 vss
bphase vss phase i = (time > 0 ? 6.283185307*(beh_f0 + beh_kvco*(v(vtune)-beh_v0)) : 0)
cphase phase vss 1
rphase phase vss 1e12
bp drive_p vss v = v(vosc) + beh_amp/2*sin(v(phase))
bn drive_n vss v = v(vosc) - beh_amp/2*sin(v(phase))
rp drive_p tank_p 5
rn drive_n tank_n 5
cvar vtune vss {beh_cvar}
.ends beh_vco_core

.subckt beh_peakdet tank_p tank_n ib_det vdet vrep vdd vss
cp tank_p vss 20f
cn tank_n vss 20f
rdet vdet vss 100k
rrep vrep vss 100k
rib ib_det vss 35k
.ends beh_peakdet

.subckt beh_comparators vdet vrep iwin iptat ib_comp amp_hi amp_lo vdd vss
rhi amp_hi vss 10k
rlo amp_lo vss 10k
rwin iwin vss 40k
rptat iptat vss 100k
rib ib_comp vss 35k
.ends beh_comparators

.subckt beh_div2 tank_p tank_n ib_div2 d2_p d2_n vdd vss
bdiff diff vss v = v(tank_p) - v(tank_n)
ain [diff] [ddiff] beh_adc_zero
aflip one ddiff NULL NULL q qb beh_tff
aone one beh_one
aout [q qb] [d2_p d2_n] beh_dac_cml
cp tank_p vss 15f
cn tank_n vss 15f
rib ib_div2 vss 35k
.ends beh_div2

.subckt beh_c2c d2_p d2_n ib_c2c clk1g vdd vss
bdiff diff vss v = v(d2_p) - v(d2_n)
ain [diff] [ddiff] beh_adc_zero
abuf ddiff dclk beh_buffer
aout [dclk] [clk1g] beh_dac_cmos
rib ib_c2c vss 35k
.ends beh_c2c

.subckt beh_div10 clk1g fb phase4 phase3 phase2 phase1 phase0 vdd vss
ain [clk1g] [dclk] beh_adc_half
ainv q4 q4b beh_inverter
a0 q4b dclk NULL NULL q0 q0b beh_dff
a1 q0 dclk NULL NULL q1 q1b beh_dff
a2 q1 dclk NULL NULL q2 q2b beh_dff
a3 q2 dclk NULL NULL q3 q3b beh_dff
a4 q3 dclk NULL NULL q4 q4bb beh_dff
aout [q0 q4 q3 q2 q1 q0] [fb phase4 phase3 phase2 phase1 phase0] beh_dac_cmos
.ends beh_div10

.subckt beh_outbuf tank_p tank_n ib_out out_p out_n vdd vss
cp tank_p vss 30f
cn tank_n vss 30f
rp out_p vdd 200
rn out_n vdd 200
rib ib_out vss 35k
.ends beh_outbuf
