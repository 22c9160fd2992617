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

Made by doc/results_table.sh from the spec table of `signoff run signoff/shoclk.toml in .ci/run on a clean clone of commit 86520be, 2026-12-22`. Every bench simulates the ring cell shoclk_ring extracted from its drawn layout (capacitance only) and the other blocks on their schematics with wire estimates; signoff's status reads 'on the schematic' for both.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 48.178 | ps | typ | 48.178 | 48.178 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 78.825 | ps | slow | 8.0489 | 78.825 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 5.77 | % | typ | 1.9563 | 5.77 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 3.0116 | mW | typ | 3.0116 | 3.0116 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 12.408 | ps | fast | 11.599 | 12.408 | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 12.408 | ps | fast | 11.599 | 12.408 | missed on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -140.76 | dBc/Hz | fast | -143.33 | -140.76 | met on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.9477 | MHz | slow | 1.9477 | 2.4483 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 60.223 | deg | slow | 60.223 | 62.01 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 2.5425 | us | slow | 1.9175 | 2.5425 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.8725 | us | typ | 2.4775 | 2.8725 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 |  | MHz |  |  |  | not measured |
| Highest band at the high tap (0.667 vdd) | at least 600 |  | MHz |  |  |  | not measured |
| Overlap of adjacent bands between the low and high taps | at least 10 |  | % |  |  |  | not measured |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 |  | dBc |  |  |  | not measured |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 |  | ps |  |  |  | not measured |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 2.5663 | ps | typ | 1.9673 | 2.5663 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.003175 | % | slow | -0.003175 | -0.00045458 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.187e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2617e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 165.64 | MHz | fast temp=125 vdd=1.14 | 165.64 | 165.64 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 29.542 | % | fast temp=125 vdd=1.14 | 29.542 | 43.646 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 785.99 | MHz | slow temp=-40 | 785.99 | 785.99 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 35.452 | % | slow temp=-40 | 35.452 | 49.287 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 |  | ns |  |  |  | not measured |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |

In that run the ring bench's runs at typ and slow passed its 10-minute time-out, so the rows
that read them at those corners (range_low, range_high, band_overlap, ring_startup) are not
measured there; its time-out is now 20 minutes, and no CI run has been made since. The same ring
in the CI run of commit f17fade gave band 0 at the low tap 118.8 to 130.0 MHz, band 3 at the high
tap 870.9 to 1343 MHz, overlaps of 25.5 % or more and a first edge within 4.9 ns of pd at the
three corners.

<!-- results end -->

The loop bench makes the specification's two runs at each corner, because the whole deck on
transistors took 37 to 42 CPU-minutes a corner (`doc/failures/loop-run-cost.md`). The lock run
puts every block on transistors, the ring extracted, for 26 reference cycles, with vctrl and vc1
at the corner's preset and fb about 80 ps early at the first edge; it gives the held error, the
output clock, the power and the sign of the first correction. The preset is the lock voltage
read from the lock runs less the 0.9 to 1.2 mV by which the pump's start-up lifts vc1
(`doc/failures/loop-preset-start.md`). The settling run keeps bias, detector, pump and filter on
transistors with the oscillator and divider behavioural (XSPICE, fitted to the blocks measured
beside it), from the plan's 1 ns phase step for 2 us; it gives the settling figure and the
model's comparison, with the model started from that run's voltages and first phase error. Both
use ratio 12 with the band and trim that the controller chooses at the corner. Figures are from
the CI run of commit 86520be (`signoff run` in `.ci/run` on a clean clone).

