# shoclk

shoclk is an integer-N clock synthesiser for the per-tile clock of an accelerator in IHP SG13G2.
It multiplies a 50 MHz reference by 6 to 12, giving 300 to 600 MHz in 50 MHz steps, from a
1.2 V supply over -40 to 125 C. The oscillator runs at the output frequency. It is a three-stage
ring of current-starved Schmitt-trigger inverters whose starving currents come from the control
voltage through a V-to-I converter and mirrors, with four current bands for the coarse range,
switched at the gates of the converter's legs. The ring and its starving mirrors are drawn by a
KLayout script from the kit's PCells, and every bench simulates that cell extracted from its
layout with the kit's gate-overlap allowance kept.

```
          +-------+ up, dn  +-----------------+ vctrl  +-------------------+ clk_vco  +--------+
 ref ---->| pfd   |-------->| cp: pump,       |---+--->| vco: V-to-I,      |----+---->| clkbuf |--> clk
     +--->|   win |--+      | replica, trim,  |   |    | mirrors, bands,   |    |     | clk_en |   200 fF
     |    +-------+  |      | preset ladder   |-+ | vc1| Schmitt ring      |    |     +--------+
     |       ^ rst   |      +-----------------+ | |    +-------------------+    |
     |  fb +---------+---+        ^ trim, cp_en +-+-- lpf: R1, C1, C2         |
     +-----| div 6 to 12 |<-------|--------------------------------------------+
           | TSPC, rst   |<-- controller: band, trim, ratio, load, cp_en, pre_en, pre_sel, rst, clk_en, pd
           +-------------+
     bias: constant-gm, keep-alive current for the ring and bias for the pump's amplifiers
```

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the kit's sg13_lv
transistors, rppd resistors and cap_cmim capacitors. `spice/shoclk_core.sp` joins them, and the
oscillator is two leaf cells there: the converter (`spice/shoclk_vtoi.sp`) and the drawn ring
(`spice/shoclk_ring.sp`, `layout/shoclk_ring.py`).
`doc/design.md` describes the circuits and where they depart from the plan, `doc/design_review.rst`
keeps the review findings with the run that covers each, and `doc/failures/` has a note for every
design failure met on the way.

## Results

<!-- results start -->

