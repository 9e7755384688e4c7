* charge pump in lock: net charge per cycle at zero phase error, static offset and power

.param vtune_level = 0.85

* SUPPLY, BIAS AND CLOCKS
* icp, ib_amp and the references stand in for the bias cell; fb comes
* through a second reference buffer in place of the divider's last stage
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Iicp vddcp icp 25u
Iib vddcp ib_amp 20u
Vmid vmid 0 0.85
Vlo vlo 0 0.6
Vhi vhi 0 1.1
Vlow low 0 0
Vhigh high 0 {vdd}
Vdig vdig 0 1.5
Vref ref_src 0 pulse(0 1.5 2n 100p 100p 4.9n 10n)
Vfb fb_src 0 pulse(0 1.5 2n 100p 100p 4.9n 10n)
Rref ref_src ref_in 50
Rfb fb_src fb_in 50
Xbref ref_in ref vdig 0 refbuf
Xbfb fb_in fb vdig 0 refbuf

* PFD AND PUMP
* vtune is held by a source so that the net charge can be integrated
Xpfd ref fb vdig up upb dn dnb vdig 0 pfd
Xcp up upb dn dnb low high high high high low low vmid vlo vhi icp ib_amp vtune vddcp 0 cp
Vtune vtune_src 0 {vtune_level}
Vmeas vtune_src vtune 0

.option method=trap
.control
set num_threads=1
set worst = 0
foreach level 0.85 0.4 1.06 1.3
  alterparam vtune_level = $level
  reset
  tran 2p 62n
  meas tran charge integ i(vmeas) from=12n to=62n
  meas tran supply avg i(vddcp) from=12n to=62n
  let icp_now = 800u
  let offset_ps = 1e12 * charge / 5 / icp_now
  if $level = 0.4
    echo "static_offset_low_ps = $&offset_ps"
  end
  if $level = 1.06
    echo "static_offset_upper_lock_ps = $&offset_ps"
  end
  if $level = 1.3
    echo "static_offset_high_ps = $&offset_ps"
  end
  if abs(offset_ps) > abs($worst)
    set worst = "$&offset_ps"
  end
  if $level = 0.85
    let power_mw = -1e3 * supply * @vddcp[dc]
    echo "static_offset_ps = $&offset_ps"
    echo "power_mw = $&power_mw"
  end
end
echo "static_offset_window_ps = $worst"
.endc
.end
