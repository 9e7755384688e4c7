* charge pump: currents over the tuning window, mismatch, trim and leakage

* SUPPLY AND BIAS
* icp and ib_amp stand in for the bias cell's mirrors, sourced into the pump's own diodes
Vdd vdd 0 {vdd}
Iicpu vdd icpu 25u
Iicpd vdd icpd 25u
Iicpi vdd icpi 25u
Iibu vdd ibu 20u
Iibd vdd ibd 20u
Iibi vdd ibi 20u
Vmid vmid 0 0.85
Vlo vlo 0 0.6
Vhi vhi 0 1.1
Vlow low 0 0
Vhigh high 0 {vdd}

* TRIM, nominal code 01111
Vt4 t4 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 {vdd}
Vt0 t0 0 {vdd}

* PUMPS INTO A SWEPT VTUNE
* one pump held pumping up, one down, one idle
Vtune sweep 0 0.85
Vmu sweep vtu 0
Vmd sweep vtd 0
Vmi sweep vti 0
Xup high low low high t4 t3 t2 t1 t0 low low vmid vlo vhi icpu ibu vtu vdd 0 cp
Xdn low high high low t4 t3 t2 t1 t0 low low vmid vlo vhi icpd ibd vtd vdd 0 cp
Xidle low high low high t4 t3 t2 t1 t0 low low vmid vlo vhi icpi ibi vti vdd 0 cp

.option method=trap
.control
set num_threads=1

* WINDOW SWEEP
dc vtune 0.4 1.3 0.05
let iup = -i(vmu)
let idn = i(vmd)
let mismatch = 100 * (iup - idn) / (0.5 * (iup + idn))
let worst = vecmax(abs(mismatch))
meas dc icp_up find iup at=0.85
meas dc icp_dn find idn at=0.85
let icp_ua = 0.5e6 * (icp_up + icp_dn)
let iup_min = 1e6 * vecmin(iup)
let idn_min = 1e6 * vecmin(idn)
let leak = 1e9 * vecmax(abs(i(vmi)))
echo "icp_ua = $&icp_ua"
echo "mismatch_pct = $&worst"
echo "iup_min_ua = $&iup_min"
echo "idn_min_ua = $&idn_min"
echo "leak_na = $&leak"
print iup idn mismatch

* TRIM CODES
* Every code at vmid. Steps are between neighbouring codes, the ends are
* against the nominal 800 uA.
alter vtune dc=0.85
set step_min = 1000
set step_max = -1000
set previous = 0
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let level = $b4 * @vdd[dc]
          alter vt4 dc=$&level
          let level = $b3 * @vdd[dc]
          alter vt3 dc=$&level
          let level = $b2 * @vdd[dc]
          alter vt2 dc=$&level
          let level = $b1 * @vdd[dc]
          alter vt1 dc=$&level
          let level = $b0 * @vdd[dc]
          alter vt0 dc=$&level
          op
          let current = 0.5 * (i(vmd) - i(vmu))
          let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
          if code > 0
            let step = 100 * (current / $previous - 1)
            if step < $step_min
              set step_min = "$&step"
            end
            if step > $step_max
              set step_max = "$&step"
            end
          end
          if code = 0
            set current_min = "$&current"
          end
          if code = 31
            set current_max = "$&current"
          end
          set previous = "$&current"
        end
      end
    end
  end
end
let trim_min_ratio = $current_min / 800u
let trim_max_ratio = $current_max / 800u
echo "trim_min_ratio = $&trim_min_ratio"
echo "trim_max_ratio = $&trim_max_ratio"
echo "trim_step_min_pct = $step_min"
echo "trim_step_max_pct = $step_max"

.endc
.end