Made by doc/results_table.sh from the spec table of `.ci/run on a clean clone of commit 11c6bfb, two cores (taskset -c 0,1)`. Every bench simulates the ring cell shoclk_ring extracted from its drawn layout (Magic, capacitance only, with the kit's gate-overlap allowance kept and parallel fingers merged) and the other blocks on their schematics with wire estimates; signoff's status reads 'on the schematic' for both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 13.536 | ps | typ | 13.536 | 13.536 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 32.222 | ps | slow | 12.716 | 32.222 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 7.3071 | % | fast | 1.283 | 7.3071 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 3.7084 | mW | typ | 3.7084 | 3.7084 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 | 1.097 | ns | typ | 1.097 | 1.097 | met |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 | 0.086 | ns | typ | 0.086 | 0.086 | met |
| Detailed-route violations of the controller | at most 0 | 0 |  | typ | 0 | 0 | met |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 12.099 | ps | fast | 9.4946 | 12.099 | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 12.099 | ps | fast | 9.4946 | 12.099 | missed on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -140.92 | dBc/Hz | fast | -143.81 | -140.92 | met on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.5038 | MHz | fast | 1.5038 | 1.8531 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 60.3 | deg | fast | 60.3 | 62.398 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 1.8875 | us | slow | 1.8275 | 1.8875 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.5125 | us | slow | 2.1325 | 2.5125 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 | 219.86 | MHz | slow | 201.01 | 219.86 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 706.41 | MHz | slow | 706.41 | 1087.9 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 19.387 | % | slow | 19.387 | 37.343 | met on the schematic |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -75.493 | dBc | typ | -91.36 | -75.493 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 | 48.023 | ps | slow sample 3 | 0.070409 | 48.023 | met on the schematic |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 2.1299 | ps | slow | 1.9198 | 2.1299 | met on the schematic |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, lock run on transistors | at most 5 | 3.2489 | ps | typ | 1.2055 | 3.2489 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.0019956 | % | slow | -0.0019956 | -1.0639e-05 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Oscillator gain at the lock point of every ratio, in the band the controller chooses (tuning table) | at most 800 | 744.12 | MHz/V | fast | 374.61 | 744.12 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.736e-06 |  | slow | 6.1844e-07 | 2.736e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9868e-06 |  | slow | 3.2613e-07 | 1.9868e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 116.8 | ps | fast | 116.8 | 227.2 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 116.8 | ps | fast | 116.8 | 227.2 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Largest change of a band's frequency at the middle tap from -40 to 125 C at the corner's supply, printed and not judged | no limit | 20.643 | % | slow | 15.583 | 20.643 | measured on the schematic (stretch) |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 250.3 | MHz | fast temp=125 vdd=1.14 | 250.3 | 250.3 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 25.581 | % | fast temp=125 vdd=1.14 | 25.581 | 31.702 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 708.68 | MHz | slow temp=-40 | 708.68 | 708.68 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 20.501 | % | slow temp=-40 | 20.501 | 23.248 | met on the schematic |
| Ratios 6 to 12 that no band holds the controller's drift margin inside, low and high taps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ff, 1.14 V, 125 C | at most 0 | 0 |  | fast temp=125 vdd=1.14 | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch, ff, 1.14 V, 125 C | at most 100 | 42.74 | ps | fast temp=125 vdd=1.14 sample 6 | 0.29326 | 42.74 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch, ff, 1.26 V, 125 C | at most 100 | 43.044 | ps | fast temp=125 vdd=1.26 sample 6 | 0.14601 | 43.044 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 | 5.857 | ns | slow | 4.176 | 5.857 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone, ss, 1.14 V, -40 C | at most 20 | 8.057 | ns | slow temp=-40 | 8.057 | 8.057 | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |
| Phase margin of the pump's dummy-node buffer at every tap, trims 0 and 15 | at least 60 | 72.658 | deg | fast | 72.658 | 78.997 | met on the schematic |
| Overlap of adjacent bands between the low and high taps, typical corner | at least 10 | 24.844 | % | typ | 24.844 | 29.48 | met on the schematic |
| Loop bandwidth after trim, every ratio (model, blocks without noise records), typical corner | at least 1.5, at most 3 | 1.6769 | MHz | typ | 1.6769 | 1.8525 | met on the schematic |

<!-- results end -->

The loop bench makes the specification's two runs at each corner, because the whole deck on
transistors took 37 to 42 CPU-minutes a corner on the schematic, before the ring was drawn
(failure note "Whole loop on transistors over its CPU budget"). It first measures the blocks and
takes the band, trim and preset tap that the controller chooses for ratio 12 from them. The lock
run puts every block on transistors, the ring extracted, on gear at a 10 ps step (failure note
"Lock run's ring periods jumped under a 33 ps step"). A source holds vctrl and vc1 at the lock
voltage on the model's curve; from 200 ns the run compares two windows of 24 ring cycles every
40 ns until they agree within 1e-5, moves the held voltage along the curve's gain, checks the
next window and corrects again until the ring lies within 0.02 mV of its lock voltage, then
opens the hold, lets the detector and divider go, and places the first reference edge so that fb
leads by 40 ps more than the static error that the model gives at that voltage and trim, or by
35 ps where that is less, since the run can't write an edge into its past. It runs 27 reference
cycles from release and gives the held error, its own settle drift (row lock_run_settled), the
output clock, the power and the sign of the first correction, and tells the approach from the
settled state: the mean over the last 10 cycles, the cycles until the error stays within 5 ps of
it, and the largest distance before then. The
settling run keeps bias, detector, pump and filter on transistors with the oscillator and divider
behavioural (XSPICE, on the model's curve). It starts from the controller's preset, the ladder
holding vctrl and vc1 on the chosen tap, releases on a reference edge with every later edge
1 ns late, and runs until its settle drift stays within 2.5 ps; it gives the settling figure and
the model's comparison on that frequency and phase step. No preset, voltage or edge time is
held in the bench. The figures below are from the two-core CI run of commit 11c6bfb (`.ci/run` on a clean
clone on all eight cores of a quiet machine); the operating points converge with no node shunt.
The settling run powers its bias from the operating point, since the controller presets after a
band search with the bias long on.

| Corner | Band, trim, tap | Probe, preset, residual | Lock run: held_error_ps | Settled mean t_fb - t_ref | Own settle drift | Power | CPU | Settling run: settle_drift_ps | Peak, transistors and model | model_error_pct | Ends after release | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2, 9, low | 600.27 MHz, 0.52696 V, 0.004 mV | 13.5 ps | 9.4 ps | 3.25 ps | 3.71 mW | 1255 s | 1.92 ps | 13.15 ns at 141 ns, 12.68 ns at 141 ns | 3.6 % | 2.5 us | 189 s |
| slow | 3, 15, low | 600.03 MHz, 0.48836 V, 0.000 mV | 32.2 ps | -28.8 ps | 1.21 ps | 3.41 mW | 1179 s | 2.13 ps | 8.85 ns at 161 ns, 8.74 ns at 161 ns | 1.3 % | 3.5 us | 256 s |
| fast | 1, 7, middle | 599.75 MHz, 0.73483 V, 0.002 mV | 12.7 ps | 10.9 ps | 2.18 ps | 4.32 mW | 1233 s | 1.99 ps | 11.40 ns at 181 ns, 10.60 ns at 181 ns | 7.3 % | 2.3 us | 187 s |

Every row of the loop bench is met at the three sign-off corners. The lock runs start 43 to 63 ps
early and leave their approach within 5 to 9 cycles. The model holds the pump's source current that its
replica's Miller plate adds while vctrl moves, measured in the blocks bench from a 100 mV step
(failure note "Model missed the pump's replica current in long up pulses"); at typical the
transistors' peak is a flat top, so its time rests on a few picoseconds (compare_flat_peak in
`signoff/pending`). At release the preset's switches and the pump's enable put charge into the
filter, which the model does not hold; it starts from the filter as the settling run leaves it
before its first reference edge. These runs are noiseless, so they give no random jitter.

The model's figures come from the blocks bench at each corner in the same run:

| Figure | typ | slow | fast |
|---|---|---|---|
| Bandwidth, ratios 6 to 12 | 1.68 to 1.85 MHz | 1.73 to 1.85 MHz | 1.50 to 1.80 MHz |
| Phase margin, ratios 6 to 12 | 61.9 to 62.2 deg | 61.8 to 62.4 deg | 60.3 to 60.7 deg |
| Trim codes, ratios 6 to 12 | 5 to 9 | 7 to 15 | 4 to 7 |

The bandwidth fell by about a fifth with the detector's rework, whose charge now rises with its
pulses where it rose about 1.3 times faster, and at fast ratio 8 lies 0.3 % above the row's
1.5 MHz, 1.5038 MHz (bandwidth_scale in `signoff/pending`).

The trim takes Kvco from the parabola through the chosen band's three taps at the target, and
assumes the design scale (35/100)(12 + 3 k) uA for the pump's code k (shoclk controller, section
Trim). The pump's current lies below that scale at typ and slow, most at high codes and at ss,
1.14 V, -40 C, and up to 11 % above it at fast's lowest codes (`doc/design.md`, section Pump).

