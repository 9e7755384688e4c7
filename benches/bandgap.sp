* bandgap: vbg, iptat, drift over temperature, supply current and start-up
.option method=trap

* SUPPLY AND CELL
vsupply vsupply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
rsupply vsupply vdd 1
xbg vbg iptat vdd 0 bandgap
xload iptat iptat 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbg vbg 0 50f

.control
set num_threads=1

* OPERATING POINT AT THE CORNER
op
let vbg_v = v(vbg)
let iptat_ua = 1e6 * @m.xload.msky130_fd_pr__nfet_01v8[id]
let power_mw = -1e3 * v(vdd) * i(vsupply)
print vbg_v iptat_ua power_mw

* SUPPLY REJECTION
ac dec 10 100 10meg
let rejection = -db(v(vbg))
meas ac vbg_psrr_1khz_db find rejection at=1e3
meas ac vbg_psrr_1mhz_db find rejection at=1e6

* DRIFT FROM -40 TO 85 C
dc temp -40 85 5
meas dc vbg_max max v(vbg)
meas dc vbg_min min v(vbg)
let vbg_drift_mv = 1e3 * (vbg_max - vbg_min)
meas dc vbg_cold find v(vbg) at=-40
meas dc vbg_hot find v(vbg) at=85
print vbg_drift_mv vbg_cold vbg_hot

* START-UP FROM A SUPPLY RAMP
tran 20n 60u
meas tran vbg_start find v(vbg) at=55u
let start_error_mv = 1e3 * abs(vbg_start - op1.vbg_v)
print start_error_mv
.endc
.end
