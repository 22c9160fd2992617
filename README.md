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

Made by doc/results_table.sh from the spec table of `signoff run signoff/shoclk.toml in .ci/run on a clean clone of commit 248c6a7, 2026-12-23`. Every bench simulates the ring cell shoclk_ring extracted from its drawn layout (Magic, capacitance only, with the kit's gate-overlap allowance kept and parallel fingers merged) and the other blocks on their schematics with wire estimates; signoff's status reads 'on the schematic' for both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 80.968 | ps | typ | 80.968 | 80.968 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 80.968 | ps | typ | 16.605 | 80.968 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 17.157 | % | fast | 3.0594 | 17.157 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 3.4021 | mW | typ | 3.4021 | 3.4021 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 9.8098 | ps | typ | 7.6536 | 9.8098 | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 9.8098 | ps | typ | 7.6536 | 9.8098 | met on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -141.91 | dBc/Hz | fast | -145.64 | -141.91 | met on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.9214 | MHz | typ | 1.9214 | 2.2884 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 60.78 | deg | fast | 60.78 | 62.38 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 2.4025 | us | slow | 2.1675 | 2.4025 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.6175 | us | slow | 2.4075 | 2.6175 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 | 76.192 | MHz | slow | 72.553 | 76.192 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 689.62 | MHz | slow | 689.62 | 1055 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 23.375 | % | slow | 23.375 | 60.464 | met on the schematic |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -71.773 | dBc | fast | -91.461 | -71.773 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 |  | ps |  |  |  | not measured |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 2.0787 | ps | typ | 0.33478 | 2.0787 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.0062365 | % | typ | -0.0062365 | 0.0036623 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.187e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2617e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 98.892 | MHz | fast temp=125 vdd=1.14 | 98.892 | 98.892 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 26.473 | % | fast temp=125 vdd=1.14 | 26.473 | 44.293 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 661.32 | MHz | slow temp=-40 | 661.32 | 661.32 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 33.23 | % | slow temp=-40 | 33.23 | 49.687 | met on the schematic |
| Ratios 6 to 12 that no band holds the controller's drift margin inside, low and high taps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ff, 1.14 V, 125 C | at most 0 | 0 |  | fast temp=125 vdd=1.14 | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 | 7.474 | ns | typ | 6.478 | 7.474 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone, ss, 1.14 V, -40 C | at most 20 | 14.58 | ns | slow temp=-40 | 14.58 | 14.58 | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |

<!-- results end -->

The loop bench makes the specification's two runs at each corner, because the whole deck on
transistors took 37 to 42 CPU-minutes a corner on the schematic, before the ring was drawn
(failure note "Whole loop on transistors over its CPU budget"). It first runs the blocks bench and takes the band and trim
that the controller chooses for ratio 12 from it. The lock run puts every block on transistors,
the ring extracted, for 26 reference cycles from a preset at lock with fb about 80 ps early at
the first edge; it gives the held error, the output clock, the power and the sign of the first
correction. Its preset is the lock voltage on the model's curve of that band, moved along the
curve's gain by the ring frequency that a short run of the same deck measures there, and its
first reference edge follows the first fb edge of a second short run from that preset. The
settling run keeps bias, detector, pump and filter on transistors with the oscillator and
divider behavioural (XSPICE, on the model's curve), from the plan's 1 ns phase step for 2 us; it
gives the settling figure and the model's comparison. No preset or edge time is held in the
bench. Figures are from the CI run of commit 248c6a7 (`signoff run` in `.ci/run` on a clean
clone).

| Corner | Band, trim | Curve's lock voltage, ring there | Preset | Lock run: held_error_ps | Mean t_fb - t_ref | clk | Power | CPU | Settling run: settle_drift_ps | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3, 5 | 0.4678 V, 604.33 MHz | 0.4632 V | 81.0 ps | -60.9 ps | 599.963 MHz | 3.40 mW | 458 s | 2.08 ps | 3.1 % | 300 s |
| slow | 3, 12 | 0.5793 V, 601.81 MHz | 0.5759 V | 60.0 ps | -57.6 ps | 599.993 MHz | 3.19 mW | 426 s | 1.34 ps | 4.5 % | 297 s |
| fast | 2, 5 | 0.7135 V, 604.28 MHz | 0.7088 V | 16.6 ps | -4.5 ps | 600.022 MHz | 4.04 mW | 471 s | 0.33 ps | 17.2 % | 283 s |

These runs are noiseless, so they give no random jitter. The lock run's held error, 81.0 ps at
typical, is mostly the static error at the pump's 9.45 uA there (mean -60.9 ps), where the high gain
at 600 MHz puts the trim at code 5.

The model's figures come from the blocks bench at each corner in the same run:

| Figure | typ | slow | fast |
|---|---|---|---|
| Bandwidth, ratios 6 to 12 | 1.92 to 2.11 MHz | 1.99 to 2.17 MHz | 2.02 to 2.29 MHz |
| Phase margin, ratios 6 to 12 | 61.8 to 62.4 deg | 60.8 to 61.8 deg | 60.8 to 61.3 deg |
| Trim codes, ratios 6 to 12 | 3 to 7 | 4 to 12 | 1 to 5 |

The trim takes Kvco from the parabola through the chosen band's three taps at the target, and the
pump's codes give (35/100)(12 + 3 k) uA (shoclk controller, section Trim).

![Lock transient at the typical corner](doc/plots/lock_typical.png)

The lock plot is the settling run at typical, made by `doc/plots/lock.sh` (gnuplot script beside
it) from the waveforms of the same CI run.

## The oscillator and its drawn ring

The converter (`spice/shoclk_vtoi.sp`) turns vctrl into the starving currents through 3 kOhm and
two undegenerated pairs, with a fixed part of vdd / 7 over a copy of the same resistor from a
second loop, so its output device carries (vctrl + vdd / 7) / 3 kOhm, about 250 uA at the middle tap. Four PMOS
legs mirror it into nsum, switched at their gates, so that bands 0 to 3 take 1, 1.625, 2.5 and
3.25 times that current, and each band tunes about 1.9 : 1 in current. The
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
signoff by the cell's `extracted` key). Merging cuts 437 transistors to 36 and a ring-only run
from 31 to 4 CPU-seconds at the same frequency (hand runs at typical, 600 uA into nsum). Each band
at its taps, ring bench with settled records, same CI run:

| Band, tap | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| 0, low | 72.6 | 76.2 | 75.9 | 54.3 | 98.9 |
| 0, high | 205.8 | 215.8 | 201.8 | 154.1 | 273.9 |
| 1, low | 143.7 | 158.4 | 146.2 | 108.6 | 196.0 |
| 1, high | 410.2 | 376.5 | 431.6 | 301.2 | 516.2 |
| 2, low | 271.5 | 277.2 | 269.0 | 201.2 | 357.7 |
| 2, high | 622.9 | 528.7 | 719.8 | 465.2 | 746.1 |
| 3, low | 473.8 | 428.6 | 515.4 | 349.2 | 589.9 |
| 3, high | 864.2 | 689.6 | 1055.0 | 661.3 | 980.0 |
| keep-alive alone | 21.1 | 31.6 | 17.3 | 10.5 | 49.4 |
| first edge after pd falls, ns | 7.5 | 6.8 | 6.5 | 14.6 | 4.2 |

Frequencies are in MHz. With one running mode the ring's frequency follows its current closely
(failure note "Two ways of running at low current"), band 0 at the low tap lies far below the
300 MHz row at every condition and band 3 at the high tap above 640 MHz. On the schematic the same
bench gives 1.20 to 1.28 times these frequencies (band 3 at the high tap 845.8 MHz at ss, 1.14 V,
-40 C and 1315.6 MHz at fast; hand runs of `signoff sim ... ring --schematic` on commit 7a01bf9).
With the fixed part the gain at 600 MHz stays under 800 MHz/V at every corner. The gain at lock,
which the blocks bench prints for
every ratio (model curve at the lock point, same CI run):

| Ratio | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ, MHz/V | 578 | 625 | 804 | 750 | 698 | 721 | 956 |
| slow, MHz/V | 465 | 653 | 576 | 517 | 737 | 636 | 549 |
| fast, MHz/V | 614 | 686 | 972 | 961 | 932 | 903 | 915 |

![Tuning curves at the typical corner, extracted ring against its schematic](doc/plots/tuning_curves.png)

The jitter at 600 MHz is a model estimate from the impulse sensitivity function, taken from 40
kick phases, and .noise of each of stage 1's devices, each device's share formed on its own and
the devices added in power, integrated through the loop from 10 kHz to 25 MHz:

| Figure | typ | slow | fast |
|---|---|---|---|
| Jitter at 600 MHz (model estimate) | 9.8 ps | 7.7 ps | 9.4 ps |
| Of it: ring, converter, R1, pump (model estimate) | 5.3, 7.3, 3.6, 1.6 ps | 4.9, 5.2, 2.5, 1.2 ps | 5.4, 7.1, 2.8, 1.1 ps |
| Phase noise at 1 MHz (estimate) | -91.8 dBc/Hz | -93.9 dBc/Hz | -91.3 dBc/Hz |
| Figure of merit (estimate) | -143.2 dBc/Hz | -145.6 dBc/Hz | -141.9 dBc/Hz |
| Converter noise at vctrl, 1 MHz | 31.2 nV/sqrt(Hz) | 38.0 nV/sqrt(Hz) | 34.2 nV/sqrt(Hz) |
| Oscillator power at lock | 2.60 mW | 2.43 mW | 3.12 mW |

Figures from the same CI run; `doc/model.md` has the model's other figures.

![Phase noise by source at the fast corner, model estimate](doc/plots/phase_noise.png)

The plots come from `doc/plots/lock.sh`, `doc/plots/tuning.sh` and `doc/plots/phase_noise.sh`
(gnuplot scripts beside them) on the waveforms and parameter files of the CI run of commit 2da2594, whose figures equal these; the dashed
schematic curves come from `signoff sim signoff/shoclk.toml blocks --corner typ --schematic`, a
hand run on commit 7a01bf9, whose circuits are those of the CI run. The tuning curves are the blocks bench's table, with the ring loaded
as in the loop.

That CI run took 27.4 minutes of wall on 8 cores and 155.5 CPU-minutes of user time
(`command time -v` around `.ci/run`), under the 200 CPU-minutes that a machine of 2 cores
finishes within CI's 120 minutes. It ended SIGNOFF OPEN for `signoff/shoclk.toml` and SIGNOFF
PASS for `signoff/shoclk_ring.toml`, with 103 tests passed and none failed.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (which brings ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`) and run the work:

| Command | What it does |
|---|---|
| `make setup lock-typical` | The main job: the loop bench at the typical corner. Its lock run holds lock at 600 MHz with every block on transistors, and its settling run settles from a preset band and control voltage and a 1 ns reference phase error, with the oscillator and divider behavioural; the plot goes in `doc/plots/lock_typical.png`. |
| `make setup test` | The tests: the measurement program's and the loop model's tests, then `signoff run` on every configuration in `signoff/`, the list of open items, and a closing count. CI runs this command. |

`make setup` installs the Debian packages the project uses (g++, make, gawk, patch, gnuplot) and
needs root. Icarus Verilog, Verilator and KLayout come with the machine, and `make setup` checks for
them.

`signoff` is the project's sign-off tool and is needed. It runs the benches in `bench/` at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/shoclk.limits.toml`, a locked copy that is never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which the test command prints. The present state
ends SIGNOFF OPEN for `signoff/shoclk.toml` and SIGNOFF PASS for `signoff/shoclk_ring.toml`.
The analog blocks, the drawn ring, the closed loop, the controller and the loop model are built.
The ring has one running mode at low current, its stages are doubled for the phase noise and the
converter runs at 3 kOhm; every ring row, the bandwidth, the phase margin and the jitter hold at
every corner. Open with their figures in `signoff/pending`: the gain at 600 MHz (up to 956 MHz/V
against the plan's 800), the oscillator's noise budget, the static phase error at slow, where one
mismatch sample's zero lies beyond its sweep, the blocks bench at the slow-cold crossing, and the
controller's flow, the bring-up code and the datasheet.

The ring bench also runs every band at the middle tap with `signoff sim signoff/shoclk.toml ring
--corner C --at middle=1`, about 90 s more a run, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks, the oscillator's two cells and the top level that joins them |
| `layout/` | the ring cell's KLayout script, the reader that takes its sizes from the schematic, its picture and its capacitance table scripts, described in `doc/layout.md` |
| `rtl/` | the controller shoclk_ctrl in SystemVerilog, described in `doc/controller.md` |
| `model/` | the C++17 loop model around the Verilated controller (`build/bin/shoclk-model`), described in `doc/model.md` |
| `bench/` | ngspice decks and bench scripts, and the controller's bench driver |
| `measure/` | the C++17 measurement program that the benches call (`build/bin/shoclk-measure`) |
| `tests/` | the measurement, model and layout-reader tests, the controller's self-checking bench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design description, controller, model and layout manuals, review table, crossings, failure notes, plots and their scripts |

All packages the project uses come from Debian's archive or with the machine; nothing is fetched
from elsewhere.