![Lock transient at the typical corner](doc/plots/lock_typical.png)

The lock plot is the whole loop on transistors at typical, the ring extracted, from the
controller's preset with the 1 ns phase step (`make lock-acquire` on commit 4fe8c69, whose plot
step was rerun by hand once gnuplot was installed), made by `doc/plots/lock.sh` (gnuplot script
beside it). Its figures, as `bench/loop.sh --acquire` prints them:

| Acquisition at typical, whole loop on transistors | Figure |
|---|---|
| Preset | band 2, trim 9, low tap, about 21 % slow |
| First error, peak | 2.81 ns, 12.89 ns at 121 ns after release |
| Error within 100 ps for good | 1.58 us after release |
| Settle test met (drift within 2.5 ps) | 2.6 us after release |
| Held error, mean (static error), settle drift over the last 20 cycles | 9.9 ps, 8.3 ps, 1.19 ps |
| clk over the last 20 cycles, power | 600.0066 MHz, 3.71 mW |
| CPU | 3874 s of transient, one thread |

The settling run with its oscillator and divider behavioural peaks at 12.18 ns at 141 ns from
the same preset (loop bench at typical on commit fc891cd), within 6 % of the whole transistor
loop. The lock run's static error moves little with its step: the typical lock deck of commit
5c76c44 run again at a 2 ps step ended with a mean of 4.6 ps over its last 20 cycles against
7.5 ps at 10 ps, and a held error of 12.8 against 17.5 ps (5373 CPU-s, hand run).

