# shoclk datasheet

shoclk is an integer-N clock synthesiser for the per-tile clock of an accelerator, in IHP SG13G2
on a 1.2 V supply. It multiplies a 50 MHz reference by 6 to 12, giving 300 to 600 MHz in 50 MHz
steps, and drives a 200 fF tile clock tree. The oscillator is a three-stage ring of current-starved
Schmitt-trigger inverters, tuned by the control voltage through a V-to-I converter and mirrors,
with four current bands for the coarse range. A synthesisable controller measures the bands at
start-up, picks a band and a pump-current trim for every ratio so that the loop bandwidth stays
put, presets the loop on every ratio change, gates the tile's clock until lock and reports lock,
loss of lock and loss of reference to the tile's power manager through an APB3 register block.

```
               +-------+ up, dn  +--------------+ vctrl   +--------------+ clk_vco  +--------+
 ref 50 MHz -->| pfd   |-------->| cp: pump,    |---+---->| vco: V-to-I, |----+---->| clkbuf |--> clk
           +-->|   win |-+       | trim, preset |   |     | bands, ring  |    |     | clk_en |   to the tile
           |   +-------+ |       +--------------+   +-- lpf: R1, C1, C2     |     +--------+
           |  fb         |   win        ^                       ^             |
           +---| div 6 to 12 |<---------|-----------------------|-------------+
               +-------------+          |                       |
                     ^ ratio, load, rst | trim, cp_en, pre_en,  | band, pd
                     |                  | pre_sel               |
               +-----+------------------+-----------------------+----------------+
 APB3 <------->| shoclk_ctrl: registers, sequencer, band search, trim, lock,     |--> lock, irq
 pclk, presetn |              loss-of-reference watchdog                         |
               +-----------------------------------------------------------------+
```

The IP comes as two parts that are placed side by side: the analog core (`spice/shoclk_core.sp`,
with the ring cell drawn in `layout/`) and the controller shoclk_ctrl (`rtl/`, through the stock
OpenROAD flow in `flow/`). The control bus between them is wired as listed below. `doc/design.md`
describes the circuits and `doc/controller.md` the controller.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.2 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | C |
| reference frequency | | 50 | | MHz |
| output frequency, N x 50 MHz | 300 | | 600 | MHz |
| ratio N | 6 | | 12 | |
| APB clock pclk | 10 | | 100 | MHz |
| load on clk | | 200 | | fF |

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst-case passives) and fast
(ff, 1.26 V, -40 C, best-case passives). The rows that name a crossing are also run at ss, 1.14 V,
-40 C or ff, 1.14 V, 125 C.

## Pins

| Pin | Direction | Width | Domain | Function |
|---|---|---|---|---|
| vdd, vss | supply | 1 each | | 1.2 V supply and ground of both parts |
| ref | in | 1 | ref | 50 MHz reference, to the core and the controller |
| clk | out | 1 | clk_vco | tile clock, held low while clk_en is low |
| pclk | in | 1 | pclk | APB clock |
| presetn | in | 1 | pclk | APB reset, active low, asserted asynchronously; it also resets the ref and fb domains through reset synchronisers |
| psel, penable, pwrite | in | 1 each | pclk | APB3 |
| paddr | in | 6 | pclk | byte address |
| pwdata | in | 32 | pclk | write data |
| prdata | out | 32 | pclk | read data, 0 at an unused address |
| pready | out | 1 | pclk | always 1 |
| pslverr | out | 1 | pclk | illegal ratio, write to a read-only register, unused or unaligned address |
| lock | out | 1 | ref | lock flag |
| irq | out | 1 | pclk | interrupt, level, from the enables in CTRL |

The control bus between the controller and the core:

