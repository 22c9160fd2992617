shoclk_pfd bench: phase cases, reset delay, output skew, window and rst

.include ../spice/shoclk_pfd.sp

vsupply vdd 0 {vdd}
xpfd vdd 0 ref fb rst up upb dn dnb win shoclk_pfd

* pump switch gates and lock detector input
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f
cwin win 0 5f

* reference, 50 MHz
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
rref ref_source ref 1k

* feedback: two cycles in rst, then 2 ns late, 2 ns early, 0.3 ns late
* and 14 ns late, where up must hold across the fall of ref
vfb fb_source 0 pwl(0 0
+ 3n 0 3.05n {vdd} 13n {vdd} 13.05n 0
+ 23n 0 23.05n {vdd} 33n {vdd} 33.05n 0
+ 43n 0 43.05n {vdd} 53n {vdd} 53.05n 0
+ 63n 0 63.05n {vdd} 73n {vdd} 73.05n 0
+ 83n 0 83.05n {vdd} 93n {vdd} 93.05n 0
+ 103n 0 103.05n {vdd} 113n {vdd} 113.05n 0
+ 123n 0 123.05n {vdd} 133n {vdd} 133.05n 0
+ 139n 0 139.05n {vdd} 149n {vdd} 149.05n 0
+ 159n 0 159.05n {vdd} 169n {vdd} 169.05n 0
+ 179n 0 179.05n {vdd} 189n {vdd} 189.05n 0
+ 199n 0 199.05n {vdd} 209n {vdd} 209.05n 0
+ 219n 0 219.05n {vdd} 229n {vdd} 229.05n 0
+ 241.3n 0 241.35n {vdd} 251.3n {vdd} 251.35n 0
+ 261.3n 0 261.35n {vdd} 271.3n {vdd} 271.35n 0
+ 281.3n 0 281.35n {vdd} 291.3n {vdd} 291.35n 0
+ 301.3n 0 301.35n {vdd} 311.3n {vdd} 311.35n 0
+ 321.3n 0 321.35n {vdd} 331.3n {vdd} 331.35n 0
+ 355n 0 355.05n {vdd} 365n {vdd} 365.05n 0
+ 375n 0 375.05n {vdd} 385n {vdd} 385.05n 0)
rfb fb_source fb 1k

* rst released between reference edges
vrst rst_source 0 pwl(0 {vdd} 35n {vdd} 35.05n 0)
rrst rst_source rst 1k

.tran 5p 380n 0 15p

.option klu

.control
set noaskquit
run

* a failed meas leaves its old value, so every result starts invalid
let supply = -1
meas tran supply find v(vdd) at=0.5n
if supply le 0
  echo pfd bench: no supply
  quit 1
end
let half = supply / 2

* rst held: up and dn stay low, win low
let rst_up_peak = -1
let rst_dn_peak = -1
let rst_win_peak = -1
meas tran rst_up_peak max v(up) from=2n to=35n
meas tran rst_dn_peak max v(dn) from=2n to=35n
meas tran rst_win_peak max v(win) from=2n to=35n
if rst_up_peak ge 0 and rst_dn_peak ge 0 and rst_win_peak ge 0
  let rst_up_max = rst_up_peak / supply
  let rst_dn_max = rst_dn_peak / supply
  let rst_win_max = rst_win_peak / supply
  echo "rst_up_max = $&rst_up_max"
  echo "rst_dn_max = $&rst_dn_max"
  echo "rst_win_max = $&rst_win_max"
else
  echo pfd bench: rst case not measured
end

* window at the end of each case
let win_late_level = -1
let win_early_level = -1
let win_aligned_level = -1
meas tran win_late_level find v(win) at=138n
meas tran win_early_level find v(win) at=238n
meas tran win_aligned_level find v(win) at=338n
if win_late_level ge -0.1 and win_early_level ge -0.1 and win_aligned_level ge -0.1
  let win_late = win_late_level / supply
  let win_early = win_early_level / supply
  let win_aligned = win_aligned_level / supply
  echo "win_late = $&win_late"
  echo "win_early = $&win_early"
  echo "win_aligned = $&win_aligned"
else
  echo pfd bench: window not measured
end

* edges of the last fb-late cycle
let late_ref = -1
let late_up_rise = -1
let late_up_fall = -1
let late_upb_fall = -1
let late_upb_rise = -1
let late_dn_rise = -1
let late_dn_fall = -1
let late_dnb_fall = -1
let late_dnb_rise = -1
meas tran late_ref when v(ref)=$&half rise=1 td=120n
meas tran late_up_rise when v(up)=$&half rise=1 td=120n
meas tran late_up_fall when v(up)=$&half fall=1 td=120n
meas tran late_upb_fall when v(upb)=$&half fall=1 td=120n
meas tran late_upb_rise when v(upb)=$&half rise=1 td=120n
meas tran late_dn_rise when v(dn)=$&half rise=1 td=120n
meas tran late_dn_fall when v(dn)=$&half fall=1 td=120n
meas tran late_dnb_fall when v(dnb)=$&half fall=1 td=120n
meas tran late_dnb_rise when v(dnb)=$&half rise=1 td=120n