## The oscillator and its drawn ring

The converter (`spice/shoclk_vtoi.sp`) turns vctrl into the starving currents through 3 kOhm and
two undegenerated pairs, with a fixed part from a second loop that holds five sevenths of a
weak-inversion NMOS threshold across 2.5 kOhm of the same rppd, so that the fixed part does not
follow vdd. Its output device carries 257 uA at the middle tap at typical, 26 % of it the fixed
part (DC run of the converter's schematic, hand run on commit 646be67, with its table in
`doc/design.md`). Four PMOS legs mirror it into nsum, switched at their gates, so that bands 0 to 3
take 1.0625, 1.5625, 2.25 and 2.9375 times that current, and each band tunes 1.8 to 1.95 : 1 in
current in the same runs. The tables of this section come from the two-core CI run of commit
bbe4dfe, whose figures are those of the run of commit 5314145 to the printed digit, where no other
run is named. The ring and its starving mirrors are the cell shoclk_ring, drawn by
`layout/shoclk_ring.py` in KLayout from the kit's PCells with every wire placed by the script and every size read from
`spice/shoclk_ring.sp`; `doc/layout.md` describes it. Each stage's starving devices are as wide
as the reference mirrors, so a stage carries all of nsum's current, and the Schmitt's feedback
devices are wide enough that the ring has one running mode; `make ring-ramp`, outside CI, shows
it on the extracted ring at both crossings with a current ramped up and down, within 1.04 % between
the two ways (`doc/design.md`). The cell is 360.1 by 39.6 um,
14274 um2, and `signoff/shoclk_ring.toml` (kind analog) holds it with no DRC error and an LVS
match of 36 devices and 7 ports in the same CI run, where the layout fault layout_hold_line (the
pd line ends at the first hold, a patch in `tests/faults/`) failed LVS as it should.

![The drawn ring cell shoclk_ring](doc/plots/ring_layout.png)

