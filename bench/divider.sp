divider counting every ratio and a skewed ratio change
.include ../spice/shoclk_div.sp
.include ../spice/shoclk_vtoi.sp
.include ../spice/shoclk_ring.sp
.include ../spice/shoclk_core.sp
.include ../spice/shoclk_bias.sp

.param fin=1.2e9
.param ring_pass=0
.param ring_level=1
.param keepalive=0
.param grid_delay=1
.param tper={1/fin}
.param stop_cycles={keepalive ? 78 : 215}
* The first step after a clock corner is a tenth of the step before it, so a limit of 60 ps at
* fin leaves five points across each 50 ps edge, where a tenth of the period left four at ss,
* 1.14 V, -40 C (hand run of the pass at fin). The keep-alive pass's limit is set with its
* breakpoints below.
.param step_limit={keepalive ? tper/20 : 60p}

vsupply vdd 0 {vdd}

* The ring records build the ring alone and the divider passes the divider alone, since every
* idle device costs as much a time step as a switching one.
.if (ring_pass == 0)

* clock through two kit inverters
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xclock1 clock_mid clock_source vdd 0 sg13g2_inv_1
* wire estimate, without which the keep-alive pass stops at some corners
cclock clock_mid 0 5f
xclock2 clk_vco clock_mid vdd 0 sg13g2_inv_1

* In the keep-alive pass, breakpoints 700 and 100 ps ahead of every clock edge bring the step
* down before the edge, and the source's other two corners fall on the edge's own. Steps of a
* twentieth of the period straight into the edge stopped the run on a time step too small at
* clock_mid at slow, at fast and at -40 C, and so did steps of a tenth with these breakpoints at
* ss, 1.14 V, -40 C, 11 MHz. A twentieth with them ran from 8.5 to 20 MHz at every corner, at
* -40 C and at ff, 1.14 V, 125 C (hand runs of the keep-alive pass).
vedge edge_grid 0 pulse(0 1m {keepalive ? tper/2-700p : 1} 600p 50p 100p {tper/2})

