# shoclk controller

shoclk_ctrl is the synthesisable SystemVerilog controller of the synthesiser. It measures the
oscillator's four bands at start-up, chooses a band and a pump trim for every ratio from 6 to 12,
presets the loop on every ratio change, detects lock, loss of lock and loss of reference, and
gives the tile's power manager an APB3 register block. It works in counts of fb edges and in tap
indices, never in volts.

The logic runs in three clock domains. The register block and the reference watchdog run on the
APB clock pclk (10 to 100 MHz), so status stays readable when the reference stops. The sequencer,
band search, trim, lock detector and ratio change run on ref. An edge counter and the
missing-reference detector run on fb.

| File | Module | Domain |
|---|---|---|
| `rtl/shoclk_ctrl.sv` | shoclk_ctrl, the top level and the analog control outputs | all |
| `rtl/shoclk_registers.sv` | APB registers, requests to the sequencer, sticky flags, irq | pclk |
| `rtl/shoclk_watchdog.sv` | reference watchdog on ref/32 | pclk |
| `rtl/shoclk_sequencer.sv` | sequencer, search, lock and loss of lock, ratio change | ref |
| `rtl/shoclk_band_table.sv` | band and trim of every ratio from the search counts | ref |
| `rtl/shoclk_feedback.sv` | fb edge counter in Gray code, missing-reference detector | fb |
| `rtl/shoclk_handshake.sv` | four-phase handshake of a bundled word | two |
| `rtl/shoclk_sync.sv`, `rtl/shoclk_reset_sync.sv` | two-flop synchroniser, reset release | one |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| pclk | in | 1 | APB clock, 10 to 100 MHz |
| presetn | in | 1 | APB reset, active low, asserted asynchronously. It resets the ref and fb domains through reset synchronisers. |
| psel, penable, pwrite | in | 1 each | APB3 |
| paddr | in | 6 | byte address |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, 0 at an unused address |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | illegal ratio, write to a read-only register, unused or unaligned address |
| ref | in | 1 | 50 MHz reference (`\ref` in the source, because ref is a SystemVerilog keyword) |
| fb | in | 1 | divided clock |
| win | in | 1 | detector's phase window |
| band | out | 2 | oscillator band |
| trim | out | 4 | pump trim, on the design scale (35/100)(12 + 3 trim) uA |
| ratio | out | 4 | divider ratio |
| load | out | 1 | divider load toggle |
| cp_en | out | 1 | pump on |
| pre_en | out | 1 | preset switches on |
| pre_sel | out | 2 | preset tap: 0 low, 1 middle, 2 high |
| rst | out | 1 | holds the detector and the divider |
| clk_en | out | 1 | tile clock gate |
| pd | out | 1 | analog power-down |
| lock | out | 1 | lock flag |
| irq | out | 1 | interrupt, level |

## Crossings

Every signal that leaves its domain crosses by one of the schemes below, and every wait on another
domain ends by a count in the waiting domain's own clock.

| Signal | From | To | Scheme |
|---|---|---|---|
| enable | pclk | ref | two-flop synchroniser of a level |
| start request | pclk | ref | toggle through a two-flop synchroniser, answered by a toggle in the status word |
| ratio request with the ratio and the drift margin | pclk | ref | toggle through a two-flop synchroniser. The ratio and margin are bundled data, held still by the register block until the answer returns. |
| reference absent | pclk | ref | two-flop synchroniser of a level |
| status word (lock, busy, state, answers, loss-of-lock toggle, cal_fail, BANDS, TRIMS, COUNTS) | ref | pclk | 75-bit bundled word in a four-phase handshake, sent again as soon as the last one is taken |
| ref/32 | ref | pclk | two-flop synchroniser. Each level lasts 16 reference periods, at least three pclk periods, so pclk cannot alias with it even when commensurate with ref. |
| fb edge count | fb | ref | 11-bit Gray code from a register, two-flop synchroniser |
| reference edges | ref | fb | 3-bit Gray count of reference edges, two-flop synchroniser |
| win | detector | ref | two-flop synchroniser of a level |
| missing reference | fb | ref, pclk | two-flop synchroniser of a level in each |
| missing reference | fb | rst, cp_en pins | direct, so that it acts at once |
| pump on | ref | fb | asynchronous clear of the missing-reference detector, released through a reset synchroniser on fb |
| ratio write pending, enable | pclk | clk_en, lock, cp_en, rst, pd pins | direct, so that clk_en and lock fall in the cycle of a ratio write |