Every bench simulates this cell extracted from its layout: Magic's netlist, capacitance only,
with every transistor at pre_layout=1 so that the kit's gate-overlap allowance stays, and the
parallel fingers of each device merged into m copies of one finger (`make extracted`, given to
signoff by the cell's `extracted` key). Merging cuts 737 transistors to 36 and a ring-only run
from 31 to 4 CPU-seconds at the same frequency (hand runs at typical, 600 uA into nsum). Each band
at its taps, ring bench with settled records, same CI run:

| Band, tap | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| 0, low | 208.5 | 219.9 | 200.9 | 179.0 | 250.3 |
| 0, high | 428.7 | 391.8 | 452.0 | 336.7 | 515.8 |
| 1, low | 331.1 | 321.3 | 329.1 | 275.0 | 391.7 |
| 1, high | 593.9 | 510.1 | 675.1 | 467.1 | 693.5 |
| 2, low | 475.8 | 427.3 | 508.8 | 387.8 | 552.2 |
| 2, high | 757.8 | 624.2 | 903.6 | 600.5 | 861.1 |
| 3, low | 600.3 | 515.9 | 679.1 | 487.6 | 685.0 |
| 3, high | 890.1 | 706.4 | 1087.8 | 708.6 | 983.7 |
| keep-alive alone | 28.1 | 46.9 | 22.2 | 12.9 | 77.5 |
| first edge after pd falls, ns | 5.3 | 5.9 | 4.2 | 8.1 | 3.7 |
| least overlap margin over the 11.41 % the drift margin needs, points | 13.4 | 8.0 | 21.3 | 9.0 | 14.2 |

Frequencies are in MHz. With one running mode the ring's frequency follows its current closely
(failure note "Two ways of running at low current"), band 0 at the low tap lies below 280 MHz at
every condition and band 3 at the high tap above 640 MHz. The schematic figures below are of the
converter before its threshold fixed part: on the schematic the same bench gave
1.20 to 1.28 times these frequencies (band 0 at the low tap 216.6, 235.6, 217.3, 164.3 and 290.6
MHz and band 3 at the high tap 1151.5, 921.8, 1399.7, 894.6 and 1288.3 MHz in the order of the
table; hand runs of `signoff sim ... ring --schematic` on commit 2435a7d, whose circuits are those
of the CI run; there band 0 at the low tap at ff, 1.14 V, 125 C leaves one ratio without the drift
margin, and the rows are judged on the extraction). The gain at lock of every ratio is the row
gain_at_lock, at most 800 MHz/V (blocks bench, tuning table at the lock point, same CI run):

| Ratio | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ, MHz/V | 493 | 478 | 622 | 580 | 544 | 686 | 630 |
| slow, MHz/V | 398 | 375 | 445 | 406 | 486 | 431 | 470 |
| fast, MHz/V | 525 | 545 | 574 | 744 | 726 | 705 | 703 |

The blocks bench also prints, unjudged, the supply pushing at the lock point of ratio 12 with vctrl
held (the tuning deck's records at the corner's own vdd plus and minus 30 mV) and the change of the
legs' current into nsum with vdd at the operating point (same CI run):

| Figure | typ | slow | fast |
|---|---|---|---|
| Supply pushing, ratio 12 | 96 MHz/V | 469 MHz/V | -353 MHz/V |
| Starving current, and its change with vdd | 547 uA, 5.2 %/V | 602 uA, 9.4 %/V | 556 uA, -1.5 %/V |

The starving current moves by a few percent a volt at most, so nearly all of the pushing is the
ring's own delay against its supply. Hand decks of the same circuit, started the same way, with
the ring and the converter on supplies of their own split it (at each corner's lock voltage in the
CI run of commit 40af702, records of 120 ns whose last two 30 ns windows agree within 0.001 %):

| Supply stepped by 30 mV either way | typ | slow | fast |
|---|---|---|---|
| both, as the bench | 97.5 MHz/V | 463 MHz/V | -338 MHz/V |
| the ring alone | 83.4 MHz/V | 442 MHz/V | -322 MHz/V |
| the converter alone | 14.2 MHz/V | 20.7 MHz/V | -16.1 MHz/V |
| the ring's mean supply current, change | 122 %/V | 138 %/V | 101 %/V |

So the pushing is the ring's own at every corner, and the converter adds at most 21 MHz/V. At a fixed starving current a node that must slew further as vdd rises gives
about -1 / vdd, -476 MHz/V at fast (ff, 1.26 V, -40 C), near the -322 found there; at slow (ss,
1.14 V, 125 C), where the stack has least room, the ring's own pushing is +442 MHz/V, and what in
the stages turns it positive there is not split further by these runs.

The bench ring_drift runs every band at the middle tap at -40 and 125 C within one deck, at the
slow corner's supply (ss, 1.14 V) and the fast corner's (ff, 1.26 V), for the controller's drift
margin; each band's change from cold to hot is printed and not judged (row middle_drift, a stretch
row; hand runs of `signoff sim signoff/shoclk.toml ring_drift` on commit 9d46a14, and the same
figures in the two-core CI run of commit bbe4dfe):

| Band at the middle tap | ss, 1.14 V: -40 C, 125 C, drift | ff, 1.26 V: -40 C, 125 C, drift |
|---|---|---|
| 0 | 258.6, 312.0 MHz, 20.7 % | 319.3, 369.0 MHz, 15.6 % |
| 1 | 375.9, 423.6 MHz, 12.7 % | 508.7, 565.9 MHz, 11.2 % |
| 2 | 501.8, 536.1 MHz, 6.8 % | 725.3, 769.2 MHz, 6.1 % |
| 3 | 608.7, 626.3 MHz, 2.9 % | 906.9, 930.5 MHz, 2.6 % |

The drift exceeds the controller's margin of 5.08 % in bands 0 to 2, so a part calibrated at one
end of the range holds its band at the other through the loop's window between the taps; a drift
beyond that window ends in a new search.

![Tuning curves at the typical corner, extracted ring against its schematic](doc/plots/tuning_curves.png)

The jitter at 600 MHz is a model estimate from the impulse sensitivity function, taken from 40
kick phases, and .noise of each of stage 1's devices, each device's share formed on its own and
the devices added in power, integrated through the loop from 10 kHz to 25 MHz:

