pump currents, mismatch, ladder taps and preset settling
.include ../spice/shoclk_cp.sp
.include ../spice/shoclk_lpf.sp

vsupply vdd 0 {vdd}

* pump under test, vctrl held by a source
vup_s up_s 0 0
vupb_s upb_s 0 {vdd}
vdn_s dn_s 0 0
vdnb_s dnb_s 0 {vdd}
rup up_s up 1k
rupb upb_s upb 1k
rdn dn_s dn 1k
rdnb dnb_s dnb 1k
ven_s en_s 0 {vdd}
ren en_s cp_en 1k
vt3_s t3_s 0 0
vt2_s t2_s 0 0
vt1_s t1_s 0 0
vt0_s t0_s 0 0
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k
rpre pre_off pre_en 1k
rsel1 pre_off sel1 1k
rsel0 pre_off sel0 1k
vpre_off pre_off 0 0
ibias ibn 0 10u
vhold vctrl 0 0.6
xpump vdd 0 up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en sel1 sel0 ibn vctrl vctrl shoclk_cp

* preset instance on the real filter, pump off
vp_pre p_pre_s 0 dc {vdd} pulse(0 {vdd} 20n 50p 50p 10u 20u)
rp_pre p_pre_s p_pre_en 1k
vp_sel1 p_sel1_s 0 {vdd}
vp_sel0 p_sel0_s 0 0
rp_sel1 p_sel1_s p_sel1 1k
rp_sel0 p_sel0_s p_sel0 1k
rp_low p_low_s p_low 1k
vp_low p_low_s 0 0
rp_high p_high_s p_high 1k
vp_high p_high_s 0 {vdd}
ip_bias p_ibn 0 10u
xpreset vdd 0 p_low p_high p_low p_high p_low p_low p_low p_low p_low p_pre_en p_sel1 p_sel0 p_ibn p_vctrl p_vc1 shoclk_cp
xfilter p_vctrl p_vc1 0 shoclk_lpf
.ic v(p_vctrl)=0 v(p_vc1)=0

.control
set noaskquit
op
let tmp = v(vdd)
set vd = $&tmp

* ladder taps at the preset instance, pre_en high
alter vp_pre dc = $vd
alter vp_sel1 dc = 0
alter vp_sel0 dc = 0
op
let tmp = v(p_vctrl)
set tap_low = $&tmp
alter vp_sel0 dc = $vd
op
let tmp = v(p_vctrl)
set tap_mid = $&tmp
alter vp_sel1 dc = $vd
alter vp_sel0 dc = 0
op
let tmp = v(p_vctrl)
set tap_high = $&tmp
echo "tap_low_v = $tap_low"
echo "tap_mid_v = $tap_mid"
echo "tap_high_v = $tap_high"

* pump currents at each tap for three trim codes
* the preset instance stays on its high tap, so its filter nodes never float in these operating points
* every operating point starts from an empty plot list, so a failed one prints no figure
foreach code 0 6 15
  let c = $code
  let tmp = $vd*floor(c/8)
  alter vt3_s dc = $&tmp
  let tmp = $vd*(floor(c/4) - 2*floor(c/8))
  alter vt2_s dc = $&tmp
  let tmp = $vd*(floor(c/2) - 2*floor(c/4))
  alter vt1_s dc = $&tmp
  let tmp = $vd*(c - 2*floor(c/2))
  alter vt0_s dc = $&tmp
  foreach tap $tap_low $tap_mid $tap_high
    alter vhold dc = $tap
    alter vup_s dc = $vd
    alter vupb_s dc = 0
    alter vdn_s dc = 0
    alter vdnb_s dc = $vd
    destroy all
    op
    let tmp = 1e6*i(vhold)
    set iup = $&tmp
    alter vup_s dc = 0
    alter vupb_s dc = $vd
    alter vdn_s dc = $vd
    alter vdnb_s dc = 0
    destroy all
    op
    let tmp = -1e6*i(vhold)
    set idn = $&tmp
    let tmp = 200*($iup - $idn)/($iup + $idn)
    set mis = $&tmp
    if $tap = $tap_low
      set name = low
    end
    if $tap = $tap_mid
      set name = mid
    end
    if $tap = $tap_high
      set name = high
    end
    echo "iup_{$name}_t{$code}_ua = $iup"
    echo "idn_{$name}_t{$code}_ua = $idn"
    echo "mismatch_{$name}_t{$code}_pct = $mis"
  end
end

* idle current into vctrl and vc1, both switches off
alter vdn_s dc = 0
alter vdnb_s dc = $vd
foreach tap $tap_low $tap_mid $tap_high
  alter vhold dc = $tap
  destroy all
  op
  let tmp = 1e9*i(vhold)
  set leak = $&tmp
  if $tap = $tap_low
    set name = low
  end
  if $tap = $tap_mid
    set name = mid
  end
  if $tap = $tap_high
    set name = high
  end
  echo "ileak_{$name}_na = $leak"
end

* current into vctrl and vc1 with cp_en low while up and dn are both high
alter ven_s dc = 0
alter vup_s dc = $vd
alter vupb_s dc = 0
alter vdn_s dc = $vd
alter vdnb_s dc = 0
foreach tap $tap_low $tap_mid $tap_high
  alter vhold dc = $tap
  destroy all
  op
  let tmp = 1e9*i(vhold)
  set off = $&tmp
  if $tap = $tap_low
    set name = low
  end
  if $tap = $tap_mid
    set name = mid
  end
  if $tap = $tap_high
    set name = high
  end
  echo "ioff_{$name}_na = $off"
end

* preset settling on the high tap from zero
tran 1n 0.5u
meas tran vc1_final find v(p_vc1) at=0.5u
let target = 0.99*vc1_final
meas tran t_settle when v(p_vc1)=$&target rise=1
let settle = (t_settle - 20e-9)*1e9
echo "preset_settle_ns = $&settle"
.endc
.end
