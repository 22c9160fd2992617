divider counting every ratio and a skewed ratio change
.include ../spice/shoclk_div.sp

.param fin=1.2e9
.param tper={1/fin}
.param stop_cycles=196
.param step_cycles=0.1

* supply and clock through two kit inverters
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xclock1 clock_mid clock_source vdd 0 sg13g2_inv_1
xclock2 clk_vco clock_mid vdd 0 sg13g2_inv_1

* control pins, 1 kOhm and 50 ps edges
* Segments start at cycles 1, 16, 33, 52, 73, 96 and 121 for ratios 6 to 12, each with rst released
* 1.5 cycles in. At cycle 148 ratio 7 is loaded in reset. The bus then moves to 8 with
* 100 ps between bits ahead of the clk_vco edge of cycle 156, which also ends an fb
* period, and load toggles at cycle 158.5.
vreset reset_source 0 pwl(0 {vdd} {2.5*tper} {vdd} {2.5*tper+50p} 0 {16*tper} 0 {16*tper+50p} {vdd} {17.5*tper} {vdd} {17.5*tper+50p} 0 {33*tper} 0 {33*tper+50p} {vdd} {34.5*tper} {vdd} {34.5*tper+50p} 0 {52*tper} 0 {52*tper+50p} {vdd} {53.5*tper} {vdd} {53.5*tper+50p} 0 {73*tper} 0 {73*tper+50p} {vdd} {74.5*tper} {vdd} {74.5*tper+50p} 0 {96*tper} 0 {96*tper+50p} {vdd} {97.5*tper} {vdd} {97.5*tper+50p} 0 {121*tper} 0 {121*tper+50p} {vdd} {122.5*tper} {vdd} {122.5*tper+50p} 0 {148*tper} 0 {148*tper+50p} {vdd} {149.5*tper} {vdd} {149.5*tper+50p} 0)
rreset reset_source rst 1k
vratio3 ratio3_source 0 pwl(0 0 {33.5*tper} 0 {33.5*tper+50p} {vdd} {148.5*tper} {vdd} {148.5*tper+50p} 0 {156*tper-360p} 0 {156*tper-310p} {vdd})
vratio2 ratio2_source 0 pwl(0 {vdd} {33.5*tper} {vdd} {33.5*tper+50p} 0 {121.5*tper} 0 {121.5*tper+50p} {vdd} {156*tper-260p} {vdd} {156*tper-210p} 0)
vratio1 ratio1_source 0 pwl(0 {vdd} {33.5*tper} {vdd} {33.5*tper+50p} 0 {73.5*tper} 0 {73.5*tper+50p} {vdd} {121.5*tper} {vdd} {121.5*tper+50p} 0 {148.5*tper} 0 {148.5*tper+50p} {vdd} {156*tper-160p} {vdd} {156*tper-110p} 0)
vratio0 ratio0_source 0 pwl(0 0 {16.5*tper} 0 {16.5*tper+50p} {vdd} {33.5*tper} {vdd} {33.5*tper+50p} 0 {52.5*tper} 0 {52.5*tper+50p} {vdd} {73.5*tper} {vdd} {73.5*tper+50p} 0 {96.5*tper} 0 {96.5*tper+50p} {vdd} {121.5*tper} {vdd} {121.5*tper+50p} 0 {148.5*tper} 0 {148.5*tper+50p} {vdd} {156*tper-60p} {vdd} {156*tper-10p} 0)
rratio3 ratio3_source ratio3 1k
rratio2 ratio2_source ratio2 1k
rratio1 ratio1_source ratio1 1k
rratio0 ratio0_source ratio0 1k
vload load_source 0 pwl(0 0 {158.5*tper} 0 {158.5*tper+50p} {vdd})
rload load_source load 1k

xdivider vdd 0 clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb shoclk_div
* phase detector and controller inputs
cfb fb 0 10f

.tran {step_cycles*tper} {stop_cycles*tper}

.control
compose starts values 1 16 33 52 73 96 121 148
compose expected values 6 7 8 9 10 11 12
let errors = 0

* pass 1 at fin, pass 2 at the keep-alive frequency without the change case
let pass = 1
while pass <= 2
  if pass = 2
    alterparam fin=20e6
    alterparam stop_cycles=148
    alterparam step_cycles=0.067
    reset
  end
  run
  let clock_a = -1
  let clock_b = -1
  meas tran clock_a when v(clk_vco)=0.6 rise=10
  meas tran clock_b when v(clk_vco)=0.6 rise=110
  let period = (clock_b - clock_a) / 100
  if clock_a < 0 or clock_b < 0
    let period = 1
    let errors = errors + 1000
    echo "clock not seen"
  end

  * each ratio: exactly two fb edges, one period apart
  let k = 0
  while k < 7
    let from = starts[k] * period
    let to = starts[k + 1] * period
    let edge1 = -1
    let edge2 = -1
    let edge3 = -1
    meas tran edge1 when v(fb)=0.6 rise=1 from=$&from to=$&to
    meas tran edge2 when v(fb)=0.6 rise=2 from=$&from to=$&to
    meas tran edge3 when v(fb)=0.6 rise=3 from=$&from to=$&to
    let ratio = 0
    if edge1 > 0 and edge2 > 0
      let ratio = (edge2 - edge1) / period
    end
    if abs(ratio - expected[k]) > 0.2 or edge3 > 0
      let errors = errors + 1
    end
    let first = -1
    if edge1 > 0
      let first = (edge1 - (starts[k] + 1.5) * period) / period
    end
    let n = expected[k]
    if pass = 1
      echo "ratio_$&n = $&ratio"
      echo "start_cycles_$&n = $&first"
    else
      echo "keepalive_ratio_$&n = $&ratio"
      echo "keepalive_start_cycles_$&n = $&first"
    end
    let k = k + 1
  end

  * ratio change: every period is 7 or 8, and 8 never returns to 7
  if pass = 1
    let from = starts[7] * period
    let previous = -1
    let count = 0
    let sevens = 0
    let eights = 0
    let first_eight = -1
    let j = 1
    while j <= 10
      let edge = -1
      meas tran edge when v(fb)=0.6 rise=$&j from=$&from
      if edge > 0
        let count = count + 1
        if previous > 0
          let span = (edge - previous) / period
          if abs(span - 7) < 0.2 and eights = 0
            let sevens = sevens + 1
          else
            if abs(span - 8) < 0.2
              let eights = eights + 1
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
      let latency = first_eight - 158.5
    end
    echo "change_periods_7 = $&sevens"
    echo "change_periods_8 = $&eights"
    echo "change_latency_cycles = $&latency"
  end
  let pass = pass + 1
end
echo "count_errors = $&errors"
.endc

.end