| Figure | typ | slow | fast |
|---|---|---|---|
| Jitter at 600 MHz (model estimate) | 10.3 ps | 8.7 ps | 10.3 ps |
| Of it: ring, converter, R1, pump (model estimate) | 5.4, 8.4, 2.4, 1.1 ps | 4.8, 6.9, 2.1, 1.0 ps | 5.6, 8.3, 2.2, 0.9 ps |
| Phase noise at 1 MHz (estimate) | -91.1 dBc/Hz | -92.4 dBc/Hz | -90.6 dBc/Hz |
| Figure of merit (estimate) | -142.1 dBc/Hz | -143.8 dBc/Hz | -140.9 dBc/Hz |
| Converter noise at vctrl, 1 MHz | 52.9 nV/sqrt(Hz) | 58.8 nV/sqrt(Hz) | 49.7 nV/sqrt(Hz) |
| Oscillator power at lock | 2.86 mW | 2.62 mW | 3.36 mW |

Figures from the same CI run; `doc/model.md` has the model's other figures.

![Phase noise by source at the fast corner, model estimate](doc/plots/phase_noise.png)

The plots come from `doc/plots/lock.sh`, `doc/plots/tuning.sh` and `doc/plots/phase_noise.sh`
(gnuplot scripts beside them): the lock and phase noise plots from the waveforms and parameter
files of the two-core CI run of commit 40af702, and the tuning curves from hand runs of
`signoff sim signoff/shoclk.toml blocks --corner typ`, extracted and with `--schematic`, on the
same commit. The tuning curves are the blocks bench's table, with the ring loaded as in the loop.

CI must pass on a clean clone restricted to two cores (`taskset -c 0,1`) within 60 minutes, so
that a machine of two cores at half this one's speed finishes within CI's 120. Such runs were
made with ../shared beside the clone, an empty HOME and `command time -v` around `.ci/run`:

| Commit | Wall | User CPU | Verdict of `signoff/shoclk.toml` | Tests |
|---|---|---|---|---|
| ca46689 | 71.1 min | 137.8 min | SIGNOFF OPEN, only pending rows unmet | 112 passed, 0 failed |
| dac2129 | 64.6 min | 123.2 min | SIGNOFF FAIL: the pump's preset run had a floating node and the spur row no value | 111 passed, 1 failed |
| 1564690 | 69.0 min | 131.4 min | SIGNOFF OPEN; run beside other simulations on the machine's other cores, which raised every bench's CPU, so it says nothing of the budget | 112 passed, 0 failed |
| 5314145 | 60.1 min | 115.9 min | SIGNOFF FAIL: KLU stopped the divider bench at the slow-cold crossing, and the filter fault no longer failed its row | 150 passed, 1 failed |
| e3d35d3 | 61.9 min | 119.4 min | SIGNOFF OPEN, only the pending static phase error unmet; SIGNOFF PASS for the drawn ring | 151 passed, 0 failed |
| 40af702 | 67.6 min | 130.7 min | SIGNOFF OPEN, only the pending static phase error unmet; SIGNOFF PASS for the drawn ring; run beside simulations on the other six cores, so it says nothing of the budget | 152 passed, 0 failed |
| bbe4dfe | 71.0 min | 136.9 min | SIGNOFF OPEN, only the pending static phase error unmet; SIGNOFF PASS for the drawn ring; quiet machine | 152 passed, 0 failed |
| 7597c1d | 68.8 min | 131.7 min | SIGNOFF OPEN, only the pending static phase error unmet; SIGNOFF PASS for the drawn ring; quiet machine, the figures those of bbe4dfe, with the ramp measurement's 14 tests added | 166 passed, 0 failed |
| 11c6bfb | 97.9 min | 188.3 min | SIGNOFF PASS; SIGNOFF PASS for the drawn ring; quiet machine, with the lock run's rework, the settling run, and the pump bench's high-tap sweeps and two fast-hot rows | 193 passed, 0 failed |