* control pins, 1 kOhm and 50 ps edges
* Each pin has one source for the pass at fin and one for the keep-alive pass, in series, and
* the keepalive parameter zeroes the other. At fin, segments for ratios 6, 9, 10, 11 and 12
* start at cycles 1, 16, 37, 60 and 85, with rst released 1.5 cycles in and two fb edges each.
* At cycle 112 ratio 7 is loaded in reset, the bus moves to 8 with 100 ps between bits ahead of
* the clk_vco edge of cycle 120, which also ends an fb period, and load toggles at cycle 122.5.
* Codes 15 (bus at cycle 150, load at 152.5) and 5 (bus at 175, load at 177.5) must be refused.
* At the keep-alive frequency, segments for ratios 6 to 12 start at cycles 1, 9, 18, 28, 39, 51
* and 64 and show the first fb edge after rst only.
vreset_fast reset_source reset_mid pwl(0 {(1-keepalive)*vdd} {2.5*tper} {(1-keepalive)*vdd}
+ {2.5*tper+50p} 0 {16*tper} 0 {16*tper+50p} {(1-keepalive)*vdd} {17.5*tper} {(1-keepalive)*vdd}
+ {17.5*tper+50p} 0 {37*tper} 0 {37*tper+50p} {(1-keepalive)*vdd}
+ {38.5*tper} {(1-keepalive)*vdd} {38.5*tper+50p} 0 {60*tper} 0
+ {60*tper+50p} {(1-keepalive)*vdd} {61.5*tper} {(1-keepalive)*vdd} {61.5*tper+50p} 0
+ {85*tper} 0 {85*tper+50p} {(1-keepalive)*vdd} {86.5*tper} {(1-keepalive)*vdd}
+ {86.5*tper+50p} 0 {112*tper} 0 {112*tper+50p} {(1-keepalive)*vdd}
+ {113.5*tper} {(1-keepalive)*vdd} {113.5*tper+50p} 0)
vreset_slow reset_mid 0 pwl(0 {keepalive*vdd} {2.5*tper} {keepalive*vdd} {2.5*tper+50p} 0
+ {9*tper} 0 {9*tper+50p} {keepalive*vdd} {10.5*tper} {keepalive*vdd} {10.5*tper+50p} 0
+ {18*tper} 0 {18*tper+50p} {keepalive*vdd} {19.5*tper} {keepalive*vdd} {19.5*tper+50p} 0
+ {28*tper} 0 {28*tper+50p} {keepalive*vdd} {29.5*tper} {keepalive*vdd} {29.5*tper+50p} 0
+ {39*tper} 0 {39*tper+50p} {keepalive*vdd} {40.5*tper} {keepalive*vdd} {40.5*tper+50p} 0
+ {51*tper} 0 {51*tper+50p} {keepalive*vdd} {52.5*tper} {keepalive*vdd} {52.5*tper+50p} 0
+ {64*tper} 0 {64*tper+50p} {keepalive*vdd} {65.5*tper} {keepalive*vdd} {65.5*tper+50p} 0)
rreset reset_source rst 1k
vratio3_fast ratio3_source ratio3_mid pwl(0 0 {16.5*tper} 0 {16.5*tper+50p} {(1-keepalive)*vdd}
+ {112.5*tper} {(1-keepalive)*vdd} {112.5*tper+50p} 0 {120*tper-360p} 0
+ {120*tper-310p} {(1-keepalive)*vdd} {175*tper} {(1-keepalive)*vdd} {175*tper+50p} 0)
vratio3_slow ratio3_mid 0 pwl(0 0 {18.5*tper} 0 {18.5*tper+50p} {keepalive*vdd})
rratio3 ratio3_source ratio3 1k
vratio2_fast ratio2_source ratio2_mid pwl(0 {(1-keepalive)*vdd} {16.5*tper} {(1-keepalive)*vdd}
+ {16.5*tper+50p} 0 {85.5*tper} 0 {85.5*tper+50p} {(1-keepalive)*vdd}
+ {120*tper-260p} {(1-keepalive)*vdd} {120*tper-210p} 0 {150*tper} 0 {150*tper+50p} {(1-keepalive)*vdd})
vratio2_slow ratio2_mid 0 pwl(0 {keepalive*vdd} {18.5*tper} {keepalive*vdd} {18.5*tper+50p} 0
+ {64.5*tper} 0 {64.5*tper+50p} {keepalive*vdd})
rratio2 ratio2_source ratio2 1k
vratio1_fast ratio1_source ratio1_mid pwl(0 {(1-keepalive)*vdd} {16.5*tper} {(1-keepalive)*vdd}
+ {16.5*tper+50p} 0 {37.5*tper} 0 {37.5*tper+50p} {(1-keepalive)*vdd}
+ {85.5*tper} {(1-keepalive)*vdd} {85.5*tper+50p} 0 {112.5*tper} 0
+ {112.5*tper+50p} {(1-keepalive)*vdd} {120*tper-160p} {(1-keepalive)*vdd} {120*tper-110p} 0
+ {150*tper} 0 {150*tper+50p} {(1-keepalive)*vdd} {175*tper} {(1-keepalive)*vdd} {175*tper+50p} 0)
vratio1_slow ratio1_mid 0 pwl(0 {keepalive*vdd} {18.5*tper} {keepalive*vdd} {18.5*tper+50p} 0
+ {39.5*tper} 0 {39.5*tper+50p} {keepalive*vdd} {64.5*tper} {keepalive*vdd} {64.5*tper+50p} 0)
rratio1 ratio1_source ratio1 1k
vratio0_fast ratio0_source ratio0_mid pwl(0 0 {16.5*tper} 0 {16.5*tper+50p} {(1-keepalive)*vdd}
+ {37.5*tper} {(1-keepalive)*vdd} {37.5*tper+50p} 0 {60.5*tper} 0
+ {60.5*tper+50p} {(1-keepalive)*vdd} {85.5*tper} {(1-keepalive)*vdd} {85.5*tper+50p} 0
+ {112.5*tper} 0 {112.5*tper+50p} {(1-keepalive)*vdd} {120*tper-60p} {(1-keepalive)*vdd}
+ {120*tper-10p} 0 {150*tper} 0 {150*tper+50p} {(1-keepalive)*vdd})
vratio0_slow ratio0_mid 0 pwl(0 0 {9.5*tper} 0 {9.5*tper+50p} {keepalive*vdd}
+ {18.5*tper} {keepalive*vdd} {18.5*tper+50p} 0 {28.5*tper} 0 {28.5*tper+50p} {keepalive*vdd}
+ {39.5*tper} {keepalive*vdd} {39.5*tper+50p} 0 {51.5*tper} 0 {51.5*tper+50p} {keepalive*vdd}
+ {64.5*tper} {keepalive*vdd} {64.5*tper+50p} 0)
rratio0 ratio0_source ratio0 1k
vload load_source 0 pwl(0 0 {122.5*tper} 0 {122.5*tper+50p} {(1-keepalive)*vdd}
+ {152.5*tper} {(1-keepalive)*vdd} {152.5*tper+50p} 0 {177.5*tper} 0 {177.5*tper+50p} {(1-keepalive)*vdd})
rload load_source load 1k

