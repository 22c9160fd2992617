* shoclk tuning table: bands first_band to last_band across the control window, and the keep-alive

* Each point starts the ring from its operating point with pd low and one charge kick on ring1, so
* the converter and mirrors are already settled and only the ring's own start-up is waited for.
* A step of the control voltage in a running record settles more slowly than that: band 3 from
* 0.667 to 0.75 vdd was still 0.27 % low 40 ns after the step, with vc1 held through 300 Ohm,
* where a start from the operating point comes within 0.02 % in six cycles (hand runs at typ).
* clk_vco carries 20 fF for the divider and clock buffer inputs. The ring sees clk_vco only
* through its two squaring inverters, and the load deck checks the frequency at the lock point
* against the real divider, clock buffer and 200 fF.

.param fraction=0.48
.param band1=0
.param band0=0
.param supply_step=0

* supply, stepped from the corner's own for the pushing records
vsupply vdd 0 {vdd + supply_step}

* control voltage through the pump's output resistance, on the real filter
vtune tune 0 {fraction*vdd}
rtune tune vctrl 1k
xfilter vctrl vc1 0 shoclk_lpf

* controls through 1 kOhm
vband1 band1_source 0 {band1*(vdd + supply_step)}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0*(vdd + supply_step)}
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
.option method=trap klu
.control
set wr_vecnames
set wr_singlescale
let half = vdd_value / 2
compose fractions values 0.25 0.29 0.38 0.48 0.58 0.667 0.75

* settle test, as shoclk-measure tuning makes it with a tenth of its tolerance
* A record runs until its last window of five cycles agrees with the window before within 0.05 %,
* tested after four cycles of start-up and two windows and then every five cycles, and one that
* has not settled in 90 cycles fails the bench. The ring starts fast from its operating point,
* because its starving drains hold a different mean than at DC; on the fixed records of 34 to 36
* cycles that the table ran before, every point passed this test after four cycles, within 0.03 %
* of the frequency at the record's end (the bench's runs of commit e0940e8 at typ, slow and fast).
let window = 5
let needed = 2 * window + 2
let tolerance = 0.05
let longest = 90

* first guess of each band's lowest frequency, from the typical ring
compose guesses values 100e6 200e6 350e6 500e6
let steps = fractions * 0
let points = 7

* pushing records: one band at one control voltage, the supply 30 mV below and above the corner's
if pushing = 1
  let fractions = vector(2) * 0 + pushing_fraction
  let steps = vector(2) * 0
  let steps[0] = -0.03
  let steps[1] = 0.03
  let points = 2
  let guesses = vector(4) * 0 + 540e6
end

let band = first_band
while band <= last_band
  let bit1 = floor(band/2)
  let bit0 = band - 2*bit1
  alterparam band1 = $&bit1
  alterparam band0 = $&bit0
  set band_text = "$&band"
  let highest = 1.35 * guesses[band]
  let point = 0
  while point < points
    let value = fractions[point]
    alterparam fraction = $&value
    let value = steps[point]
    alterparam supply_step = $&value
    set point_text = "$&point"

    * The last frequency scaled by the voltage, and by 1.5 more, bounds this one for the step,
    * because the ring's band 0 rises faster than the voltage (2.9 times from 0.29 to 0.667 vdd);
    * the estimate takes 0.6 of that rise and sets the first check.
    let expected = guesses[band]
    if point > 0
      let highest = 1.5 * previous * fractions[point] / fractions[point - 1]
      let expected = previous * (1 + 0.6 * (fractions[point] / fractions[point - 1] - 1))
    end

    * A frequency over the one that the step was set for runs again from the start with the step
    * set by what the record showed, as does a record whose end the estimate set too early.
    let runs = 0
    let kept = 0
    while kept = 0
      let runs = runs + 1
      let step = 1 / (55 * highest)
      let until = (4 + needed) / expected
      let ending = 4 * longest / expected
      reset
      delete all
      stop when time > $&until
      tran $&step $&ending 0 $&step

      * outcome 0 runs on, 1 keeps the record, 2 runs again, 3 fails
      set outcome = 0
      while $outcome = 0

        * rising edges from the record's end, two windows and one edge more
        let edges = vector(needed) * 0
        let count = 0
        let newest = -1
        meas tran newest when v(clk_vco)=$&half rise=last

        * the record's first edges bound the walk back, so that no measure runs past the
        * record's start, which signoff reads as a measure that found nothing
        let first_falling = -1
        let first_rising = -1
        meas tran first_falling when v(clk_vco)=$&half fall=1
        meas tran first_rising when v(clk_vco)=$&half rise=1
        let edge = newest
        while edge > 0 and count < needed
          let edges[$&count] = edge
          let count = count + 1
          let falling = -1
          if first_falling > 0 and first_falling < edge
            meas tran falling when v(clk_vco)=$&half fall=last to=$&edge
          end
          let edge = -1
          if falling > 0 and first_rising > 0 and first_rising < falling
            let rising = -1
            meas tran rising when v(clk_vco)=$&half rise=last to=$&falling
            let edge = rising
          end
        end

        * last window against the one before; a record with too few edges runs on for the
        * ones lacking, and one that moves runs on for a window
        let now = time[length(time) - 1]
        let frequency = expected / 2
        if count >= 2
          let frequency = (count - 1) / (edges[0] - edges[count - 1])
        end
        let drift = 100
        let until = now + (needed - count + window) / frequency
        if count >= needed
          let last_period = (edges[0] - edges[window]) / window
          let before_period = (edges[window] - edges[2 * window]) / window
          let frequency = 1 / last_period
          let drift = 100 * (before_period - last_period) / last_period
          let until = now + window / frequency
          if abs(drift) <= tolerance
            set outcome = 1
          end
          if frequency > highest
            set outcome = 2
          end
        end
        if $outcome = 0 and until > ending
          set outcome = 2
        end
        if $outcome = 0 and now * frequency > longest
          set outcome = 3
        end
        if $outcome = 0
          delete all
          stop when time > $&until
          resume
        end
      end

      set found = "$&frequency"
      set moved = "$&drift"
      if $outcome = 1 and pushing = 0
        wrdata tuning_band{$band_text}_point{$point_text}.data v(clk_vco)
      end
      if $outcome = 1 and pushing = 1
        wrdata pushing_point{$point_text}.data v(clk_vco)
      end
      destroy all
      setplot const
      if $outcome = 2 and runs >= 3
        set outcome = 3
      end
      if $outcome = 3
        echo "error: tuning band $band_text point $point_text not settled, drift $moved % in run $&runs"
      end
      if $outcome = 2
        let expected = $found
        let highest = 1.5 * $found
      else
        let kept = 1
      end
    end
    let previous = $found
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
