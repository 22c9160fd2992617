* shoclk pump's dummy-node buffer, loop gain at each preset tap and trims 0 and 15

* bench/dummy.sh includes this after the corner's header, the cells and shoclk_cp_open, the
* pump with every transistor gate on its dummy node moved to the port dummy_in. A 0 V probe
* closes the loop there, so the operating point is the pump's own, and the loop gain comes from
* a voltage and a current injected at the probe (Middlebrook's double injection), which keeps
* the input pairs' gates loading the buffer's output as they do in the pump.

.param sel1=0 sel0=0 trim3=0 trim2=0 trim1=0 trim0=0 vinj=1 iinj=0

* supply
vsupply vdd 0 {vdd}

* pump in the loop: enabled, up and dn idle, the preset off
vcp_en cp_en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre_en pre_en 0 0
vpre_sel1 pre_sel1 0 0
vpre_sel0 pre_sel0 0 0
vtrim3 trim3 0 {trim3*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}
vbias_pd bias_pd 0 0
xbias vdd 0 bias_pd ibp ibn shoclk_bias
xcp vdd 0 up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn vctrl vc1 dummy dummy_in
+ shoclk_cp_open
xlpf vctrl vc1 0 shoclk_lpf

* probe and injections
vprobe dummy dummy_in dc 0 ac {vinj}
iinj 0 dummy_in dc 0 ac {iinj}

* the tap's voltage from a second pump in preset, its own ladder and switches at the corner
* The resistor holds the filter there below about 160 kHz, as the loop holds vctrl (near its
* bandwidth the pump sees about R1, 14 kOhm), and leaves vctrl to the filter near the crossing,
* where c2 is about 4 kOhm. The ladder, held at the dummy node while idle, leaks into vctrl through
* the off preset switches (about 50 MOhm at 125 C), so vctrl follows the dummy node by the hold's
* share of that divider, and through vctrl's side of the buffer this closes a loop of positive
* gain at low frequencies that the locked loop does not have. Through 100 kOhm that loop's gain
* passed one at 125 C once the buffer's own gain at 1 Hz passed about 500, and the margin read
* nothing; through 20 kOhm it stays under 0.4. A 1 MH inductor in its place rang with c1 near
* 29 Hz. With vctrl on a source, margins read within 1.3 degrees of these (hand runs of this deck).
vtap_pre_en tap_pre_en 0 {vdd}
vtap_sel1 tap_sel1 0 {sel1*vdd}
vtap_sel0 tap_sel0 0 {sel0*vdd}
vtap_cp_en tap_cp_en 0 0
xtap_bias vdd 0 bias_pd tap_ibp tap_ibn shoclk_bias
xtap vdd 0 up upb dn dnb tap_cp_en trim3 trim2 trim1 trim0 tap_pre_en tap_sel1 tap_sel0 tap_ibn tap tap_c1
+ shoclk_cp
rtap tap vctrl 20k

.control
set noaskquit
set taps = ( low mid high )
set sel1s = ( 0 0 1 )
set sel0s = ( 0 1 0 )
* the worst case's figures and the failures, in variables, which outlive each case's plots
set worst = 1000
set worst_mhz = -1
set failed = 0
foreach code 0 15
  foreach k 1 2 3
    set name = $taps[$k]_trim$code
    alterparam sel1 = $sel1s[$k]
    alterparam sel0 = $sel0s[$k]
    let bit = floor($code / 8) - 2 * floor($code / 16)
    alterparam trim3 = $&bit
    let bit = floor($code / 4) - 2 * floor($code / 8)
    alterparam trim2 = $&bit
    let bit = floor($code / 2) - 2 * floor($code / 4)
    alterparam trim1 = $&bit
    let bit = $code - 2 * floor($code / 2)
    alterparam trim0 = $&bit

    * operating point: the tap and the buffer's offset
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    op
    let vctrl_v = v(vctrl)
    let offset_mv = (v(dummy) - v(vctrl)) * 1000
    echo "figure vctrl_{$name}_v = $&vctrl_v"
    echo "figure offset_{$name}_mv = $&offset_mv"

    * voltage injection
    ac dec 100 1 10g
    let tv = -v(dummy) / v(dummy_in)
    set vplot = $curplot

    * current injection
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 100 1 10g
    let ix = -i(vprobe)
    let iy = 1 + i(vprobe)
    let tv = {$vplot}.tv
    let t = (tv * ix - iy) / (tv * iy + ix + 2 * iy)
    let gain = mag(t)
    let phase = cph(t) * 180 / pi
    let n = length(gain)

    * negative feedback at 1 Hz, and unity crossed below 10 GHz
    if gain[0] le 1 or gain[n - 1] ge 1 or abs(phase[0]) gt 45
      echo "dummy bench: $name has no crossing of unity from negative feedback"
      set failed = 1
    else
      * margin at every crossing, the least kept
      let above = gain gt 1
      let crossings = mean(abs(above[1, n - 1] - above[0, n - 2])) * (n - 1)
      let margin = 1000
      let margin_mhz = -1
      let c = 0
      while c lt crossings
        let c = c + 1
        let fc = -1
        let phase_c = -1000
        meas ac fc when gain=1 cross=$&c
        meas ac phase_c find phase at=$&fc
        if fc le 0 or phase_c le -1000
          echo "dummy bench: $name: crossing $&c not measured"
          set failed = 1
        else
          if phase_c + 180 lt margin
            let margin = phase_c + 180
            let margin_mhz = fc / 1e6
          end
        end
      end
      echo "figure margin_{$name}_deg = $&margin"
      echo "figure crossing_{$name}_mhz = $&margin_mhz"
      echo "figure crossings_{$name} = $&crossings"
      if margin lt $worst
        set worst = "$&margin"
        set worst_mhz = "$&margin_mhz"
      end
    end
    destroy all
  end
end

if $failed
  echo "dummy bench: a case or a crossing was not measured"
else
  echo "figure dummy_margin_deg = $worst"
  echo "figure dummy_crossing_mhz = $worst_mhz"
end
.endc