xdivider vdd 0 clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb shoclk_div
* phase detector and controller inputs
cfb fb 0 10f

.else

* The ring sets both clock frequencies: band 3 at the rail for fin, and band 0 with vctrl at 0
* for the keep-alive pass.
xbias vdd 0 0 ibp ibn shoclk_bias
xpump_bias ibn ibn vdd vdd sg13_lv_pmos w=4u l=1u
vring_pd ring_pd_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rring_pd ring_pd_source ring_pd 1k
vring_tune ring_tune 0 {ring_level*vdd}
rring_tune ring_tune ring_control 1k
cring_tune ring_control 0 1p
vring_band ring_band_source 0 {ring_level*vdd}
rring_band1 ring_band_source ring_band1 1k
rring_band0 ring_band_source ring_band0 1k
xring vdd 0 ring_control ring_band1 ring_band0 ring_pd ibp ring_clk shoclk_vco
cring ring_clk 0 20f

* breakpoints every 100 ps for 20 ns from pd's fall, for the keep-alive record's coarse step
vgrid grid 0 pulse(0 1m {grid_delay} 100p 100p 100p 400p 50)

.endif

* The trapezoidal rule rings on the TSPC stack nodes between keep-alive edges, so both passes
* use gear integration.
.option method=gear
.tran {step_limit} {stop_cycles*tper}