* edges of the last fb-early cycle
let early_fb = -1
let early_up_rise = -1
let early_up_fall = -1
let early_upb_fall = -1
let early_upb_rise = -1
let early_dn_rise = -1
let early_dn_fall = -1
let early_dnb_fall = -1
let early_dnb_rise = -1
meas tran early_fb when v(fb)=$&half rise=1 td=218n
meas tran early_up_rise when v(up)=$&half rise=1 td=218n
meas tran early_up_fall when v(up)=$&half fall=1 td=218n
meas tran early_upb_fall when v(upb)=$&half fall=1 td=218n
meas tran early_upb_rise when v(upb)=$&half rise=1 td=218n
meas tran early_dn_rise when v(dn)=$&half rise=1 td=218n
meas tran early_dn_fall when v(dn)=$&half fall=1 td=218n
meas tran early_dnb_fall when v(dnb)=$&half fall=1 td=218n
meas tran early_dnb_rise when v(dnb)=$&half rise=1 td=218n

* edges of the last aligned cycle
let aligned_up_rise = -1
let aligned_up_fall = -1
let aligned_dn_rise = -1
let aligned_dn_fall = -1
meas tran aligned_up_rise when v(up)=$&half rise=1 td=320n
meas tran aligned_up_fall when v(up)=$&half fall=1 td=320n
meas tran aligned_dn_rise when v(dn)=$&half rise=1 td=320n
meas tran aligned_dn_fall when v(dn)=$&half fall=1 td=320n

* shortest pulses: up when fb leads, dn when fb lags
let edges_ok = late_ref gt 0 and late_up_rise gt 0 and late_up_fall gt 0 and late_upb_fall gt 0 and late_upb_rise gt 0
let edges_ok = edges_ok and late_dn_rise gt 0 and late_dn_fall gt 0 and late_dnb_fall gt 0 and late_dnb_rise gt 0
let edges_ok = edges_ok and early_fb gt 0 and early_up_rise gt 0 and early_up_fall gt 0 and early_upb_fall gt 0
let edges_ok = edges_ok and early_upb_rise gt 0 and early_dn_rise gt 0 and early_dn_fall gt 0
let edges_ok = edges_ok and early_dnb_fall gt 0 and early_dnb_rise gt 0
let aligned_ok = aligned_up_rise gt 0 and aligned_up_fall gt 0 and aligned_dn_rise gt 0 and aligned_dn_fall gt 0
if edges_ok
  let up_min_ps = (early_up_fall - early_up_rise) * 1e12
  let dn_min_ps = (late_dn_fall - late_dn_rise) * 1e12
  let up_delay_ps = (late_up_rise - late_ref) * 1e12
  let dn_delay_ps = (early_dn_rise - early_fb) * 1e12
  let delay_mismatch_ps = abs(up_delay_ps - dn_delay_ps)
  let skew = abs(late_up_rise - late_upb_fall)
  let skew = max(skew, abs(late_up_fall - late_upb_rise))
  let skew = max(skew, abs(late_dn_rise - late_dnb_fall))
  let skew = max(skew, abs(late_dn_fall - late_dnb_rise))
  let skew = max(skew, abs(early_up_rise - early_upb_fall))
  let skew = max(skew, abs(early_up_fall - early_upb_rise))
  let skew = max(skew, abs(early_dn_rise - early_dnb_fall))
  let skew = max(skew, abs(early_dn_fall - early_dnb_rise))
  let switch_skew_ps = skew * 1e12
  echo "up_min_ps = $&up_min_ps"
  echo "dn_min_ps = $&dn_min_ps"
  echo "up_delay_ps = $&up_delay_ps"
  echo "dn_delay_ps = $&dn_delay_ps"
  echo "delay_mismatch_ps = $&delay_mismatch_ps"
  echo "switch_skew_ps = $&switch_skew_ps"
else
  echo pfd bench: an up or dn edge is missing
end
if aligned_ok
  let up_aligned_ps = (aligned_up_fall - aligned_up_rise) * 1e12
  let dn_aligned_ps = (aligned_dn_fall - aligned_dn_rise) * 1e12
  echo "up_aligned_ps = $&up_aligned_ps"
  echo "dn_aligned_ps = $&dn_aligned_ps"
else
  echo pfd bench: an aligned edge is missing
end

* up held across the fall of ref
let long_up_rise = -1
let long_up_fall = -1
meas tran long_up_rise when v(up)=$&half rise=1 td=360n
meas tran long_up_fall when v(up)=$&half fall=1 td=360n
if long_up_rise gt 0 and long_up_fall gt long_up_rise
  let up_long_ns = (long_up_fall - long_up_rise) * 1e9
  echo "up_long_ns = $&up_long_ns"
else
  echo pfd bench: long up pulse not measured
end

* supply power over the aligned case
let supply_current = 1
meas tran supply_current avg i(vsupply) from=240n to=340n
if supply_current lt 0
  let power_uw = -supply_current * supply * 1e6
  echo "power_uw = $&power_uw"
else
  echo pfd bench: supply current not measured
end
.endc

.end