The lock run's rework, the settling run from the controller's preset (section on the loop) and
the pump bench's sweeps of trims 0 and 6 at the high tap, with their samples and the two fast-hot
rows, raised the CPU. The two-core run of commit 11c6bfb on a quiet machine took 97.9 minutes
and 188.3 CPU-minutes of user time, 37.9 minutes over the budget, ended SIGNOFF PASS for shoclk
and for the drawn ring, with the three faults and the layout fault caught, and 193 tests passed,
0 failed. Of its CPU the lock runs took 1179 to 1255 s a corner, the settling runs 187 to 256 s,
the pump bench 3100 s over its 53 runs, the blocks bench 1008 s over three corners, the filter
fault's loop_blocks 190 s and the dummy bench 75 s (each run's own figures). The eight-core run of
commit 2629952, with the same decks less the 1.26 V row, took 36.5 minutes and 202.2 CPU-minutes
and gave the same figures. `ci_time` stays in `signoff/pending`. The results table above and the
datasheet's characteristics are from the two-core run of commit 11c6bfb. The earlier tables of this section were from the run of bbe4dfe, and the
run of 7597c1d gave the same values, as did the run of 40af702 and, but for the bench ring_drift
added since, the eight-core run of commit f8966db (21.3 minutes, 123.6 CPU-minutes). The run of
bbe4dfe misses the budget by 11 minutes and that of 7597c1d by 8.8, and `ci_time` stays in `signoff/pending`. Against the run of e3d35d3 that of bbe4dfe adds
the bench ring_drift, about 4 CPU-minutes; the decks are otherwise those of e3d35d3, and the rest of
its 17.5 CPU-minutes more is not traced to a bench: the lock runs took 401 to 473 CPU-s against 361
to 448 in the run of 5314145 with the same decks, and the run of 40af702 spent 5 % less CPU in all,
with other simulations beside it. The wall of each bench in the run of bbe4dfe, summed over its runs from each run's first file
to its last:

| Bench | Runs | Wall |
|---|---|---|
| loop | 3 | 2559 s (lock runs 401 to 473 CPU-s, settling runs 116 to 135) |
| blocks | 3 | 1102 s |
| pump, mismatch samples | 30 | 1034 s |
| pump, nominal | 3 | 818 s |
| ring | 5 | 688 s |
| divider | 4 | 497 s |
| flow | 1 | 492 s |
| ring_drift | 2 | 250 s |
| loop_blocks, for the filter fault's row | 1 | 193 s |
| pfd, logic, bias | 7 | 90 s |

The spec check took 65.5 minutes, the faults 3.4, and the build, unit tests and the drawn ring's
configuration the rest. Since the run of dac2129 the lock run finds its own first fb edge instead of
a second short run (76 to 86 CPU-s a corner), the transient decks but the divider's use KLU (about
40 % less factor and solve time, 4 % of a lock run), the filter fault's row is judged on the loop
bench's lighter blocks measurement (the faults took 193 s in the run of 5314145 against 334 s in
that of 1564690), and the build runs on
every core.

## The controller's flow

The controller goes through the kit's stock OpenROAD flow scripts by `flow/run.sh`, and is timed
routed at the slow and fast corners, one at a time, with a 5 % derate and every crossing bounded by
its scheme (`doc/controller.md`, section Flow). The global router keeps most of Metal2 and much
of Metal3 back, so that Metal4 and Metal5 carry the long routes, and the flow skips the metrics
and IR-drop reports that no bench reads; together they took the flow's CPU from 488 to 521 s to
289 to 311 s (runs of `flow/run.sh` on one core on commit 888e4b6). Its figures, from `bench/flow.sh`
on that commit:

| Figure | Value |
|---|---|
| worst setup slack, slow and fast | 1.097 ns (slow) |
| worst hold slack, slow and fast | 0.086 ns (fast) |
| detailed-route violations | 0 |
| cells without fill | 6285 |
| standard-cell area | 88 661 um2 |
| core area, die | 228 386 um2, 520 by 520 um |
| flow CPU | 311 s, on one thread |

## Bring-up code and datasheet

`firmware/` holds the bring-up code in C99 (`doc/firmware.md`): power-up, band search with the
trim table, a trim override for bring-up, a frequency change to any ratio, a lock wait with a
timeout, and a service routine that recovers from a loss of reference or of lock. Every function
returns a status, and the code reports a ratio that no band covers, a calibration that fails and a
wait that times out. Its tests (`make test-firmware`, part of the test command) drive the
Verilated controller's APB port from the C code's register accesses inside the loop model and
judge each case on the model's pins, ring frequency and registers; one case, the tile's clock
during a loss of reference, is a listed miss (`signoff/pending`, firmware_reference_loss_clock).

