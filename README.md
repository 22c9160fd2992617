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

Made by doc/results_table.sh from the spec table of `signoff run signoff/shoclk.toml in .ci/run on a clean clone of commit 15dc47f, all eight cores, 2026-12-24`. Every bench simulates the ring cell shoclk_ring extracted from its drawn layout (Magic, capacitance only, with the kit's gate-overlap allowance kept and parallel fingers merged) and the other blocks on their schematics with wire estimates; signoff's status reads 'on the schematic' for both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 81.607 | ps | typ | 81.607 | 81.607 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 81.607 | ps | typ | 27.578 | 81.607 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 16.256 | % | fast | 4.6382 | 16.256 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 3.5967 | mW | typ | 3.5967 | 3.5967 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 | 1.091 | ns | typ | 1.091 | 1.091 | met |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 | 0.087 | ns | typ | 0.087 | 0.087 | met |
| Detailed-route violations of the controller | at most 0 | 0 |  | typ | 0 | 0 | met |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 9.9917 | ps | typ | 8.3522 | 9.9917 | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 9.9917 | ps | typ | 8.3522 | 9.9917 | met on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -141.32 | dBc/Hz | fast | -144.35 | -141.32 | met on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.8934 | MHz | typ | 1.8934 | 2.2658 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 60.742 | deg | slow | 60.742 | 62.445 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 2.3875 | us | slow | 1.7325 | 2.3875 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.4125 | us | slow | 2.1325 | 2.4125 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 | 193.41 | MHz | slow | 174.92 | 193.41 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 718.47 | MHz | slow | 718.47 | 1120.3 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 15.072 | % | slow | 15.072 | 36.77 | met on the schematic |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -76.316 | dBc | fast | -91.774 | -76.316 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 |  | ps |  |  |  | not measured |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 1.4966 | ps | slow | 0.50229 | 1.4966 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.0085318 | % | typ | -0.0085318 | 0.0030034 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.187e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2617e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 240.46 | MHz | fast temp=125 vdd=1.14 | 240.46 | 240.46 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 17.101 | % | fast temp=125 vdd=1.14 | 17.101 | 24.395 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 699.85 | MHz | slow temp=-40 | 699.85 | 699.85 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 21.695 | % | slow temp=-40 | 21.695 | 33.3 | met on the schematic |
| Ratios 6 to 12 that no band holds the controller's drift margin inside, low and high taps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ff, 1.14 V, 125 C | at most 0 | 0 |  | fast temp=125 vdd=1.14 | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 | 5.957 | ns | slow | 4.324 | 5.957 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone, ss, 1.14 V, -40 C | at most 20 | 8.492 | ns | slow temp=-40 | 8.492 | 8.492 | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |
| Overlap of adjacent bands between the low and high taps, typical corner | at least 10 | 20.691 | % | typ | 20.691 | 30.163 | met on the schematic |
| Loop bandwidth after trim, every ratio (model), typical corner | at least 1.5, at most 3 | 1.8934 | MHz | typ | 1.8934 | 2.144 | met on the schematic |

<!-- results end -->

The loop bench makes the specification's two runs at each corner, because the whole deck on
transistors took 37 to 42 CPU-minutes a corner on the schematic, before the ring was drawn
(failure note "Whole loop on transistors over its CPU budget"). It first runs the blocks bench and takes the band and trim
that the controller chooses for ratio 12 from it. The lock run puts every block on transistors,
the ring extracted, for 26 reference cycles from a preset at lock with fb about 80 ps early at
the first edge; it gives the held error, the output clock, the power and the sign of the first
correction. Its preset is the lock voltage on the model's curve of that band, moved along the
curve's gain by the ring frequency that a short run of the same deck measures there. The lock run
stops on its own first fb edge after release and writes the reference's edges into its source
from 80 ps after that edge before it runs on, so no second short run is needed. The
settling run keeps bias, detector, pump and filter on transistors with the oscillator and
divider behavioural (XSPICE, on the model's curve), from the plan's 1 ns phase step for 2 us; it
gives the settling figure and the model's comparison. The bench measures its blocks without the
noise records, and runs one ngspice at a time. No preset or edge time is held in the bench.
Figures are from the two-core CI run of commit dac2129 (`signoff run` in `.ci/run` on a clean
clone under `taskset -c 0,1`).

| Corner | Band, trim | Curve's lock voltage, ring there | Preset | Lock run: held_error_ps | Mean t_fb - t_ref | Own settle drift | clk | Power | CPU | Settling run: settle_drift_ps | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2, 8 | 0.4915 V, 604.39 MHz | 0.4851 V | 81.6 ps | -60.6 ps | 16.2 ps | 599.949 MHz | 3.60 mW | 423 s | 1.10 ps | 7.2 % | 101 s |
| slow | 3, 14 | 0.4648 V, 601.99 MHz | 0.4609 V | 48.1 ps | -40.5 ps | 6.6 ps | 600.018 MHz | 3.30 mW | 378 s | 1.50 ps | 4.6 % | 101 s |
| fast | 1, 7 | 0.7291 V, 603.46 MHz | 0.7243 V | 27.6 ps | -19.4 ps | 4.1 ps | 600.006 MHz | 4.25 mW | 440 s | 0.50 ps | 16.3 % | 113 s |

In the CI run of commit 2dd58f5 the first-edge deck's operating point at fast failed every stepping
method and the bench gave no figure there; the lock decks now carry a 1 TOhm node shunt (failure
note "Loop bench at fast ran on from a failed operating point"). These runs are noiseless, so they
give no random jitter. The lock run's own settle drift, 16.2 ps at typical, shows that its fb still
slides over the last 20 cycles, so its held error of 81.6 ps is no settled static error; that row
and the lock run's closer start are open in `signoff/pending` (lock_run_settle_drift). The
settling run steps up to 200 ps between its breakpoints, where it had stepped at 33 ps: its time
to settle within 10 % of the peak moved from 428 to 416 ns at typical, and model_error_pct with it
from 4.3 to 7.2 % (two-core CI runs of commits ca46689 and dac2129).

The model's figures come from the blocks bench at each corner in the same run:

| Figure | typ | slow | fast |
|---|---|---|---|
| Bandwidth, ratios 6 to 12 | 1.89 to 2.14 MHz | 2.11 to 2.21 MHz | 2.21 to 2.27 MHz |
| Phase margin, ratios 6 to 12 | 61.7 to 62.4 deg | 60.7 to 61.3 deg | 60.8 to 60.9 deg |
| Trim codes, ratios 6 to 12 | 5 to 8 | 6 to 14 | 3 to 7 |

The trim takes Kvco from the parabola through the chosen band's three taps at the target, and the
pump's codes give (35/100)(12 + 3 k) uA (shoclk controller, section Trim).

![Lock transient at the typical corner](doc/plots/lock_typical.png)

The lock plot is the settling run at typical, made by `doc/plots/lock.sh` (gnuplot script beside
it) from the waveforms of the CI run of commit 2dd58f5, whose settling run stepped at 33 ps
(settle_drift_ps 0.99, model_error_pct 4.3); it is not yet drawn again from the 200 ps run.

## The oscillator and its drawn ring

The converter (`spice/shoclk_vtoi.sp`) turns vctrl into the starving currents through 3 kOhm and
two undegenerated pairs, with a fixed part from a second loop that holds five sevenths of a
weak-inversion NMOS threshold across 2.5 kOhm of the same rppd, so that the fixed part does not
follow vdd. Its output device carries 257 uA at the middle tap at typical, 26 % of it the fixed
part (DC run of the converter's schematic, hand run on commit 646be67, with its table in
`doc/design.md`). Four PMOS legs mirror it into nsum, switched at their gates, so that bands 0 to 3
take 1.0625, 1.5625, 2.25 and 2.9375 times that current, and each band tunes 1.8 to 1.95 : 1 in
current in the same runs. The results tables of this section come from the CI run of commit
15dc47f, whose converter took its fixed part from vdd / 7 and its bands at 1, 1.625, 2.5 and 3.25;
`doc/design.md` gives the ring, blocks and supply figures of the present converter from hand runs. The
ring and its starving mirrors are the cell shoclk_ring, drawn by `layout/shoclk_ring.py` in
KLayout from the kit's PCells with every wire placed by the script and every size read from
`spice/shoclk_ring.sp`; `doc/layout.md` describes it. Each stage's starving devices are as wide
as the reference mirrors, so a stage carries all of nsum's current, and the Schmitt's feedback
devices are wide enough that the ring has one running mode. The cell is 360.1 by 39.6 um,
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
| 0, low | 175.8 | 193.4 | 174.9 | 131.5 | 240.5 |
| 0, high | 389.0 | 364.8 | 406.4 | 287.5 | 495.5 |
| 1, low | 320.8 | 317.0 | 323.5 | 236.2 | 420.2 |
| 1, high | 593.7 | 512.1 | 680.6 | 443.9 | 718.7 |
| 2, low | 491.9 | 442.7 | 538.8 | 362.6 | 613.8 |
| 2, high | 788.5 | 646.3 | 952.0 | 601.4 | 914.7 |
| 3, low | 605.8 | 523.8 | 696.0 | 451.2 | 735.4 |
| 3, high | 908.9 | 718.5 | 1120.3 | 699.8 | 1019.6 |
| keep-alive alone | 26.7 | 43.7 | 21.1 | 12.4 | 72.1 |
| first edge after pd falls, ns | 5.4 | 6.0 | 4.3 | 8.5 | 3.8 |

Frequencies are in MHz. With one running mode the ring's frequency follows its current closely
(failure note "Two ways of running at low current"), band 0 at the low tap lies below 280 MHz at
every condition and band 3 at the high tap above 640 MHz. On the schematic the same bench gives
1.20 to 1.28 times these frequencies (band 0 at the low tap 216.6, 235.6, 217.3, 164.3 and 290.6
MHz and band 3 at the high tap 1151.5, 921.8, 1399.7, 894.6 and 1288.3 MHz in the order of the
table; hand runs of `signoff sim ... ring --schematic` on commit 2435a7d, whose circuits are those
of the CI run; there band 0 at the low tap at ff, 1.14 V, 125 C leaves one ratio without the drift
margin, and the rows are judged on the extraction). With the fixed part the gain at 600 MHz stays under 800 MHz/V at every corner. The
gain at lock, which the blocks bench prints for every ratio (model curve at the lock point, same CI run):

| Ratio | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ, MHz/V | 472 | 480 | 646 | 602 | 563 | 756 | 695 |
| slow, MHz/V | 381 | 519 | 461 | 418 | 536 | 471 | 508 |
| fast, MHz/V | 501 | 537 | 785 | 772 | 752 | 729 | 722 |

![Tuning curves at the typical corner, extracted ring against its schematic](doc/plots/tuning_curves.png)

The jitter at 600 MHz is a model estimate from the impulse sensitivity function, taken from 40
kick phases, and .noise of each of stage 1's devices, each device's share formed on its own and
the devices added in power, integrated through the loop from 10 kHz to 25 MHz:

| Figure | typ | slow | fast |
|---|---|---|---|
| Jitter at 600 MHz (model estimate) | 10.0 ps | 8.4 ps | 9.7 ps |
| Of it: ring, converter, R1, pump (model estimate) | 5.3, 7.9, 2.6, 1.2 ps | 4.8, 6.4, 2.3, 1.1 ps | 5.5, 7.6, 2.2, 0.9 ps |
| Phase noise at 1 MHz (estimate) | -91.4 dBc/Hz | -92.9 dBc/Hz | -91.0 dBc/Hz |
| Figure of merit (estimate) | -142.5 dBc/Hz | -144.4 dBc/Hz | -141.3 dBc/Hz |
| Converter noise at vctrl, 1 MHz | 45.8 nV/sqrt(Hz) | 50.7 nV/sqrt(Hz) | 45.6 nV/sqrt(Hz) |
| Oscillator power at lock | 2.79 mW | 2.55 mW | 3.31 mW |

Figures from the same CI run; `doc/model.md` has the model's other figures.

![Phase noise by source at the fast corner, model estimate](doc/plots/phase_noise.png)

The plots come from `doc/plots/lock.sh`, `doc/plots/tuning.sh` and `doc/plots/phase_noise.sh`
(gnuplot scripts beside them) on the waveforms and parameter files of the CI run of commit 2dd58f5,
from whose ring and blocks figures those of the run of dac2129 differ by at most 0.1 % (ring) and
0.5 % (bandwidth), because records now stop once their settle test holds; the dashed
schematic curves come from `signoff sim signoff/shoclk.toml blocks --corner typ --schematic`, a
hand run on commit 2435a7d, whose circuits are those of the CI run. The tuning curves are the blocks bench's table, with the ring loaded
as in the loop.

CI must pass on a clean clone restricted to two cores (`taskset -c 0,1`) within 60 minutes, so
that a machine of two cores at half this one's speed finishes within CI's 120. Two such runs were
made, with ../shared beside the clone, an empty HOME and `command time -v` around `.ci/run`:

| Commit | Wall | User CPU | Verdict of `signoff/shoclk.toml` | Tests |
|---|---|---|---|---|
| ca46689 | 71.1 min | 137.8 min | SIGNOFF OPEN, only pending rows unmet | 112 passed, 0 failed |
| dac2129 | 64.6 min | 123.2 min | SIGNOFF FAIL: the pump's preset run had a floating node and the spur row no value | 111 passed, 1 failed |

The mended commit 15dc47f ran once on all eight cores, in the same way without `taskset`: 25.1
minutes and 138.4 CPU-minutes, SIGNOFF OPEN for `signoff/shoclk.toml` with only pending rows
unmet, SIGNOFF PASS for `signoff/shoclk_ring.toml`, 112 passed and none failed. Its figures equal
those of the two-core run of dac2129 to the printed digit wherever both have one; the results
table above is from it.

`signoff/shoclk_ring.toml` ended SIGNOFF PASS in both, and every planted fault was caught. The
preset run's node is mended since (failure note "Pump preset run stopped on a floating clock node
once the oscillator was left out"), and the nominal pump runs at typ, slow and fast ran through
again by hand (`signoff sim ... pump --samples 0`, worst spur -83.9, -90.0 and -76.3 dBc). The CPU of the run of dac2129
by bench, from the benches' own figures:

| Bench | Runs | CPU |
|---|---|---|
| loop | 3 | 2572 s (its blocks 163 to 180 s a corner, probes 163 to 176 s, lock runs 378 to 440 s, settling runs 101 to 113 s) |
| blocks | 3 | 911 s |
| pump | 29 of 33 that printed their CPU | 984 s |
| flow | 1 | 434 s |
| the rest: the four pump runs that failed, the ring, divider, detector and bias benches, the three faults, the drawn ring's configuration, the build and the unit tests | | about 2490 s |

The earlier CI run of commit 76c8a35 on eight cores took 210.4 CPU-minutes, with benches that ran
two or three ngspice runs each. In the two-core run of ca46689 two runs sharing a core took up to
2.5 times their CPU alone (failure note "Benches that ran their decks side by side cost more CPU
than one after the other"), so every bench now runs one at a time. The budget is still missed by about
5 minutes, and stands in `signoff/pending` as ci_time.

## The controller's flow

The controller goes through the kit's stock OpenROAD flow scripts by `flow/run.sh`, and is timed
routed at the slow and fast corners, one at a time, with a 5 % derate and every crossing bounded by
its scheme (`doc/controller.md`, section Flow). In the two-core CI run of commit ca46689:

| Figure | Value |
|---|---|
| worst setup slack, slow and fast | 1.091 ns (slow) |
| worst hold slack, slow and fast | 0.087 ns (fast) |
| detailed-route violations | 0 |
| cells without fill | 6282 |
| standard-cell area | 88 612 um2 |
| core area, die | 228 386 um2, 520 by 520 um |
| flow CPU | 433 s, on one thread |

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
| `make setup lock-typical` | The main job: the loop bench at the typical corner. Its lock run holds lock at 600 MHz with every block on transistors, and its settling run settles from a preset band and control voltage and a 1 ns reference phase error, with the oscillator and divider behavioural; the plot goes in `doc/plots/lock_typical.png`. |
| `make setup test` | The tests: the measurement program's, the loop model's, the bring-up code's, the layout reader's, the flow figures' and the datasheet generator's tests, then `signoff run` on every configuration in `signoff/`, the list of open items, and a closing count. CI runs this command. |

`make setup` installs the Debian packages the project uses (g++, make, gawk, patch, gnuplot) and
needs root. Icarus Verilog, Verilator, KLayout, OpenROAD, Yosys and the stock OpenROAD flow scripts
(`$FLOW_HOME`, by default `/opt/orfs/flow`) come with the machine, and `make setup` checks for them.

`signoff` is the project's sign-off tool and is needed. It runs the benches in `bench/` at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/shoclk.limits.toml`, a locked copy that is never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which the test command prints. The two-core CI run
of commit ca46689 ended SIGNOFF OPEN for `signoff/shoclk.toml` and SIGNOFF PASS for
`signoff/shoclk_ring.toml`; that of dac2129 ended SIGNOFF FAIL on the pump's preset run, mended
since, and the run of the mended commit 15dc47f on eight cores ended SIGNOFF OPEN and SIGNOFF
PASS again. The analog blocks, the drawn ring, the closed loop, the controller, its flow and the loop model are
built. Every ring row, the bandwidth, the phase margin, the jitter and the flow's rows hold at every
corner. Open with their figures in `signoff/pending`: the static phase error at slow, where one
mismatch sample's zero lies beyond its sweep and one sample at typ fails its operating point, the
oscillator's noise budget, the loop bench at the slow-cold crossing, the lock run's own settle
drift, the CPU budget on two cores, the drift margin's second copy in the controller, the pump's
dummy-node buffer, five finds on the benches' time steps and the model, and the firmware test
that expects the tile's clock stopped during a loss of reference, which the controller keeps
running.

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
