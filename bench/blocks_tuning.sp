* shoclk tuning table: bands first_band to last_band across the control window, and the keep-alive

* The ring starts from its operating point with pd low and one charge kick on ring1, so the
* converter and mirrors are already settled and only the ring's own start-up is waited for.
* clk_vco carries 20 fF for the divider and clock buffer inputs. The ring sees clk_vco only
* through its two squaring inverters, and the load deck checks the frequency at the lock point
* against the real divider, clock buffer and 200 fF.

.param fraction=0.48
.param band1=0
.param band0=0

* supply
vsupply vdd 0 {vdd}

* control voltage through the pump's output resistance, on the real filter
vtune tune 0 {fraction*vdd}
rtune tune vctrl 1k
xfilter vctrl vc1 0 shoclk_lpf

* controls through 1 kOhm
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*vdd}
rband0 band0_source band0 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* bias with the pump's input diode, oscillator and its load
xbias vdd 0 0 ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
xvco vdd 0 vctrl band1 band0 pd ibp clk_vco shoclk_vco
cinputs clk_vco 0 20f

* start kick, 5 fC into ring1
ikick 0 xvco.xring.ring1 pwl(0 0 0.1n 0 0.11n 100u 0.15n 100u 0.16n 0)

.csparam vdd_value={vdd}
.option method=trap
.control
set wr_vecnames
set wr_singlescale
let half = vdd_value / 2
compose fractions values 0.25 0.29 0.38 0.48 0.58 0.667 0.75

* first guess of each band's lowest frequency, from the typical ring
compose guesses values 100e6 200e6 350e6 500e6

let band = first_band
while band <= last_band
  let bit1 = floor(band/2)
  let bit0 = band - 2*bit1
  alterparam band1 = $&bit1
  alterparam band0 = $&bit0
  set band_text = "$&band"
  let previous = 0.8 * guesses[band]
  let highest = 1.35 * guesses[band]
  let point = 0
  while point < 7
    let value = fractions[point]
    alterparam fraction = $&value

    * The ring runs 34 cycles of an estimate of this point's frequency. It takes up to fourteen to
    * settle from its operating point, because its starving drains hold a different mean than at
    * DC: band 0 at the middle tap started 1.7 times fast and took 13 cycles at fast on the drawn
    * ring with every stage carrying nsum's current. The last frequency scaled by the voltage, and
    * by 1.5 more, bounds this one for the step, because the ring's band 0 rises faster than the
    * voltage (2.9 times from 0.29 to 0.667 vdd); the estimate takes 0.6 of that rise, and a point
    * that shows fewer than 32.5 cycles, or a frequency over the one its step was set for, runs
    * again.
    let expected = previous
    if point > 0
      let highest = 1.5 * previous * fractions[point] / fractions[point - 1]
      let expected = previous * (1 + 0.6 * (fractions[point] / fractions[point - 1] - 1))
    end
    let step = 1 / (55 * highest)
    let stop = 34 / expected
    if point = 0
      let stop = 36 / previous
    end
    set point_text = "$&point"

    * a first guess that was too high gives too few cycles, so the point runs once more on the
    * frequency found, which is taken from cycles 13 to 17, past most of the settling
    let tries = 0
    while tries < 2
      reset
      tran $&step $&stop 0 $&step
      wrdata tuning_band{$band_text}_point{$point_text}.data v(clk_vco)
      let first_edge = -1
      let last_edge = -1
      meas tran first_edge when v(clk_vco)=$&half rise=13
      meas tran last_edge when v(clk_vco)=$&half rise=17
      set estimate = "$&previous"
      set retry = 1
      if first_edge > 0 and last_edge > first_edge
        let found = 4 / (last_edge - first_edge)
        set estimate = "$&found"
        if found * stop >= 32.5 and found <= highest
          set retry = 0
        end
      end
      if first_edge <= 0
        let shorter = previous / 2
        set estimate = "$&shorter"
      end
      destroy all
      let previous = $estimate
      let tries = tries + 1
      if $retry = 0
        let tries = 2
      end
      let highest = 1.5 * previous
      let step = 1 / (55 * highest)
      let stop = 36 / previous
    end
    let point = point + 1
  end
  let band = band + 1
end

* lowest band on keep-alive alone, in one process only
if run_keepalive = 1
  alterparam band1 = 0
  alterparam band0 = 0
  alterparam fraction = 0
  reset

  * gear, because on the trapezoidal rule steps of a sixtieth of the period stopped on a time
  * step too small at vctrl at ss, 1.14 V, -40 C
  option method=gear
  tran $&keepalive_step $&keepalive_stop 0 $&keepalive_step
  wrdata tuning_keepalive.data v(clk_vco)
end
.endc