The ref domain never waits on pclk or fb without a limit. It counts fb edges over windows of its
own cycles, so a stopped fb gives a count of zero, and its wait for the divider to take a new ratio
ends after 128 reference cycles. A request from pclk stays pending while the reference is
absent, which the watchdog then flags after the TIMING timeout.

## Start-up

Writing enable lowers pd at once. The sequencer waits 256 reference cycles for the bias, then
idles with the loop held until a start. The start bit acts only when it is written together with
enable. The search, the choice of bands and trims, the preset for the ratio in CTRL and the first
acquisition follow without further writes. clk_en stays low until the first lock.

## Band search

The search measures every band at every tap, band 0 to 3, low tap to high tap. For each of the
twelve points the preset holds vctrl and vc1 on the tap, the pump is off through cp_en, and the
divider runs at 6. The detector and divider share rst, so rst is low during the search and the
detector runs. The loop stays open because the pump is off. After 50 reference cycles (1 us) of
settling, fb edges are counted over 256 reference cycles with the preset still on. A count is the
ring frequency times 256 / (6 x 50 MHz), so 600 MHz gives 512 and one count is 0.2%. The twelve
counts are kept in 11 bits each, which holds rings up to 2.4 GHz.

For ratio N the target count is T = 128 N / 3, which the band table compares in thirds of a count.
A band is eligible when its counts rise from tap to tap and the target lies inside the outer taps
by the drift margin m (TIMING, in 1/256 of the target):

    6 c_low <= N (256 - m)    and    N (256 + m) <= 6 c_high

Among eligible bands the one whose target lies nearest the middle tap wins, the distance being
measured as a fraction of the tap interval it falls in, |T - c_middle| / |c_outer - c_middle|,
from an eight-bit restoring division. A tie goes to the lower band. A ratio with no eligible band is
unavailable and sets cal_fail. The band table also records whether the target lies above the middle
tap, which names the tap at or below the predicted voltage for a preset.

## Trim

The trim holds Icp x Kvco / N at the design centre of 16.15 uA x 550 MHz/V / 12. The plan's centre
is 21 uA, but the detector's charge rises about 1.3 times faster with the offset than its pulses
near its zero (blocks bench, detector transfer, 1.26 to 1.31 over the corners), so the loop sees
1.3 x Icp and the centre in pump current is 21 / 1.3 uA.

Kvco is the slope at the target of the parabola through the chosen band's three counts. With
S_low = 2 (c_middle - c_low) and S_high = 2 (c_high - c_middle), each a half window's count scaled
to the whole window of 0.377 vdd, and q the target's place in its half window from the middle tap
(the band choice's quotient over 256),

    S = (S_low + S_high) / 2 + (S_high - S_low) q    above the middle tap
    S = (S_low + S_high) / 2 - (S_high - S_low) q    below it

held within half and twice c_high - c_low. The band table forms (c_high - 2 c_middle + c_low) q by
shift and add over the quotient's eight bits. The bands bend both ways, most at fast, where band 0
steepens toward its top and band 1 flattens above its middle tap, so the slope between the outer
taps missed the gain at lock by 0.70 to 1.54 times and a half window's slope by 0.65 to 1.20; the
parabola gives 0.79 to 1.20 (blocks bench runs of the three corners on the extracted ring, the
gain at lock against each estimate). Then

    Kvco = S x (6 x 50 MHz / 256) / (0.377 x 1.2 V) = 2.590 MHz/V per count
    Icp  = 16.15 uA x 550 MHz/V x N / (12 x Kvco) = 285.8 uA x N / S

The tap span and the pump's reference current both scale with vdd, so vdd cancels from the loop
gain and the nominal 1.2 V is used. The trim assumes a design scale of (35/100)(12 + 3 k) uA for
code k, 4.2 to 20 uA, a range of 4.75 : 1, because the loop's gain over N at lock spans about 4.5 : 1 over the ratios
and the three corners (blocks bench: 41 to 185 MHz/V per unit of N), against the 2.9 : 1 of the
plan's (12 + 1.5 k) uA. The pump's current lies below that scale at typ and slow, most at high
codes and at ss, 1.14 V, -40 C, and up to 11 % above it at fast's lowest codes (shoclk design,
section Pump). The code is rounded to the nearest step: code k is taken when Icp lies
above the midpoint (35/100)(10.5 + 3 k) uA, that is when

    2 (7 + 2 k) S <= 1089 N