.control
* The ring's top and keep-alive, each from its last window of five cycles and 10 ns at least
* against the window before, within 0.5 %, because band 3 at the rail still rises for tens of ns
* after start. A record that steps too coarsely, is too short or has not settled runs again,
* three times at most, and the first step is a guess. The top runs on the trapezoidal rule, as
* an oscillator alone. Keep-alive stays on gear with steps of 0.45 ns at most, because steps of
* 0.96 ns stopped on a time step too small in the bias at ss, 1.14 V, 125 C on either rule, and
* 0.8 of its frequency needs no better than a percent.
alterparam ring_pass=1
setplot const
let errors = 0
let span = 10e-9
compose levels values 1 0
compose guesses values 1.5e9 40e6
compose stops values 70e-9 0.8e-6
let ring_found = vector(2) * 0
let record = 0
while record < 2
  let value = levels[record]
  alterparam ring_level = $&value
  if record = 0
    option method=trap
    alterparam grid_delay = 1
  else
    option method=gear
    alterparam grid_delay = 0.5e-9
  end
  let highest = guesses[record]
  let stop = stops[record]
  let tries = 0
  let kept = 0
  while kept = 0
    let step = 1 / (55 * highest)
    reset
    tran $&step $&stop 0 $&step

    * rising edges from the record's end
    let edges = vector(128) * 0
    let count = 0
    let needed = 12
    let newest = -1
    meas tran newest when v(ring_clk)=0.6 rise=last

    * the record's first edges bound the walk back, so that no measure runs past the record's
    * start, which signoff reads as a measure that found nothing
    let first_falling = -1
    let first_rising = -1
    meas tran first_falling when v(ring_clk)=0.6 fall=1
    meas tran first_rising when v(ring_clk)=0.6 rise=1
    let edge = newest
    while edge > 0 and count < needed and count < 128
      let edges[$&count] = edge
      let count = count + 1
      if count = 2
        let cycles = max(5, ceil(span / (edges[0] - edges[1])))
        let needed = 2 * cycles + 2
      end
      let falling = -1
      if first_falling > 0 and first_falling < edge
        meas tran falling when v(ring_clk)=0.6 fall=last to=$&edge
      end
      let edge = -1
      if falling > 0 and first_rising > 0 and first_rising < falling
        let rising = -1
        meas tran rising when v(ring_clk)=0.6 rise=last to=$&falling
        let edge = rising
      end
    end
    let frequency = 0
    let drift = 100
    if count >= 2
      let frequency = (count - 1) / (edges[0] - edges[count - 1])
    end
    if count >= needed
      let last_period = (edges[0] - edges[cycles]) / cycles
      let before_period = (edges[cycles] - edges[2 * cycles]) / cycles
      let frequency = 1 / last_period
      let drift = 100 * (before_period - last_period) / last_period
    end
    let short = count lt needed
    set measured = "$&frequency"
    set moved = "$&drift"
    set lacking = "$&short"
    destroy all
    setplot const

    let frequency = $measured
    let drift = $moved
    let short = $lacking
    let tries = tries + 1
    let kept = 1
    if frequency > 1.08 * highest
      let highest = 1.3 * frequency
      let kept = 0
    else
      if short > 0 or abs(drift) > 0.5
        let stop = 1.6 * stop
        if frequency > 0 and short > 0
          let stop = max(stop, 18 / frequency)
        end
        let kept = 0
      end
    end
    if kept = 0 and tries >= 3
      echo "ring frequency not settled after three runs, drift $&drift %"
      let errors = errors + 1000
      let kept = 1
    end
  end
  let ring_found[$&record] = frequency
  let record = record + 1
end
alterparam grid_delay = 1

* fin is 1.2 times the top band's highest frequency at this corner
let highest = ring_found[0]
let fin_value = 1.2 * highest
let highest_mhz = highest / 1e6
echo "ring_highest_mhz = $&highest_mhz"
let fin_mhz = fin_value / 1e6
echo "fin_mhz = $&fin_mhz"
alterparam fin = $&fin_value

* The keep-alive pass runs at 0.8 of the ring's keep-alive, where the TSPC stages hold their
* state longest, and never above the 20 MHz it once ran at at every corner.
let keepalive_hz = ring_found[1]
let keepalive_mhz = keepalive_hz / 1e6
echo "ring_keepalive_mhz = $&keepalive_mhz"
let lowest = min(20e6, 0.8 * keepalive_hz)
if lowest <= 0
  let lowest = 20e6
  let errors = errors + 1000
end
let lowest_mhz = lowest / 1e6
echo "keepalive_fin_mhz = $&lowest_mhz"
alterparam ring_pass=0
alterparam ring_level=1