| Signal | From | Width | Function |
|---|---|---|---|
| band | controller | 2 | oscillator band |
| trim | controller | 4 | pump trim, on the design scale (35/100)(12 + 3 trim) uA; the pump's current lies below it at typ and slow, most at high codes and at ss, 1.14 V, -40 C, and up to 11 % above it at fast's lowest codes |
| ratio | controller | 4 | divider ratio |
| load | controller | 1 | divider load toggle |
| cp_en | controller | 1 | pump on |
| pre_en | controller | 1 | preset switches on |
| pre_sel | controller | 2 | preset tap: 0 low (0.29 vdd), 1 middle (0.48 vdd), 2 high (0.667 vdd) |
| rst | controller | 1 | holds the detector and the divider |
| clk_en | controller | 1 | tile clock gate |
| pd | controller | 1 | analog power-down |
| fb | core | 1 | divided clock |
| win | core | 1 | detector's phase window |

## Registers

Registers are 32 bits wide at byte addresses. Bits not listed read 0 and ignore writes. An access
to 0x1C to 0x3C or to an address that is not a multiple of four answers pslverr and reads 0.

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable. While 0, pd is high and the loop is held. | RW | 0 |
| | | 1 | start. Writing 1 with enable 1 requests a band search; reads 0. | W | 0 |
| | | 7:4 | ratio, 6 to 12. A write of another value answers pslverr and changes no bit of CTRL. | RW | 12 |
| | | 8 | irq on lock | RW | 0 |
| | | 9 | irq on loss of lock | RW | 0 |
| | | 10 | irq on loss of reference | RW | 0 |
| | | 11 | irq on cal_fail | RW | 0 |
| 0x04 | STATUS | 0 | lock | R | 0 |
| | | 1 | loss of lock, sticky, write 1 to clear | R/W1C | 0 |
| | | 2 | loss of reference, sticky, write 1 to clear | R/W1C | 0 |
| | | 3 | busy: search, ratio change or reacquisition, set from the clock edge of a start or ratio write | R | 0 |
| | | 4 | cal_fail: some ratio unavailable after the last search | R | 0 |
| | | 5 | ratio_unavailable: the sequencer's ratio is unavailable | R | 0 |
| | | 11:8 | sequencer state code (`doc/controller.md`, section Sequencer states) | R | 0 |
| 0x08 | BANDS | 3i+1:3i | band chosen for ratio 6+i, i = 0 to 6 | R | 0 |
| | | 3i+2 | ratio 6+i available | R | 0 |
| 0x0C | TRIMS | 4i+3:4i | trim code for ratio 6+i | R | 0 |
| 0x10 | COUNTS | 15:0 | last search count, fb edges over 256 reference cycles with the divider at 6 (bits 15:11 read 0) | R | 0 |
| | | 17:16 | band of that count | R | 0 |
| | | 19:18 | tap of that count | R | 0 |
| 0x14 | TIMING | 7:0 | drift margin in 1/256 of the target frequency, taken with each start or ratio request (13 is 5.1%) | RW | 13 |
| | | 23:8 | reference timeout in pclk cycles | RW | 256 |
| 0x18 | OVERRIDE | 0 | override enable | RW | 0 |
| | | 2:1 | band | RW | 0 |
| | | 6:3 | trim | RW | 0 |
| | | 7 | pre_en | RW | 0 |
| | | 9:8 | pre_sel | RW | 0 |
| | | 10 | cp_en | RW | 0 |

irq is high while any enabled condition holds: lock, a sticky loss of lock, a sticky loss of
reference, or cal_fail. Writes to STATUS change only the two sticky bits, and a set in the same
cycle as a clear wins. OVERRIDE is for test: with its enable set it drives band, trim, pre_en,
pre_sel and cp_en from its fields while the sequencer keeps driving ratio, load, rst and clk_en.

## Operating sequences