with 1089 = 2 x 544.4. The band table steps k from 1 to 15 with an accumulator of (7 + 2 k) S, so
it needs no multiplier, and the code saturates at 0 and 15. At 600 MHz in a band of 960 MHz/V,
S = 370 and the code is 5, which gives 9.45 uA.

## Ratio change

A CTRL write with a new legal ratio sets a pending flag in pclk at the write's clock edge. From
that edge clk_en and the lock pin are low, STATUS reads lock 0 and busy 1, and the flag holds them
until the sequencer's answer comes back in the status word, which then already shows the
sequencer busy. Loss of lock is not checked again until the new lock.

Within the band the sequencer sets the ratio and the trim, toggles load one reference cycle later,
and holds the bus until the synchronised fb count has advanced by five edges (128 reference
cycles at most), which covers the divider's three fb periods and the synchroniser's lag. The loop
then slews with the pump on.

Across bands the pump goes off and the detector and divider are held in rst, which also lets the
divider take the ratio bus directly. For a lower band the band switches first, and the preset then
goes on at the tap at or below the predicted voltage for 25 reference cycles (0.5 us). For a higher
or equal band the preset goes on first with the old band, and the band switches after 25 cycles
and settles for 4. The ratio and trim are set with the preset. rst falls, the pump comes on and
the preset goes off together on one reference edge, so the ring approaches the target from below.
The same sequence follows the search and every return from a loss of reference.

A ratio that the search found unavailable puts the sequencer in HOLD with the loop open, rst high,
clk_en low and ratio_unavailable set. A later write of an available ratio or a start leaves HOLD.

## Lock and loss of lock

Lock is declared when win has been high for 64 consecutive reference cycles. clk_en and the lock
pin rise on that reference edge. STATUS shows lock a few cycles later, after the status crossing.

In lock, loss of lock is raised when win stays low for 16 consecutive reference cycles, or when
the fb count over a window of 256 reference cycles differs from 256 by two or more. The flag is
sticky in STATUS. The sequencer then turns the pump off, lowers clk_en and lock, and runs the whole
search again, because counts from power-up would pick the same band after drift. A new search also
follows when lock has not come within 1024 reference cycles (20.5 us) of a release.

## Loss of reference

Two paths act on a reference that stops. In the fb domain, four fb edges after the last reference
edge (two in the synchroniser and two counted) turn the pump off and raise rst at once, so that C1
moves little. This path is cleared whenever the pump is off, because during the search and the
presets the divider at 6 runs fb at up to four edges a reference cycle (band 3 at 1.1 GHz at the
fast corner).

In the pclk domain the watchdog counts pclk cycles since the last edge of ref/32. When the count
reaches the TIMING timeout it raises the reference-absent level and sets the sticky
loss-of-reference flag. While either path is active the lock pin is low. The timeout must exceed
16 reference periods by the synchroniser's lag, so at least 40 cycles at pclk 100 MHz. The default
of 256 flags a loss after 2.6 us at 100 MHz and 25.6 us at 10 MHz.

The sequencer is frozen while the reference is away, and the tile's clock runs on at the held
vctrl, slightly slow because dn was on last. When the reference returns, the sequencer sees either
path, holds rst, turns the pump off, and waits until both have been clear for 64 reference cycles
(1024 at most). An interrupted search or choice is started again from band 0. Otherwise the
sequencer presets the present ratio's band and acquires as after a change across bands.

## Override

OVERRIDE with its enable bit set drives band, trim, pre_en, pre_sel and cp_en from its fields,
for test. The sequencer keeps running and still drives ratio, load, rst and clk_en.

## Sequencer states

