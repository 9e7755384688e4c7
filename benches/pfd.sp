* phase-frequency detector: reset pulse, dead zone, output alignment and disable

.param skew = 0
.param vdig_level = 1.5
.param enable = {vdig_level}

* SUPPLY AND CLOCKS
* the buffers and the PFD run from vdig; fb comes through a second reference
* buffer, as in the top level
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig_level}
Vref ref_src 0 pulse(0 {vdig_level} 2n 100p 100p 4.9n 10n)
Vfb fb_src 0 pulse(0 {vdig_level} {2n + skew} 100p 100p 4.9n 10n)
Rref ref_src ref_in 50
Rfb fb_src fb_in 50
Xbref ref_in ref vdig 0 refbuf
Xbfb fb_in fb vdig 0 refbuf
Ven en 0 {enable}

* DEVICE UNDER TEST
Xpfd ref fb en up upb dn dnb vdig 0 pfd

* LOAD
* the pump at its nominal trim, biased from bench-side sources in place of the bias cell
Iicp vdd icp 25u
Iib vdd ib_amp 20u
Vmid vmid 0 0.85
Vlo vlo 0 0.6
Vhi vhi 0 1.1
Vlow low 0 0
Vhigh high 0 {vdd}
Vtune vtune 0 0.85
Xcp up upb dn dnb low high high low low low low vmid vlo vhi icp ib_amp vtune vdd 0 cp

.option method=trap
.control
set num_threads=1
let half = 0.5 * @vdig[dc]

* ZERO PHASE ERROR
tran 5p 35n
meas tran up_ps trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dn_ps trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
meas tran rst_ps trig v(xpfd.rst) val=half rise=3 targ v(xpfd.rst) val=half fall=3
meas tran up_skew trig v(up) val=half rise=3 targ v(upb) val=half fall=3
meas tran dn_skew trig v(dn) val=half rise=3 targ v(dnb) val=half fall=3
meas tran up_end_skew trig v(up) val=half fall=3 targ v(upb) val=half rise=3
meas tran ref_delay trig v(ref_in) val=half rise=3 targ v(ref) val=half rise=3
let reset_ps = 0.5e12 * (up_ps + dn_ps)
let reset_node_ps = 1e12 * rst_ps
let up_skew_ps = 1e12 * up_skew
let dn_skew_ps = 1e12 * dn_skew
let up_end_skew_ps = 1e12 * up_end_skew
let refbuf_delay_ps = 1e12 * ref_delay
let zero_diff_ps = 1e12 * (up_ps - dn_ps)
echo "reset_ps = $&reset_ps"
echo "reset_node_ps = $&reset_node_ps"
echo "zero_diff_ps = $&zero_diff_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "up_end_skew_ps = $&up_end_skew_ps"
echo "refbuf_delay_ps = $&refbuf_delay_ps"

* REFERENCE LEADING BY 20 PS
alterparam skew = 20p
reset
tran 5p 35n
meas tran up_ps trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dn_ps trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
let lead20_diff_ps = 1e12 * (up_ps - dn_ps)
echo "lead20_diff_ps = $&lead20_diff_ps"

* REFERENCE LAGGING BY 20 PS
alterparam skew = -20p
reset
tran 5p 35n
meas tran up_ps trig v(up) val=half rise=3 targ v(up) val=half fall=3
meas tran dn_ps trig v(dn) val=half rise=3 targ v(dn) val=half fall=3
let lag20_diff_ps = 1e12 * (up_ps - dn_ps)
echo "lag20_diff_ps = $&lag20_diff_ps"

* DISABLED
alterparam skew = 3n
alterparam enable = 0
reset
tran 5p 35n
let out_max = vecmax(v(up))
let dn_max = vecmax(v(dn))
if dn_max > out_max
  let out_max = dn_max
end
echo "disabled_out_max_v = $&out_max"
.endc
.end