| Corner | Band, trim | Lock run: held_error_ps | Mean t_fb - t_ref | First correction of vctrl | clk | Power | CPU | Settling run: first error | settle_drift_ps | Mean t_fb - t_ref | model_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2, 6 | 48.2 ps | -36.8 ps | -0.86 mV | 599.986 MHz | 3.01 mW | 1324 s | -1000 ps | 2.57 ps | -27.1 ps | 5.8 % | 333 s |
| slow | 2, 11 | 78.8 ps | -65.6 ps | -0.47 mV | 599.981 MHz | 2.74 mW | 1284 s | -1006 ps | 2.55 ps | -58.2 ps | 5.4 % | 358 s |
| fast | 2, 3 | 8.0 ps | -1.4 ps | -0.90 mV | 599.997 MHz | 3.47 mW | 1375 s | -994 ps | 1.97 ps | -9.9 ps | 2.0 % | 350 s |

The lock run's mean error is the loop's static phase error at the core's pins, and its held
error adds what remains of the approach from the start. These runs are noiseless, so they give no
random jitter.

The model's figures come from the blocks bench at each corner in the same run, on the extracted
ring's measured tuning table, the pump's currents and the detector's measured transfer, whose
charge near its zero rises faster than the pump's current times the offset
(`doc/failures/loop-detector-gain.md`):

| Figure | typ | slow | fast |
|---|---|---|---|
| Bandwidth, ratios 6 to 12 | 2.02 to 2.24 MHz | 1.95 to 2.26 MHz | 2.17 to 2.45 MHz |
| Phase margin, ratios 6 to 12 | 61.2 to 62.0 deg | 60.2 to 62.0 deg | 60.5 to 61.2 deg |
| Detector gain at its zero, and the zero | 1.28, -15.2 ps | 1.34, -25.3 ps | 1.32, -12.2 ps |
| Relock to 0.1 % within a band, worst | 2.13 us | 2.54 us | 1.92 us |
| Relock to 0.1 % across bands, worst | 2.87 us | 2.66 us | 2.48 us |

![Lock transient at the typical corner](doc/plots/lock_typical.png)

The lock plot is the settling run at typical, made by `doc/plots/lock.sh` (gnuplot script beside
it) from the waveforms of the same CI run. Over its last 20 cycles t_fb - t_ref still moves by
about 0.3 ps a cycle as vc1 closes on its final value, 2.6 ps between the two ten-cycle means
against the row's 5 ps.

## The oscillator and its drawn ring

The converter (`spice/shoclk_vtoi.sp`) turns vctrl into the starving currents through 4 kOhm and
two undegenerated pairs, 150 uA at 0.6 V, with 31 to 41 nV/sqrt(Hz) at vctrl at 1 MHz against the
first design's 177. The ring, its starving mirrors and its band switches are the cell shoclk_ring,
drawn by `layout/shoclk_ring.py` in KLayout from the kit's PCells with every wire placed by hand;
`doc/layout.md` describes it. The cell is 140.3 by 30.6 um, 4299 um2, and
`signoff/shoclk_ring.toml` (kind analog) holds it with no DRC error and an LVS match of 40 devices
and 12 ports in the CI run of commit f17fade, where the layout fault layout_band_gate (xsw_1's gate
on the band0 line, a patch in `tests/faults/`) failed LVS as it should; the cell has not changed
since.

![The drawn ring cell shoclk_ring](doc/plots/ring_layout.png)

Every bench simulates this cell extracted from its layout (Magic, capacitance only, 385 device
instances) and the converter and the other blocks on their schematics with wire estimates. The
extracted ring runs faster than its bare schematic, where the kit's notes lead one to expect it
slower: Magic's netlist marks each device pre_layout=0, which takes the model's own gate-overlap
and fringe allowance out, and the extraction does not appear to put it back. That stands in
`signoff/pending` (extraction_overlap_allowance, a tool item), with `make ring-prelayout` as a
bound: with pre_layout=1 band 3 reaches 623 MHz at the high tap at slow. Extracted over bare
schematic, at each band's taps:

| Band, tap | typ | slow | fast |
|---|---:|---:|---:|
| 0, low | 1.138 | 1.171 | 1.133 |
| 0, high | 1.245 | 1.246 | 1.221 |
| 1, low | 1.193 | 1.236 | 1.171 |
| 1, high | 1.271 | 1.233 | 1.298 |
| 2, low | 1.262 | 1.248 | 1.246 |
| 2, high | 1.235 | 1.183 | 1.297 |
| 3, low | 1.265 | 1.211 | 1.306 |
| 3, high | 1.190 | 1.148 | 1.246 |

