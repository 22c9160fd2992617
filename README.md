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

No table has been written yet.

<!-- results end -->

## Running it

Two commands do all the set-up on a fresh machine of this project's kind (which brings ngspice,
the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`) and run the work:

| Command | What it does |
|---|---|
| `make setup lock-typical` | The main job: the whole loop on transistors at the typical corner, locking at 600 MHz from a preset band and control voltage with a 1 ns reference phase error, and its plot in `doc/plots/lock_typical.png`. |
| `make setup test` | The tests: the measurement program's tests, then `signoff run` on every configuration in `signoff/`, the list of open items, and a closing count. CI runs this command. |

`make setup` installs the Debian packages the project uses (g++, make, gawk, patch, gnuplot) and
needs root.

`signoff` is the project's sign-off tool and is needed. It runs the benches in `bench/` at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/shoclk.limits.toml`, a locked copy that is never edited here. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which the test command prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the seven blocks and the top level that joins them |
| `bench/` | ngspice decks and bench scripts; `bench/behavioural/` holds the behavioural blocks the loop was first closed on |
| `measure/` | the C++17 measurement program that the benches call (`build/bin/shoclk-measure`) |
| `tests/` | the measurement tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design description, review table, failure notes, plots and their scripts |

All packages the project uses come from Debian's archive or with the machine; nothing is fetched
from elsewhere.