`doc/datasheet.md` is the reference manual for a tile integrator: pins, the register map, the
operating sequences, the electrical characteristics, plots, the rows not met and the known
departures. Its characteristics table is generated by `doc/datasheet_table.sh` (`make datasheet
RUN="..."`) from the spec folder of a whole `signoff run`, and says which run made it; its tests are
`make test-datasheet`.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (which brings ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`) and run the work:

| Command | What it does |
|---|---|
| `make setup lock-typical` | The main job: the loop bench at the typical corner. Its lock run holds lock at 600 MHz with every block on transistors from a start at its measured lock voltage, and its settling run settles from the controller's preset tap and a 1 ns reference phase error, with the oscillator and divider behavioural. `make lock-acquire` runs the whole loop on transistors from the preset and draws `doc/plots/lock_typical.png`. |
| `make setup test` | The tests: the measurement program's, the loop model's, the bring-up code's, the layout reader's, the flow figures', the datasheet generator's and the current ramp measurement's tests, then `signoff run` on every configuration in `signoff/`, the list of open items, and a closing count. CI runs this command. |

`make setup` installs the Debian packages the project uses (g++, make, gawk, patch, gnuplot) and
needs root. Icarus Verilog, Verilator, KLayout, OpenROAD, Yosys and the stock OpenROAD flow scripts
(`$FLOW_HOME`, by default `/opt/orfs/flow`) come with the machine, and `make setup` checks for them.

`signoff` is the project's sign-off tool and is needed. It runs the benches in `bench/` at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/shoclk.limits.toml`, a locked copy that is never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which the test command prints. The latest CI run, of
commit 11c6bfb on two cores, ended SIGNOFF PASS for `signoff/shoclk.toml` and for
`signoff/shoclk_ring.toml`. The analog blocks, the drawn ring, the closed loop, the controller, its
flow and the loop model are built, and every row of the specification holds at the three sign-off
corners, typ, slow and fast. At the crossings of the specification's ranges the bandwidth after
trim fails at ss, 1.14 V, -40 C, below 1.5 MHz at every ratio, because the pump's sinks leave
saturation under their cascode there, and that crossing's lock run slides after release
(`doc/crossings.md`).
Open in `signoff/pending`, with their figures, are the project's own items: the CPU budget on two
cores, the oscillator's noise budget against the plan, the blocks and loop benches at the
slow-cold crossing, the charge that the release puts into the filter, the pump's scale since the
detector's rework, the drift margin's second copy in the controller, finds on the benches' time
steps, the comparison's flat peaks and the model's pump, and the firmware test that expects the
tile's clock stopped during a loss of reference, which the controller keeps running. The
controller's repairs from the reviews are not built yet.

The ring bench's records live in `bench/ring_records.sp`, and each deck that includes it names the
records it runs: `bench/ring.sp` every band at both taps, band 3 at the rail and keep-alive alone,
and `bench/ring_high.sp`, for `signoff/shoclk_ring.toml`, band 3 at the high tap alone. The ring
bench also runs every band at the middle tap with `signoff sim signoff/shoclk.toml ring
--corner C --at middle=1`, about 25 s more a run at typ (hand run of commit 42e0550), outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks, the oscillator's two cells and the top level that joins them |
| `layout/` | the ring cell's KLayout script, the reader that takes its sizes from the schematic, its picture and its capacitance table scripts, described in `doc/layout.md` |
| `rtl/` | the controller shoclk_ctrl in SystemVerilog, described in `doc/controller.md` |
| `flow/` | the controller's stock OpenROAD flow: its settings, constraints, hooks, final timing script and the script that runs them |
| `model/` | the C++17 loop model around the Verilated controller (`build/bin/shoclk-model`), described in `doc/model.md` |
| `firmware/` | the bring-up code in C99 for the controller's register block (`make firmware`), described in `doc/firmware.md` |
| `bench/` | ngspice decks and bench scripts, and the controller's bench driver |
| `measure/` | the C++17 measurement program that the benches call (`build/bin/shoclk-measure`) |
| `tests/` | the measurement, model, firmware and layout-reader tests, the controller's self-checking bench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design description, controller, model, firmware and layout manuals, review table, crossings, failure notes, plots and their scripts |

All packages the project uses come from Debian's archive or with the machine; nothing is fetched
from elsewhere.
