# shoclk

shoclk is an integer-N clock synthesiser for the per-tile clock of an accelerator in IHP SG13G2.
It multiplies a 50 MHz reference by 6 to 12, giving 300 to 600 MHz in 50 MHz steps, from a
1.2 V supply over -40 to 125 C. The oscillator runs at the output frequency. It is a three-stage
ring of current-starved Schmitt-trigger inverters whose starving currents come from the control
voltage through a V-to-I converter and mirrors, with four current bands for the coarse range.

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
transistors, rppd resistors and cap_cmim capacitors. `spice/shoclk_core.sp` joins them.
`doc/design.md` describes the circuits and where they depart from the plan, `doc/design_review.rst`
keeps the review findings with the run that covers each, and `doc/failures/` has a note for every
design failure met on the way.

## Results

<!-- results start -->

Made by doc/results_table.sh from the spec table of `signoff run signoff/shoclk.toml in .ci/run on a clean clone of commit b71c983, 2026-12-21`. Figures are from the schematic with wire estimates, as each row's status says.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at the low tap (0.29 vdd) | at most 300 | 198.77 | MHz | slow | 166.2 | 198.77 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 710.32 | MHz | slow | 710.32 | 1102.1 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 19.787 | % | slow | 19.787 | 43.597 | met on the schematic |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 |  | ps |  |  |  | not measured |
| Integrated random jitter, stretch goal (model estimate) | at most 12 |  | ps |  |  |  | not measured (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 1.161 | mW | typ | 1.161 | 1.161 | met on the schematic |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 |  | MHz |  |  |  | not measured |
| Phase margin after trim, every ratio (model) | at least 55 |  | deg |  |  |  | not measured |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -52.369 | dBc | typ | -74.247 | -52.369 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 | 82.92 | ps | typ sample 4 | 0.2704 | 82.92 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 |  | us |  |  |  | not measured |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 |  | us |  |  |  | not measured |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 42.029 | ps | typ | 42.029 | 42.029 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 90.309 | ps | slow | 34.569 | 90.309 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 |  | % |  |  |  | not measured |
| Failed cases of the controller's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.1858e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2616e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.1 | ps | fast | 125.1 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.1 | ps | fast | 125.1 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |

<!-- results end -->

The whole loop on transistors, from the loop bench in the same run (schematic with wire estimates,
ratio 12, trim 6, 2.2 us after release from the preset):

| Corner | Band, preset tap | held_error_ps | Mean t_fb - t_ref | Lock time | Power | Transient CPU time |
|---|---|---|---|---|---|---|
| typ | 2, middle | 42.0 ps | -33.6 ps | 1.42 us | 1.16 mW | 1262 s |
| slow | 3, middle | 90.3 ps | -85.2 ps | 1.66 us | 1.07 mW | 999 s |
| fast | 2, middle | 34.6 ps | -30.5 ps | 1.16 us | 1.31 mW | 1219 s |

Lock time is the first reference edge after which every |t_fb - t_ref| stays under 100 ps. The
mean error is the loop's static phase error, fb early. No random jitter or phase noise is given
yet: the runs are noiseless, and the estimate from device noise comes with the loop model.

![Lock transient at the typical corner](doc/plots/lock_typical.png)

![Tuning curves at the typical corner](doc/plots/tuning_curves.png)

The plots come from `doc/plots/lock.sh` and `doc/plots/tuning.sh` (gnuplot scripts beside them),
run on the waveforms and figures of the same CI run.

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (which brings ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`) and run the work:

| Command | What it does |
|---|---|
| `make setup lock-typical` | The main job: the whole loop on transistors at the typical corner, locking at 600 MHz from a preset band and control voltage with a 1 ns reference phase error, and its plot in `doc/plots/lock_typical.png`. |
| `make setup test` | The tests: the measurement program's and the loop model's tests and the blocks bench's own arithmetic, then `signoff run` on every configuration in `signoff/`, the list of open items, and a closing count. CI runs this command. |

`make setup` installs the Debian packages the project uses (g++, make, gawk, patch, gnuplot) and
needs root. Icarus Verilog and Verilator come with the machine, and `make setup` checks for them.

`signoff` is the project's sign-off tool and is needed. It runs the benches in `bench/` at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/shoclk.limits.toml`, a locked copy that is never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which the test command prints. The present state
ends SIGNOFF OPEN: the seven analog blocks and the closed loop are built and meet their rows at
every corner on the schematic, while the controller, the loop model, the ring's layout and the
rows that rest on them are still open.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the seven blocks and the top level that joins them |
| `rtl/` | the controller shoclk_ctrl in SystemVerilog, described in `doc/controller.md` |
| `model/` | the C++17 loop model around the Verilated controller (`build/bin/shoclk-model`), described in `doc/model.md` |
| `bench/` | ngspice decks and bench scripts, and the controller's bench driver |
| `measure/` | the C++17 measurement program that the benches call (`build/bin/shoclk-measure`) |
| `tests/` | the measurement and model tests, the controller's self-checking bench and reset test, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design description, controller and model manuals, review table, failure notes, plots and their scripts |

All packages the project uses come from Debian's archive or with the machine; nothing is fetched
from elsewhere.
