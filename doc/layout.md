# Ring cell layout

The drawn cell shoclk_ring holds the ring of `spice/shoclk_ring.sp`: the three Schmitt stages with
their starving devices, the starving reference mirrors, the power-down holds and the squaring
inverters. The converter and its band switching stay schematic, and its legs meet the cell at
nsum. `layout/shoclk_ring.py` places the kit's nmos, pmos, ntap1 and ptap1 PCells and draws every
wire as shapes on metal1, metal2 and one metal3 strap. It reads every device's w, l and ng from the
schematic's .subckt through `layout/schematic.py`, so the two cannot differ. The cell is 360.09 by 39.64 um, 14274.0 um2
(`signoff run signoff/shoclk_ring.toml --only drc,lvs`, hand run on commit 3d19bcc).

![ring cell](plots/ring_layout.png)

The cell is built in two mirrored halves about the middle line, NMOS below and PMOS above, each
with a stack row near the middle, a side channel and a starving row. The outermost rows are the
supply rails, 6 um of metal1 over a substrate tie strip (vss) and an NWell tie strip (vdd). All
PMOS sit in one NWell tied to vdd, all NMOS in the substrate tied to vss, and vss is the only
substrate net.

- Starving rows: xnref_off, xnref and xpcopy below, xpref_off and xpref above, then the three
  stages' starving devices, the second centred under the stack cluster. The pmos row sets the
  cell's length: four devices of 56 fingers of 4 um. Sources run straight out to the rail, drains
  share a 1 um metal2 strap across each device, and every gate of a row sits on one metal1 bar on
  its inner side, which is nsum below and psum above. xpcopy's drain reaches psum on metal3.
- Stack rows: the three stages side by side, each with its feedback device and hold, then the
  squaring inverters. The two series devices of a stage have the same gate, so they are drawn as
  one device of twice the fingers whose columns repeat source, middle, output, middle: the first
  device's fingers lie between a source and a middle column, the second's between a middle and an
  output column, and each output column inside the device serves two fingers. The middle columns
  and the feedback device's sources meet on a metal2 strap through the row (s*_pm, s*_nm). The
  gate bar is contacted left of the first output, the outputs run in to a metal1 bar that also
  takes the feedback gate, and the P and N rows share their slots, so each stage's input and
  output wires cross the 2.3 um middle channel straight.
- Middle channel: only the ring tracks. ring1 and ring2 go from each output to the next stage's
  input on one metal2 track; ring3 returns to stage 1 and on to the first squaring inverter on a
  second track 0.8 um away.
- Side channels: each stage's source columns run out into a metal1 source bar that reaches the
  drain track of its starving device, crossing metal2 tracks for the other supply (the feedback
  drains), the own supply (hold and squaring sources, and the well and substrate ties at both
  ends of each stack row) and the power-down line, which runs from the reference off device's gate
  to the holds of its half. Each drain track drops onto its starving device's strap where the
  device lies under the source bar, or at the device's near end. Two metal1 risers at the right
  join the supply tracks to the rails.

## Currents

Each stage's starving devices carry nsum's current I: xs*_ns equals xnref, xpcopy mirrors I/2
into psum, and xs*_ps is twice xpref. Every wire of these paths outside the devices is
drawn for 1 mA per um of width:

| Wire | Layer | Width (um) | Carries | Holds I up to (mA) |
|---|---|---:|---|---:|
| drain strap across each starving device | metal2 | 1.5 | I | 1.5 |
| drain track and drop to the starving device | metal2 | 1.5 | I | 1.5 |
| source bar from a stage's source columns to the track | metal1 | 2.2 | I | 2.2 |
| vss rail, at most | metal1 | 6.0 | 4.5 I | 1.33 |
| vdd rail, at most | metal1 | 6.0 | 3.5 I | 1.71 |