The extracted figures are from the CI run of commit f17fade and the schematic ones from `signoff
sim signoff/shoclk.toml ring --corner C --schematic` on the same ring, paired as `make
ring-extracted` pairs them (`doc/layout.md`).

![Tuning curves at the typical corner, extracted ring against its schematic](doc/plots/tuning_curves.png)

The jitter at 600 MHz is a model estimate from the impulse sensitivity function and .noise of
each source, integrated through the loop from 10 kHz to 25 MHz:

| Figure | typ | slow | fast |
|---|---|---|---|
| Jitter at 600 MHz (model estimate) | 12.2 ps | 11.6 ps | 12.4 ps |
| Of it: ring, converter, R1, pump (model estimate) | 8.7, 7.8, 3.4, 1.5 ps | 8.5, 7.1, 3.1, 1.5 ps | 8.5, 8.2, 3.5, 1.4 ps |
| Phase noise at 1 MHz (estimate) | -90.0 dBc/Hz | -90.7 dBc/Hz | -89.3 dBc/Hz |
| Figure of merit | -142.2 dBc/Hz | -143.3 dBc/Hz | -140.8 dBc/Hz |
| Converter noise at vctrl, 1 MHz | 35.4 nV/sqrt(Hz) | 41.4 nV/sqrt(Hz) | 30.8 nV/sqrt(Hz) |
| Oscillator power at lock | 2.20 mW | 1.98 mW | 2.56 mW |

Figures from the CI run of commit 86520be (`signoff run` in `.ci/run` on a clean clone); `doc/model.md` has the model's other figures at each corner.

![Phase noise by source at the fast corner, model estimate](doc/plots/phase_noise.png)

The plots come from `doc/plots/lock.sh`, `doc/plots/tuning.sh` and `doc/plots/phase_noise.sh`
(gnuplot scripts beside them) on the waveforms and parameter files of the same CI run; the dashed
schematic curves come from `signoff sim signoff/shoclk.toml blocks --corner typ --schematic`, a
hand run on the same circuits. The tuning curves are the blocks bench's table, with the ring loaded
as in the loop.

The CI run of commit f17fade took 43 minutes of wall on 8 cores with other runs beside it, and its
CPU was not recorded; the earlier runs took 32 to 34 minutes and 199 to 218 CPU-minutes (commits
9fbb44b and 1d39b38), before the extracted ring made the ring, loop and blocks benches costlier.
At the aim of 200 CPU-minutes it stays in `signoff/pending`.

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
The analog blocks, the drawn ring, the closed loop, the controller and the loop model are built,
and every row is met at every corner except those in `signoff/pending`: the pump bench gives no
spur at fast, where its lock run stops on a time step, and one slow mismatch sample's static
phase error lies beyond its sweep. The planted filter fault is a listed miss: with it the slow
bandwidth sits just above its row. The controller's flow, the bring-up code and the datasheet are
still open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks, the oscillator's two cells and the top level that joins them |
| `layout/` | the ring cell's KLayout script, its picture and its capacitance table scripts, described in `doc/layout.md` |
| `rtl/` | the controller shoclk_ctrl in SystemVerilog, described in `doc/controller.md` |
| `model/` | the C++17 loop model around the Verilated controller (`build/bin/shoclk-model`), described in `doc/model.md` |
| `bench/` | ngspice decks and bench scripts, and the controller's bench driver |
| `measure/` | the C++17 measurement program that the benches call (`build/bin/shoclk-measure`) |
| `tests/` | the measurement and model tests, the controller's self-checking bench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design description, controller, model and layout manuals, review table, crossings, failure notes, plots and their scripts |

All packages the project uses come from Debian's archive or with the machine; nothing is fetched
from elsewhere.
