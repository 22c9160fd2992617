# shoclk

shoclk is an integer-N clock synthesiser for the per-tile clock of an accelerator in IHP SG13G2.
It multiplies a 50 MHz reference by 6 to 12, giving 300 to 600 MHz in 50 MHz steps, from a
1.2 V supply over -40 to 125 C. The oscillator runs at the output frequency. It is a three-stage
ring of current-starved Schmitt-trigger inverters whose starving currents come from the control
voltage through a V-to-I converter and mirrors, with four current bands for the coarse range.
The ring, its starving mirrors and its band switches are drawn by a KLayout script from the
kit's PCells, and every bench simulates that cell extracted from its layout.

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

Made by doc/results_table.sh from the spec table of `signoff run signoff/shoclk.toml in .ci/run on a clean clone of commit 1d39b38, 2026-12-22`. Figures are from the schematic with wire estimates, as each row's status says.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 51.433 | ps | typ | 51.433 | 51.433 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 74.725 | ps | slow | 51.433 | 74.725 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 9.2287 | % | typ | 2.7268 | 9.2287 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 1.1434 | mW | typ | 1.1434 | 1.1434 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 40.026 | ps | fast | 29.372 | 40.026 | missed on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 40.026 | ps | fast | 29.372 | 40.026 | missed on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -138.92 | dBc/Hz | fast | -142.77 | -138.92 | missed on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.8268 | MHz | typ | 1.8268 | 2.4981 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 59.933 | deg | slow | 59.933 | 62.738 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 2.1575 | us | slow | 1.8875 | 2.1575 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.4525 | us | slow | 2.1025 | 2.4525 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 | 198.77 | MHz | slow | 166.2 | 198.77 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 710.32 | MHz | slow | 710.32 | 1102.1 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 19.787 | % | slow | 19.787 | 43.597 | met on the schematic |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -64.207 | dBc | typ | -89.651 | -64.207 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 | 63.999 | ps | slow sample 8 | 0.56624 | 63.999 | met on the schematic |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 1.9701 | ps | slow | 1.494 | 1.9701 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.011112 | % | fast | -0.011112 | -0.0027186 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.187e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2617e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 271.99 | MHz | fast temp=125 vdd=1.14 | 271.99 | 271.99 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 16.941 | % | fast temp=125 vdd=1.14 | 16.941 | 25.459 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 652.42 | MHz | slow temp=-40 | 652.42 | 652.42 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 31.643 | % | slow temp=-40 | 31.643 | 47.254 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 | 4.782 | ns | fast | 4.011 | 4.782 | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |

<!-- results end -->

LOOP_SECTION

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
the list of open items in `signoff/pending`, which the test command prints. STATUS_PARAGRAPH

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