The rails carry the most where the level above takes the supply from them; all of xnref's I, the
I/2 of xpcopy and the three stages' I reach vss. The rails therefore bound nsum's current at
1.33 mA, above the converter's largest current, 1.15 mA in band 3 at the high tap at the fast corner
(hand DC run of the converter's schematic into the extracted ring on commit 56b1866). The source bar meets the track
through four via1 cuts. Inside the devices, the current runs in the kit's contacted columns,
0.16 um of metal1.

## Ports

Each port is labelled on metal1 twice: as text on the metal1 pin layer (8/2), over a pin shape,
which Magic reads as a port, and on the metal1 text layer (8/25), which the kit's KLayout LVS deck
reads. That deck also extracts ptap1 and ntap1 as devices, so it matches only a schematic that
holds them; signoff's LVS takes them as wires.

| Port | Place |
|---|---|
| vdd, vss | the rails, at the left end |
| pd, pdb | the power-down risers at the left, from the reference offs' gates |
| nsum, psum | the gate bars of the starving rows, at their left ends |
| clk_vco | the second squaring inverter's output, on the middle line |

## Extracted netlist for simulation

Magic's netlist from signoff marks every transistor pre_layout=0, which in the kit's model shortens
the gate overlap and charge lengths on the understanding that the extraction adds the overlap
back, and Magic's IHP style does not. Every bench therefore simulates the netlist that `make
extracted` builds: Magic's (`signoff extract`, build/extracted/shoclk_ring.spice) with every
transistor at pre_layout=1 and its parallel fingers merged by `shoclk-measure merge-fingers`, in
build/extracted/shoclk_ring_merged.spice. The cell's `extracted` key gives it to signoff, whose
pex check matches it against the schematic. On the present cell its 737 fingers become 36 devices
and its 135 capacitors (773.8 fF) pass unchanged, as `make extracted` reports them at commit
9d46a14.

A merged device is one finger repeated by m, with the junction areas and perimeters shared out
evenly. A device with w and ng summed simulates differently: the kit divides the outer gate
fringe (cfrw) by ng, so such a device keeps the fringe of one finger alone, 1.6 fF less gate
capacitance for each further nmos finger of 4 um at l = 0.52 um by a hand .op and .ac comparison.
The table below compares the netlists on an earlier cell, of commits 91541e2 and e99704a, whose
extractions are the same and had 437 fingers. Its figures are from hand runs of the ring alone: 600 uA into nsum from vdd, pd low, the clock
buffer with the kit's standard cells on clk_vco and 200 fF on clk, typ, trapezoidal, 20 ps step,
70 ns; frequency over 20 cycles from the fourth, CPU from ngspice's `rusage all`.

| Netlist | Devices | Frequency (MHz) | Analysis CPU (s) |
|---|---:|---:|---:|
| schematic, no wiring | 36 | 953.2 | 4.1 |
| Magic's, pre_layout=0 | 437 | 1182.4 | 39.7 |
| Magic's, pre_layout=1 | 437 | 804.52 | 30.9 to 33.8 |
| merged as m copies, pre_layout=1 (`make extracted`) | 36 | 804.52 | 4.0 to 4.3 |
| merged with w and ng summed, pre_layout=1 | 36 | 887.0 | 4.2 |

The merged netlist gives the same frequency as Magic's with pre_layout=1 to 1 kHz at an eighth of
its CPU; the two CPU figures are of two runs each, one beside the other.

## Extracted wiring capacitance

Each figure is every capacitor on the net, to the supplies and to the other nets, from the netlist
of `make extracted` on commit e99704a, summed by `layout/net_capacitance.sh` (Magic's netlist gives
the same sums). The junctions of the drawn diffusions are not in it, since the netlist gives them
to the device models as ad, as, pd and ps.

| Net | Wiring (fF) | Of it to vdd and vss (fF) |
|---|---:|---:|
| ring1 | 6.79 | 2.24 |
| ring2 | 6.83 | 2.26 |
| ring3 | 8.72 | 3.00 |
| s1_pm | 3.69 | 0.39 |
| s2_pm | 3.69 | 0.39 |
| s3_pm | 3.69 | 0.39 |
| s1_nm | 2.09 | 0.34 |
| s2_nm | 2.08 | 0.33 |
| s3_nm | 2.06 | 0.35 |
| s1_p | 33.49 | 16.66 |
| s2_p | 27.48 | 15.95 |
| s3_p | 30.48 | 19.29 |
| s1_n | 15.86 | 8.26 |
| s2_n | 14.80 | 8.22 |
| s3_n | 16.28 | 9.19 |
| nsum | 114.08 | 94.81 |
| psum | 166.81 | 133.25 |
| clk_vco | 1.02 | 0.84 |

Of each ring node, 2.5 to 2.7 fF is coupling to its own stage's stack nodes, whose middle columns
stand beside every output column, and 0.86 to 0.88 fF is coupling between ring3 and each of the
other two. ring1 and ring2 share only 0.38 fF, so most of that lies along the return track. ring3
carries more than the other two: the return track across all three stages, the third hold and the
first squaring inverter. With starving devices of twice the width, the starving drains (s*_p,
s*_n) carry 1.6 to 1.9 times and psum 1.5 times their wiring on the cell of commit 75da396.

## Build and check

| Step | Command |
|---|---|
| GDS, never committed | `make layout` writes build/gds/shoclk_ring.gds |
| netlist for simulation, never committed | `make extracted` writes build/extracted/shoclk_ring_merged.spice |
| DRC, LVS and the extracted netlist | `signoff run signoff/shoclk_ring.toml --only drc,lvs,pex` |
| capacitance table | `layout/net_capacitance.sh build/extracted/shoclk_ring_merged.spice ring1 ring2 ring3 ...` |
| schematic reader's tests | `make test-layout` |
| picture | `make layout-plot` rewrites doc/plots/ring_layout.png |
| layout fault | `signoff run signoff/shoclk_ring.toml --only faults` |

On commit e99704a, `signoff run signoff/shoclk_ring.toml --only drc,lvs,pex,faults` found no DRC
error in the kit's deck (antenna and density rules are not run for this cell), LVS matched 36
devices and the 7 ports in the schematic's order, the merged netlist matched the schematic with
444.13 fF of wiring, and the fault layout_hold_line, which ends the pd line at xhold_1 and leaves
xhold_3's gate on its own, failed LVS as it should.

## Sizes

A change of w, l or ng in the schematic needs no edit of the script, and any device may have
several fingers; the placement follows each device's drawn width. The stack cluster sits centred
over the second stages' starving devices, and when it is wider than the starving rows the first
and third stages' starving devices move out under their stages. The script stops with a message
and writes no GDS when:

- the schematic lacks a device or a port that the script draws, or has one that it does not, or
  gives a device another kind than its half;
- a device line has a parameter other than w, l and ng, or a model other than sg13_lv_nmos and
  sg13_lv_pmos;
- a finger is no multiple of 10 nm, since the PCells draw a broken device otherwise;
- the two series devices of a stage (xs*_p1 and xs*_p2, xs*_n1 and xs*_n2) differ in size, since
  they share their diffusions;
- the first outputs of a stage's P and N pairs do not line up, or its input contact comes within
  0.42 um of the first output;
- a starving device is narrower than its 1.2 um drain drop, or two stages' drain tracks meet.

When the P and N series devices differ in l, the script shifts one of them so that their first
output columns meet the same crossing wire. Copies of commit e99704a with the schematic changed as
below were drawn DRC and LVS clean by `signoff run signoff/shoclk_ring.toml --only drc,lvs`:

| Copy | Area (um2) |
|---|---:|
| references xnref and xpref at 168 um on 42 fingers, xpcopy at 84 um on 21 | 6014.3 |
| starving devices on fingers of 8 um (28 and 14) | 5421.6 |
| starving devices and references on 4 fingers of 4 um (xpcopy and xs*_ns on 2) | 986.9 |
| series pmos at 16 um on 4 fingers, series nmos at 9 um on 3, pmos feedback on 2, nmos holds on 2, second squaring pmos on 2 | 6400.4 |
| series pmos at 48 um on 12 fingers, series nmos at 24 um on 8 | 6400.4 |
| series pmos at l = 0.26 um, starving devices at 1.04 um | 9077.1 |
