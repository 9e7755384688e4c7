* bias: every output with the bandgap at target 4, window current at targets 0, 4 and 8
.option method=trap

* SUPPLY
vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vsupply vdd 1

* TARGET BITS AND REF_FAST THROUGH 1 KOHM
vt3 t3s 0 dc 0
vt2 t2s 0 dc {vdd}
vt1 t1s 0 dc 0
vt0 t0s 0 dc 0
vfast fasts 0 dc 0
rt3 t3s target3 1k
rt2 t2s target2 1k
rt1 t1s target1 1k
rt0 t0s target0 1k
rfast fasts ref_fast 1k

* CELLS
* The zero-volt source between the cells carries the AC probe of the reference filter.
xbg vbg_core iptat_in vdd 0 bandgap
vprobe vbg vbg_core dc 0 ac 0
xbias vbg iptat_in target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out
+ ib_det ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd 0 bias

* CONSUMER DIODES BEHIND AMMETERS
.subckt diode_load in
vmeter in d 0
xn d d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xl_icp icp diode_load
xl_amp ib_amp diode_load
xl_div2 ib_div2 diode_load
xl_c2c ib_c2c diode_load
xl_out ib_out diode_load
xl_det ib_det diode_load
xl_comp ib_comp diode_load
xl_reg ib_reg diode_load
xl_regd ib_reg_dig diode_load
xl_win iwin diode_load
xl_ptat iptat diode_load

* GATE LOADS ON THE REFERENCES
cmid vmid 0 100f
clo vcal_lo 0 100f
chi vcal_hi 0 100f
creg vref_reg 0 200f

.control
set num_threads=1

* TARGET 4
op
let icp_ua = 1e6 * i(v.xl_icp.vmeter)
let ib_ua = 1e6 * i(v.xl_amp.vmeter)
let ib_all = vector(7)
let ib_all[0] = i(v.xl_amp.vmeter)
let ib_all[1] = i(v.xl_div2.vmeter)
let ib_all[2] = i(v.xl_c2c.vmeter)
let ib_all[3] = i(v.xl_out.vmeter)
let ib_all[4] = i(v.xl_det.vmeter)
let ib_all[5] = i(v.xl_comp.vmeter)
let ib_all[6] = i(v.xl_reg.vmeter)
let ib_min_ua = 1e6 * vecmin(ib_all)
let ib_max_ua = 1e6 * vecmax(ib_all)
let iwin_ua = 1e6 * i(v.xl_win.vmeter)
let iptat_ua = 1e6 * i(v.xl_ptat.vmeter)
let vmid_v = v(vmid)
let vcal_lo_v = v(vcal_lo)
let vcal_hi_v = v(vcal_hi)
let vref_reg_v = v(vref_reg)
let vbg_v = v(vbg)
let power_mw = -1e3 * v(vdd) * i(vsupply)
let logic_high = v(vsupply)
set logic_level = "$&logic_high"
print icp_ua ib_ua ib_min_ua ib_max_ua iwin_ua iptat_ua
print vmid_v vcal_lo_v vcal_hi_v vref_reg_v vbg_v power_mw

* REFERENCE FILTER
alter vprobe ac = 1
ac dec 50 100 10meg
let filter = db(v(vref_reg) / v(vbg))
meas ac vref_pole_hz when filter=-3.0103 fall=1
let vref_pole_khz = vref_pole_hz / 1e3
print vref_pole_khz

* TARGET 0 AND 8
alter vt2 dc = 0
op
let iwin_t0_ua = 1e6 * i(v.xl_win.vmeter)
print iwin_t0_ua
alter vt3 dc = $logic_level
op
let iwin_t8_ua = 1e6 * i(v.xl_win.vmeter)
print iwin_t8_ua

* PHASE-PATH CURRENTS AGAINST VDD
* Each level goes through a shell variable, since a later op cannot see the vectors of an earlier one.
let supply_low = v(vsupply) - 0.1
let supply_high = v(vsupply) + 0.1
set supply_low = "$&supply_low"
set supply_high = "$&supply_high"
alter vsupply dc = $supply_low
op
let div2_low = i(v.xl_div2.vmeter)
let c2c_low = i(v.xl_c2c.vmeter)
set div2_low = "$&div2_low"
set c2c_low = "$&c2c_low"
alter vsupply dc = $supply_high
op
let div2_high = i(v.xl_div2.vmeter)
let c2c_high = i(v.xl_c2c.vmeter)
let ib_div2_supply_pct_v = 200 * (div2_high - $div2_low) / (div2_high + $div2_low) / 0.2
let ib_c2c_supply_pct_v = 200 * (c2c_high - $c2c_low) / (c2c_high + $c2c_low) / 0.2
print ib_div2_supply_pct_v ib_c2c_supply_pct_v
.endc
.end