| Code | State | rst | cp_en | pre_en | clk_en | busy |
|---|---|---|---|---|---|---|
| 0 | OFF, enable low | 1 | 0 | 0 | 0 | 0 |
| 1 | POWER, bias wait | 1 | 0 | 0 | 0 | 0 |
| 2 | IDLE, waiting for start | 1 | 0 | 0 | 0 | 0 |
| 3 | SETTLE, preset settling in the search | 0 | 0 | 1 | 0 | 1 |
| 4 | COUNT, fb count in the search | 0 | 0 | 1 | 0 | 1 |
| 5 | CHOOSE, bands and trims | 1 | 0 | 1 | 0 | 1 |
| 6 | PRESET | 1 | 0 | 1 | 0 | 1 |
| 7 | SWITCH, band change | 1 | 0 | per order | 0 | 1 |
| 8 | LOAD, ratio change within the band | 0 | 1 | 0 | 0 | 1 |
| 9 | ACQUIRE | 0 | 1 | 0 | 0 | 1 |
| 10 | LOCKED | 0 | 1 | 0 | 1 | 0 |
| 11 | HOLD, ratio unavailable | 1 | 0 | 0 | 0 | 0 |
| 12 | REF_WAIT, reference returning | 1 | 0 | 0 | 0 | 1 |

## Registers

The register map, with every field, its access and its reset value, is in the shoclk datasheet,
section Registers.

## Timing constants

All are counts of reference cycles unless stated.

| Constant | Value | Time at 50 MHz |
|---|---|---|
| bias wait after enable | 256 | 5.12 us |
| preset settling before each search count | 50 | 1 us |
| search count window, and the loss-of-lock window | 256 | 5.12 us |
| whole search, 12 points | 3672 | 73.4 us |
| band and trim choice | at most about 400 | 8 us |
| preset before release | 25 | 0.5 us |
| settling after a switch to a higher band | 4 | 80 ns |
| load hold, after the toggle | 5 fb edges seen, at most 128 | |
| lock | 64 cycles of win high | 1.28 us |
| loss of lock by win | 16 cycles of win low | 0.32 us |
| loss of lock by counts | two or more edges off 256 | |
| lock timeout after a release or change | 1024 | 20.5 us |
| wait after the reference returns | 64 clear cycles, at most 1024 | 1.28 us |
| missing reference | 4 fb edges after the last reference edge | |
| reference timeout | TIMING, pclk cycles without an edge of ref/32 | |

## Flow

The controller goes through the kit's stock OpenROAD flow scripts for ihp-sg13g2 by one script,
`flow/run.sh` (`make flow`), with its settings in `flow/config.mk` and its constraints in
`flow/constraint.sdc`. The flow reads the SystemVerilog through slang, repairs at the slow and fast
Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) and stops after the detailed route and the final
stage; no GDS is made. `flow/timing.tcl` then times the routed block with the flow's extracted
parasitics at one corner at a time, with the derate, and counts the router's violations on the final
layout. The flow bench (`bench/flow.sh`, no corners) prints the worst of the two corners.