* counts live in the const plot, which every later run can see
let pass = 1
while pass <= 2
  if pass = 2
    alterparam fin = $&lowest
    alterparam keepalive=1
  end
  reset
  run
  if pass = 1
    compose ratios values 6 9 10 11 12
    compose starts values 1 16 37 60 85
    let segments = 5
  else
    compose ratios values 6 7 8 9 10 11 12
    compose starts values 1 9 18 28 39 51 64
    let segments = 7
  end

  let clock_a = -1
  let clock_b = -1
  meas tran clock_a when v(clk_vco)=0.6 rise=10
  meas tran clock_b when v(clk_vco)=0.6 rise=60
  let period = 1
  if clock_a > 0 and clock_b > 0
    let period = (clock_b - clock_a) / 50
  else
    let errors = errors + 1000
    echo "clock not seen"
  end

  * delay from the clk_vco edge that ends a count to the fb edge, from the first segment
  let release = (starts[0] + 1.5) * period
  let edge1 = -1
  let clock_edge = -1
  let from = release + (ratios[0] - 0.8) * period
  meas tran edge1 when v(fb)=0.6 rise=1 from=$&release
  meas tran clock_edge when v(clk_vco)=0.6 rise=1 from=$&from
  let delay = 0
  if edge1 > 0 and clock_edge > 0
    let delay = edge1 - clock_edge
  end
  if delay <= 0 or delay >= period
    let errors = errors + 1
  end
  let delay_ps = delay * 1e12
  if pass = 1
    echo "fb_delay_ps = $&delay_ps"
  else
    echo "keepalive_fb_delay_ps = $&delay_ps"
  end

  * each segment: the first fb edge on the N-th clk_vco edge after rst falls, then at fin one
  * more edge a period later
  let k = 0
  while k < segments
    let n = ratios[k]
    let release = (starts[k] + 1.5) * period
    let to = (starts[k] + 2 * n + 3) * period
    if pass = 2
      let to = (starts[k] + n + 2) * period
    end
    let edge1 = -1
    let edge2 = -1
    let edge3 = -1
    meas tran edge1 when v(fb)=0.6 rise=1 from=$&release to=$&to
    meas tran edge2 when v(fb)=0.6 rise=2 from=$&release to=$&to
    meas tran edge3 when v(fb)=0.6 rise=3 from=$&release to=$&to
    let count = -1
    if edge1 > 0
      let count = floor((edge1 - delay - release) / period + 0.5 + 0.5)
    end
    if count <> n
      let errors = errors + 1
    end
    if pass = 1
      let ratio = 0
      if edge1 > 0 and edge2 > 0
        let ratio = (edge2 - edge1) / period
      end
      if abs(ratio - n) > 0.2 or edge3 > 0
        let errors = errors + 1
      end
      echo "ratio_$&n = $&ratio"
    else
      if edge2 > 0
        let errors = errors + 1
      end
      echo "keepalive_count_$&n = $&count"
    end
    let k = k + 1
  end

  * ratio change: every period is 7 or 8, and 8 never returns to 7
  if pass = 1
    let from = 112 * period
    let previous = -1
    let sevens = 0
    let eights = 0
    let ratio_7 = 0
    let ratio_8 = 0
    let first_eight = -1
    let j = 1
    while j <= 8
      let edge = -1
      meas tran edge when v(fb)=0.6 rise=$&j from=$&from
      if edge > 0
        if previous > 0
          let span = (edge - previous) / period
          if abs(span - 7) < 0.2 and eights = 0
            let sevens = sevens + 1
            let ratio_7 = span
          else
            if abs(span - 8) < 0.2
              let eights = eights + 1
              let ratio_8 = span
              if first_eight < 0
                let first_eight = previous / period
              end
            else
              let errors = errors + 1
            end
          end
        end
        let previous = edge
      end
      let j = j + 1
    end
    if sevens < 2 or eights < 3
      let errors = errors + 1
    end
    let latency = -1
    if first_eight > 0
      let latency = first_eight - 122.5
    end
    echo "ratio_7 = $&ratio_7"
    echo "ratio_8 = $&ratio_8"
    echo "change_periods_7 = $&sevens"
    echo "change_periods_8 = $&eights"
    echo "change_latency_cycles = $&latency"

    * refused codes: every period after the writes of 15 and 5 stays 8
    let from = 146 * period
    let previous = -1
    let kept = 0
    let j = 1
    while j <= 9
      let edge = -1
      meas tran edge when v(fb)=0.6 rise=$&j from=$&from
      if edge > 0
        if previous > 0
          let span = (edge - previous) / period
          if abs(span - 8) < 0.2
            let kept = kept + 1
          else
            let errors = errors + 1
          end
        end
        let previous = edge
      end
      let j = j + 1
    end
    if kept < 7
      let errors = errors + 1
    end
    echo "refused_periods_8 = $&kept"
  end
  let pass = pass + 1
end
echo "count_errors = $&errors"
.endc

.end
