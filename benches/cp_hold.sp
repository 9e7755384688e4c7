* charge pump hold mode: vtune driven to vmid, vcal_lo and vcal_hi through the filter

* SUPPLY AND BIAS
* icp, ib_amp and the three references stand in for the bias cell
Vdd vdd 0 {vdd}
Iicpm vdd icpm 25u
Iicpl vdd icpl 25u
Iicph vdd icph 25u
Iibm vdd ibm 20u
Iibl vdd ibl 20u
Iibh vdd ibh 20u
Vmid vmid_src 0 0.85
Vlo vlo_src 0 0.6
Vhi vhi_src 0 1.1
Rmid vmid_src vmid 20k
Rlo vlo_src vlo 20k
Rhi vhi_src vhi 20k
Vlow low 0 0
Vhigh high 0 {vdd}

* PUMPS IN HOLD, EACH INTO ITS OWN FILTER
* the PFD is off in hold, so up and dn are low; trim is at its nominal code
Xmid low high low high low high high high high low high vmid vlo vhi icpm ibm vtm vdd 0 cp
Xlo low high low high low high high high high high low vmid vlo vhi icpl ibl vtl vdd 0 cp
Xhi low high low high low high high high high high high vmid vlo vhi icph ibh vth vdd 0 cp
Xfm vtm 0 filter
Xfl vtl 0 filter
Xfh vth 0 filter
* the varactor's share of C2
Cvm vtm 0 2p
Cvl vtl 0 2p
Cvh vth 0 2p

* each starts from the far end of the tuning window
.ic v(vtm)=0.4 v(xfm.zero)=0.4 v(vtl)=1.3 v(xfl.zero)=1.3 v(vth)=0.4 v(xfh.zero)=0.4

.option method=trap
.control
set num_threads=1
tran 1n 4u uic
meas tran hold_mid_v avg v(vtm) from=3.5u to=4u
meas tran hold_lo_v avg v(vtl) from=3.5u to=4u
meas tran hold_hi_v avg v(vth) from=3.5u to=4u
let error_mid = abs(v(vtm) - hold_mid_v)
let error_lo = abs(v(vtl) - hold_lo_v)
let error_hi = abs(v(vth) - hold_hi_v)
meas tran settle_mid when error_mid=5m cross=last
meas tran settle_lo when error_lo=5m cross=last
meas tran settle_hi when error_hi=5m cross=last
let settle_us = 1e6 * settle_mid
if settle_lo > settle_mid
  let settle_us = 1e6 * settle_lo
end
if settle_hi gt settle_us / 1e6
  let settle_us = 1e6 * settle_hi
end
let offset_mid_mv = 1e3 * (hold_mid_v - 0.85)
let offset_lo_mv = 1e3 * (hold_lo_v - 0.6)
let offset_hi_mv = 1e3 * (hold_hi_v - 1.1)
echo "hold_settle_us = $&settle_us"
echo "hold_mid_offset_mv = $&offset_mid_mv"
echo "hold_lo_offset_mv = $&offset_lo_mv"
echo "hold_hi_offset_mv = $&offset_hi_mv"
.endc
.end