| Constraint | Value |
|---|---|
| pclk | 10 ns (100 MHz, the register block's fastest) |
| ref | 20 ns |
| fb | 3.73 ns, 1.2 times 1.34 GHz over the ratio 6 of the band search |
| derate | 0.95 early, 1.05 late, on cells and nets |
| uncertainty | 0.1 ns setup, 0.05 ns hold |
| ports | 30 % of their clock's period outside, from the mean clock arrival; rst and cp_en on fb, since the missing-reference detector drives them |
| crossings | every path between two clocks bounded by a period of the faster one, without the clocks' latencies, and no hold check; presetn into the ref and fb reset synchronisers within a pclk period |

The bounds hold every scheme of the crossing table above: a Gray-coded count lands within one period
of its source clock, and a level or a toggle reaches its synchroniser within a period of the faster
clock. No path between clocks is left untimed, and no clock group is declared.

| Figure | slow | fast |
|---|---|---|
| setup slack | 1.097 ns | 2.058 ns |
| hold slack | 0.285 ns | 0.086 ns |
| detailed-route violations | 0 | |
| cells without fill | 6285 | |
| standard-cell area | 88 661 um2 | |
| core area, die | 228 386 um2, 520 by 520 um | |

The figures are from the flow bench on commit 888e4b6; the flow took 311 s of CPU there, on one
thread because signoff sets OMP_NUM_THREADS to 1. The global router keeps back 0.9 of Metal2,
0.6 of Metal3 and 0.3 of Metal4 and Metal5, which moved the long routes up and took about 40 %
from the detailed router, and the metrics and IR-drop reports are skipped. The worst setup path runs through
the fb edge counter, and the worst hold path from the first to the second flop of a synchroniser on
ref. The floorplan is sparse, about 39 % of the core, because in hand runs of the flow on two cores
the detailed router took 10.2 minutes on a 400 um core filled to 57 % and 2.2 minutes on this one.

## Verification

The logic bench (`bench/logic.sh`, a command bench with no corners) builds the controller through
Verilator into the event-driven loop model, runs the cases below from the parameter files in
`tests/cases/logic/`, and prints `failures`, the number of failed checks. It also runs the reset
test in Icarus (`tests/logic/reset_test.sv`), which applies presetn with every clock running and
counts x or z bits on every output at 23 moments, from within reset through the band search
(`reset_unknowns`). `make lint-controller`, `make test-controller-reset` and
`make controller-bench` run the parts one at a time.

| Case | Checks |
|---|---|
| start_up_ratio6 to 12 | lock within 200 us of start, clk_en low until the first lock, 0.1% frequency, BANDS and TRIMS against the tuning table worked in floating point (trim within one code), no loss or cal_fail flag |
| fast_ring_search | ring 1.234 times faster, band 3 at 1.1 GHz at the high tap: band 3's high-tap count within two of the expected 939, lock at 12, no loss of reference |
| ratio_changes | all 42 changes between 6 and 12 in both directions: clk_en and lock low just after the write and in every cycle to the new lock, lock within 20 us, the ring within 0.1% in every cycle with clk_en high, no period after lock more than 2% short, no loss of lock; overshoot and shortest clk_vco period printed for each |
| status_after_write | pclk 100 MHz: STATUS read back to back after a ratio write, its data sampled 20 ns (two pclk cycles) after the write's, shows lock 0 and busy 1 |
| reference_loss_in_lock | reference stopped for 10 us: pump off and rst high within 0.2 us, lock low, loss of reference flagged with irq, C1 moves less than 100 mV, relock within 40 us, the flag and irq clear on a write of 1 |
| back_to_back_writes | ratio 7 and then 11 written before the first was taken: lock at 550 MHz with the divider at 11 |
| reference_loss_in_search | reference stopped for 10 us 30 us into the search: flagged, search repeated, lock at 12 with a correct table |
| drift_within_compliance | ring slowed to 0.7 times over 200 us on the pump as measured: lock held in every step, no loss of lock, band kept, vctrl below vdd - 0.1 V, 600 MHz |
| drift_beyond_band | the same drift with the source current cut to zero from 1.0 V and a 2% margin: loss of lock, new search, band 3 chosen, lock at 600 MHz |
| pclk_10mhz, pclk_25mhz, pclk_50mhz | pclk commensurate with ref: no loss of reference over 100 us of lock |
| uncovered_ratio | ring at 0.65 times: cal_fail and ratio_unavailable set, HOLD, not busy, clk_en and lock low; ratio 10 then locks |
| runaway | ring 1.6 times faster in lock: loss of lock, new search, lock at 600 MHz, table against the faster ring |
| bus | ratios 5 and 13 refused with pslverr and CTRL unchanged, writes to BANDS and to 0x1C refused, TIMING reads back |

Results of the model with the controller, from the logic bench run through `signoff sim` on the
parameter files in `tests/cases/logic/`, which are derived from the blocks bench's typical file
(schematic with wire estimates; every trim code and the pump's compliance from rail to rail):

| Figure | Value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| lock after start, every ratio | 79.4 to 80.1 us |
| lock flag after a ratio change | 2.3 to 3.1 us |
| worst frequency error in a cycle with clk_en high after a change | 50 ppm |
| C1 movement during a 10 us reference loss in lock | -61 mV |
| relock after the reference returns | 4.4 us |
| vctrl holding 600 MHz after the drift to 0.7 times on the measured pump | 1.009 V |
| largest overshoot above the higher frequency, clock gated | 3.1% (9 to 12) |
| bench CPU time | about 9 s, and about 40 s to build |

The planted fault `tests/faults/logic_lock_count.patch` declares lock after 6 cycles of win instead
of 64, and the ratio-change case then fails with the ring up to 0.15% off in cycles with clk_en high.
