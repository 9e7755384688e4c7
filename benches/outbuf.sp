* outbuf: swing into 200 fF per side at 2.05 GHz
.param freq=2.05e9 tank_cm=1.5 tank_vpk=0.35 rsource=100 cload=200f
.param period={1/freq}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Bias current: an ideal source stands in for the bias cell's PMOS mirror.
Ibias vdd ib_out 20u

* Tank: differential sine at the lowest calibrated amplitude through the tank impedance.
Vtank_p source_p 0 dc {tank_cm} ac 0.5 sin({tank_cm} {tank_vpk/2} {freq})
Vtank_n source_n 0 dc {tank_cm} ac -0.5 sin({tank_cm} {-tank_vpk/2} {freq})
Rtank_p source_p tank_p {rsource}
Rtank_n source_n tank_n {rsource}

Xbuffer tank_p tank_n ib_out out_p out_n vdd vss outbuf
Cload_p out_p 0 {cload}
Cload_n out_n 0 {cload}

.option method=trap
.control
set num_threads=1
ac lin 1 2.05e9 2.05e9
let cin = imag((v(source_p) - v(tank_p)) / 100 / v(tank_p)) / (2 * pi * 2.05e9)
let cin_ff = 1e15 * cin
print cin_ff
tran 8p 12n 0 8p
let out = v(out_p) - v(out_n)
meas tran out_max max out from=6n to=12n
meas tran out_min min out from=6n to=12n
let supply_power = -v(vdd) * i(Vdd)
meas tran supply avg supply_power from=6n to=12n
let out_vpk = (out_max - out_min) / 2
let power_mw = 1e3 * supply
meas tran bias_current avg i(Vdd) from=6n to=12n
let stage_ma = -1e3 * bias_current - 0.02
print out_vpk
print power_mw
print stage_ma
.endc
.end