Power-up. After presetn, write TIMING if the defaults do not suit (the reference timeout must
exceed 16 reference periods by the synchroniser's lag, at least 40 cycles at pclk 100 MHz), then
CTRL with enable. pd falls at once, and the sequencer waits 256 reference cycles (5.12 us) for the
bias and idles in state 2.

Calibration. Write CTRL with enable, start and the ratio wanted. The controller measures every
band at its three taps (73.4 us), chooses a band and a trim for every ratio (at most about 8 us),
presets the loop for the ratio in CTRL and acquires. clk_en and the lock pin rise together on the
first lock, about 80 us after the start (logic bench on the model). BANDS and TRIMS then hold the
table. A ratio that no band holds with the drift margin inside is marked unavailable and sets
cal_fail; asking for it puts the sequencer in HOLD (state 11) with ratio_unavailable set and the
tile's clock stopped.

Frequency change. Write CTRL with enable and the new ratio. clk_en and lock fall in the write's
pclk cycle and busy reads 1 from then on, so the tile never sees a clock between frequencies.
Within a band the divider takes the new ratio and the loop slews; across bands the loop is preset
to a tap of the new band first. Lock is declared after 64 reference cycles with the phase inside
the window. The relock rows below give the time to 0.1% of frequency.

Loss of reference. Two paths act. Four fb edges after the last reference edge the pump turns off
and the divider is held, so C1 keeps the frequency; the tile's clock runs on, slightly slow. After
TIMING's timeout without an edge of ref/32 the watchdog sets the sticky loss-of-reference flag.
While either path is active lock is low. When the reference returns the controller waits for 64
clear reference cycles, presets the present ratio's band and reacquires; software clears the flag
by writing 1.

Loss of lock. In lock, 16 reference cycles with the phase outside the window, or an fb count over
256 reference cycles that is two or more off, set the sticky loss-of-lock flag, stop the tile's
clock and start a new search, which then presets and reacquires as after a start.

The bring-up code in `firmware/` runs these sequences through the registers and is tested against
the loop model; `doc/firmware.md` describes it.

## Electrical characteristics

<!-- characteristics start -->

Generated by doc/datasheet_table.sh from values.csv and table.md of `.ci/run on a clean clone of commit 11c6bfb, two cores`; do not edit by hand.
Minimum and maximum are over the typical, slow and fast corners and, where a row names one, its crossing; typical is the typical corner, a range where the row has several values there (ratios, taps or bands). A source of schematic, ring extracted is a bench with the ring cell extracted from its layout and every other block on its schematic with wire estimates; model rows come from the loop model on block parameters measured in the same run at the same corner. Random jitter and phase noise are estimates from simulated sensitivities and device noise.

**Phase error, jitter and spur**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | 13.54 | 13.54 | 13.54 | ps | at most 100 | schematic, ring extracted | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | 12.72 | 13.54 | 32.22 | ps | at most 100 | schematic, ring extracted | met on the schematic |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | 9.495 | 11.43 | 12.1 | ps | at most 15 | model estimate | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | 9.495 | 11.43 | 12.1 | ps | at most 12 | model estimate | missed on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | -143.8 | -142.1 | -140.9 | dBc/Hz | at most -140 | estimate from the ring extracted | met on the schematic (stretch) |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | -91.36 | -91.36 to -75.49 | -75.49 | dBc | at most -35 | schematic, ring extracted | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | 0.07041 |  | 48.02 | ps | at most 100 | schematic, ring extracted | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | -0.001996 | -1.064e-05 | -1.064e-05 | % | -0.1 to 0.1 | schematic, ring extracted | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | 0 | 0 | 0 |  | at most 0 | schematic, ring extracted | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch, ff, 1.14 V, 125 C | 0.2933 |  | 42.74 | ps | at most 100 | schematic, ring extracted | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch, ff, 1.26 V, 125 C | 0.146 |  | 43.04 | ps | at most 100 | schematic, ring extracted | met on the schematic |

**Frequency range**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at the low tap (0.29 vdd) | 201 | 208.5 | 219.9 | MHz | at most 300 | ring extracted | met on the schematic |
| Highest band at the high tap (0.667 vdd) | 706.4 | 890.2 | 1088 | MHz | at least 600 | ring extracted | met on the schematic |
| Overlap of adjacent bands between the low and high taps | 19.39 | 24.84 to 29.48 | 37.34 | % | at least 10 | ring extracted | met on the schematic |
| Largest change of a band's frequency at the middle tap from -40 to 125 C at the corner's supply, printed and not judged | 15.58 |  | 20.64 | % |  | ring extracted | measured on the schematic (stretch) |
| Lowest band at the low tap, ff, 1.14 V, 125 C | 250.3 |  | 250.3 | MHz | at most 300 | ring extracted | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | 25.58 |  | 31.7 | % | at least 10 | ring extracted | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | 708.7 |  | 708.7 | MHz | at least 600 | ring extracted | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | 20.5 |  | 23.25 | % | at least 10 | ring extracted | met on the schematic |
| Ratios 6 to 12 that no band holds the controller's drift margin inside, low and high taps | 0 | 0 | 0 |  | at most 0 | ring extracted | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ff, 1.14 V, 125 C | 0 |  | 0 |  | at most 0 | ring extracted | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ss, 1.14 V, -40 C | 0 |  | 0 |  | at most 0 | ring extracted | met on the schematic |

**Loop dynamics**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Model against transistors on the response to a phase and frequency step | 1.283 | 3.645 | 7.307 | % | at most 20 | model against schematic | met on the schematic |
| Loop bandwidth after trim, every ratio (model) | 1.504 | 1.677 to 1.852 | 1.853 | MHz | 1.5 to 3 | model | met on the schematic |
| Phase margin after trim, every ratio (model) | 60.3 | 61.88 to 62.21 | 62.4 | deg | at least 55 | model | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | 1.827 | 1.837 | 1.887 | us | at most 4 | model | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | 2.132 | 2.248 | 2.513 | us | at most 10 | model | met on the schematic |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | 1.92 | 1.92 | 2.13 | ps | at most 5 | schematic, ring extracted | met on the schematic |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, lock run on transistors | 1.205 | 3.249 | 3.249 | ps | at most 5 | schematic, ring extracted | met on the schematic |
| Oscillator gain at the lock point of every ratio, in the band the controller chooses (tuning table) | 374.6 | 477.9 to 686.4 | 744.1 | MHz/V | at most 800 | ring extracted | met on the schematic |

**Power and start-up**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Power at 600 MHz in lock, whole loop on transistors | 3.708 | 3.708 | 3.708 | mW | at most 9 | schematic, ring extracted | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | 4.176 | 5.253 | 5.857 | ns | at most 20 | ring extracted | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone, ss, 1.14 V, -40 C | 8.057 |  | 8.057 | ns | at most 20 | ring extracted | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | 7.999 | 8.032 | 8.444 | us | at most 10 | schematic | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | 0.01038 | 0.01397 | 0.02034 | us | at most 1 | schematic | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | 9.305 | 10.11 | 12.36 | uA | 5 to 20 | schematic | met on the schematic |

**Detector and divider**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Lock window low with fb 2 ns late, as a fraction of vdd | 6.184e-07 | 9.489e-07 | 2.736e-06 |  | at most 0.1 | schematic | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | 3.261e-07 | 5.014e-07 | 1.987e-06 |  | at most 0.1 | schematic | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | 1 | 1 | 1 |  | at least 0.9 | schematic | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | 116.8 | 166.3 | 227.2 | ps | at least 100 | schematic | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | 116.8 | 166.3 | 227.2 | ps | at least 100 | schematic | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | 0 | 0 | 0 |  | at most 0 | schematic, ring extracted | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | 0 |  | 0 |  | at most 0 | schematic, ring extracted | met on the schematic |
| Phase margin of the pump's dummy-node buffer at every tap, trims 0 and 15 | 72.66 | 76.7 | 79 | deg | at least 60 | schematic | met on the schematic |

**Controller**

| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Failed cases of the controller's self-checking bench | 0 | 0 | 0 |  | at most 0 | controller on the model | met |
| Unknown outputs after reset in Icarus | 0 | 0 | 0 |  | at most 0 | controller in Icarus | met |
| Worst setup slack of the routed controller, slow and fast corners | 1.097 | 1.097 | 1.097 | ns | at least 0 | routed controller | met |
| Worst hold slack of the routed controller, slow and fast corners | 0.086 | 0.086 | 0.086 | ns | at least 0 | routed controller | met |
| Detailed-route violations of the controller | 0 | 0 | 0 |  | at most 0 | routed controller | met |

<!-- characteristics end -->

## Typical plots

![Tuning curves at the typical corner](plots/tuning_curves.png)

Tuning curves of the four bands at the typical corner, ring extracted, with the ring loaded as in
the loop; dashed, the schematic. From hand runs of the blocks bench at commit 40af702, extracted
and on the schematic.

![Lock transient at the typical corner](plots/lock_typical.png)

The whole loop on transistors at the typical corner, the ring extracted, from the preset tap that
the controller chooses (band 2's low tap, about 21 % slow) with the 1 ns phase step: control
voltages, t_fb - t_ref at each reference edge, and the last 20 cycles (`make lock-acquire` on
commit 4fe8c69). It peaks at 12.89 ns 121 ns after release, settles within 2.5 ps of drift at
2.6 us after release and holds 8.3 ps, with a held error of 9.9 ps over its last 20 cycles.

![Phase noise by source at the fast corner](plots/phase_noise.png)

Phase noise of the locked loop at 600 MHz by source at the fast corner, an estimate from the ring's
impulse sensitivity function and the devices' noise, through the loop model. Two-core CI run of
commit 40af702.

![The drawn ring cell](plots/ring_layout.png)

The ring cell shoclk_ring, 360.1 by 39.6 um, drawn by `layout/shoclk_ring.py` (`make layout-plot`).

## Rows not met

Every binding row of the specification is met at the three sign-off corners in the two-core CI
run of commit 11c6bfb; the stretch goal for jitter is missed at fast, 12.10 ps against 12 (a model
estimate, same run). The loop bandwidth after trim holds its 1.5 MHz with 0.3 % to spare at fast,
ratio 8, 1.5038 MHz in the same run (bandwidth_scale in `signoff/pending`).

CI runs the blocks and loop benches at those corners alone. At ss, 1.14 V, -40 C the bandwidth
after trim fails: it falls below 1.5 MHz at every ratio, 1.11 to 1.25 MHz (model, hand run of
commit 7c8321e), because the pump's sinks leave saturation under their cascode there and its
current falls well below the trim's design scale at the codes chosen. At that crossing the lock
run also slides after release and the model's step from the low tap slips a cycle (hand runs of
commit fc891cd). At ff, 1.14 and 1.26 V, 125 C the static phase error is a row of CI's. At ff,
1.14 V, 125 C every loop and blocks row was met in hand runs of commit fc891cd, before the pump's
rework (`doc/crossings.md`).
`signoff/pending` lists every open item with its figures.

## Known departures

| Departure | Figure | Source |
|---|---|---|
| The oscillator's frequency moves with the supply at fixed vctrl, so supply ripple above the loop bandwidth reaches the clock as phase; the converter's fixed part is a threshold and the starving current changes by 5 %/V at typical, so the pushing is the ring's own delay against vdd: with the converter on a supply of its own the ring alone gives 83, 442 and -322 MHz/V | 96 MHz/V at typical, 469 at slow, -353 at fast, at the lock point of ratio 12, plus and minus 30 mV | blocks bench, two-core CI run of commit bbe4dfe; the split from hand decks at commit 40af702 |
| The oscillator's noise is above the plan's budget of -95 dBc/Hz at 1 MHz, the converter the largest share; a filter on the fixed part's reference and mirrors at a lower gm / I were sized and not adopted, and the budget is out of reach with four bands | -91.1 dBc/Hz at typical, -92.4 at slow, -90.6 at fast (estimates); the converter 6.9 to 8.4 ps of the jitter | blocks bench, two-core CI run of commit bbe4dfe |
| A reference dropout shorter than the watchdog's timeout during a search count can change the table without a flag | a 1 us stop during band 2's count turned the trims of ratios 9 to 12 from 13, 11, 9, 8 into 6, 5, 4, 3 | design review, controller part, V6 (model) |
| clk_en reaches the kit's latch clock gate without a synchroniser on clk_vco, so a lock or a ratio write can leave a runt pulse on clk | | design review, controller part, V7 |
| Lock survives a divider that stops for up to 5.1 us | vctrl can run to the rail, 758 MHz in band 2 at typical | design review, controller part, V8 (model) |
| An acquisition that cannot lock retries without a flag | | design review, controller part, V9 (model) |
| A reference stop in lock shorter than the timeout holds the divider from the fb domain, which cannot then clear it, and can end in cal_fail on a good part | a 1 us stop | design review, plan as amended, Q4 |
