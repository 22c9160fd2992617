# Ring cell layout

The drawn cell shoclk_ring holds the ring of `spice/shoclk_ring.sp`: the three Schmitt stages with
their starving devices, the starving reference mirrors, the band switches, the power-down holds
and the squaring inverters. The converter and its legs stay schematic. `layout/shoclk_ring.py`
places the kit's nmos, pmos, ntap1 and ptap1 PCells and draws every wire as shapes on metal1,
metal2 and one metal3 strap. The cell is 140.31 by 30.64 um, 4299.1 um2.

![ring cell](plots/ring_layout.png)

The cell is built in two mirrored halves about the middle line, NMOS below and PMOS above, each
with a stack row near the middle, a side channel and a starving row. The outermost rows are the
supply rails, 2 um of metal1 over a substrate tie strip (vss) and an NWell tie strip (vdd). All
PMOS sit in one NWell tied to vdd, all NMOS in the substrate tied to vss, and vss is the only
substrate net.

- Starving rows: the second stage's starving devices sit one above the other under the stack
  cluster, the first and third beside them, and the references against the first: xnref_off,
  xnref and xpcopy below, xpref_off and xpref above. The pmos row is the longer, since its
  starving devices have twice the fingers. Sources run straight out to the rail, drains share a
  1 um metal2 strap across each device, and every gate of a row sits on one metal1 bar on its
  inner side, which is nsum below and psum above. xpcopy's drain reaches psum on metal3.
- Stack rows: the three stages side by side over the second starving devices, then the holds and
  the squaring inverters. The two series devices of a stage have the same gate, so they are drawn
  as one device of twice the fingers whose columns repeat source, middle, output, middle: the
  first device's fingers lie between a source and a middle column, the second's between a middle
  and an output column, and each output column inside the device serves two fingers. The middle
  columns and the feedback device's sources meet on a metal2 strap through the row (s*_pm,
  s*_nm). The gate bar is contacted left of the first output, the outputs run in to a metal1 bar
  that also takes the feedback gate, and the P and N rows share their slots, so each stage's
  input and output wires cross the 2.3 um middle channel straight. The band switches stand at
  the left of the NMOS stack row, over the references, their nsum sources dropped straight onto
  the nsum bar and their drains on metal2 straps.
- Middle channel: only the ring tracks. ring1 and ring2 go from each output to the next stage's
  input on one metal2 track; ring3 returns to stage 1 and on to the first squaring inverter on a
  second track 0.8 um away. The band lines use the same two heights at the left.
- Side channels: each stage's source columns run out into a metal1 source bar that reaches the
  drain track of its starving device, crossing metal2 tracks for the other supply (the feedback
  drains), the own supply (hold and squaring sources, and the well and substrate ties at both
  ends of each stack row) and the power-down line. The first and third stages' drain tracks run
  out to the near end of their starving devices; the second drops straight onto its strap. Two
  metal1 risers at the right join the supply tracks to the rails.

## Currents

A stage's starving drain carries up to about 1 mA. Every wire of that path outside the devices
is drawn at 1 mA per um of width or better:

| Wire | Layer | Width (um) |
|---|---|---:|
| drain strap across each starving device | metal2 | 1.0 |
| drain track and drop to the starving device | metal2 | 1.0 |
| source bar from a stage's source columns to the track | metal1 | 2.2 (at least 1.0) |
| supply rails | metal1 | 2.0 |

The source bar meets the track through four via1 cuts. Inside the devices, the current runs in
the kit's contacted columns, 0.16 um of metal1: a starving device's drain column carries two
fingers' share, 71 uA in the pmos, while a stage's source column carries one or two fingers of
its series device, up to 0.67 mA at its outer end in the pmos and 0.5 mA in the nmos, falling to
nothing along the column.

## Ports

Each port is labelled on metal1 twice: as text on the metal1 pin layer (8/2), over a pin shape,
which Magic reads as a port, and on the metal1 text layer (8/25), which the kit's KLayout LVS deck
reads. That deck also extracts ptap1 and ntap1 as devices, so it matches only a schematic that
holds them; signoff's LVS takes them as wires.

| Port | Place |
|---|---|
| vdd, vss | the rails, at the left end |
| pd, pdb | the power-down risers at the left, from the reference offs' gates |
| band0, band1 | the gate wires of xsw_0 and xsw_3a |
| leg0, leg1, leg3 | the drains of xsw_0, xsw_1 and xsw_3a |
| nsum, psum | the gate bars of the starving rows |
| clk_vco | the second squaring inverter's output, on the middle line |

## Extracted wiring capacitance

Figures from an extraction of the drawn cell: `signoff extract signoff/shoclk_ring.toml
shoclk_ring` (signoff 1.6c, Magic, capacitance only) on the GDS that `make layout` built from the
commit 75da396, summed by `layout/net_capacitance.sh`.
Each figure is every capacitor on the net, to the supplies and to the other nets; the junctions
of the drawn diffusions are not in it, since the netlist gives them to the device models as ad,
as, pd and ps.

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
| s1_p | 17.40 | 8.80 |
| s2_p | 15.72 | 8.53 |
| s3_p | 17.01 | 10.34 |
| s1_n | 9.00 | 4.61 |
| s2_n | 9.18 | 4.76 |
| s3_n | 9.81 | 4.98 |
| nsum | 109.07 | 77.40 |
| psum | 112.16 | 92.07 |
| clk_vco | 1.02 | 0.84 |

The ring nodes carry about twice the wiring of the first sizes (3.6, 3.6 and 5.1 fF), for stage
devices three times as wide. The Schmitt feedback devices at 2 and 1.6 um
(`doc/failures/ring-small-swing-mode.md`) changed the stack nodes by 0.1 to 0.2 fF and the ring
nodes by less. Of each ring node, 2.5 to 2.7 fF is coupling to its own stage's
stack nodes, whose middle columns stand beside every output column, and 0.84 to 0.87 fF is
coupling between ring3 and each of the other two (0.55 to 0.58 fF with the first sizes). ring1
and ring2 share only 0.38 fF, so most of that lies along the return track, which runs beside the
stage-to-stage track across a wider cluster. ring3 carries more than the other two: the return
track across all three stages, the third hold and the first squaring inverter. The starving
drains (s*_p, s*_n) grew two to two and a half times with their 1 um straps, and nsum and psum
grew with the gate bars, which now run the whole length of the starving rows.

## Extracted against schematic

The extracted cell runs faster than its bare schematic (the drawn cell carries no wire estimates).
Figures are the ring bench's frequencies at each band's low and high tap, extracted over schematic:
the extracted ones from the CI run of commit f17fade, the schematic ones from `signoff sim
signoff/shoclk.toml ring --corner C --schematic` on the same ring, as `make ring-extracted` pairs
them.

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

The kit's notes expect an extracted ring at 0.45 to 0.8 of its schematic. Magic's netlist marks
each device pre_layout=0, which shortens the model's gate overlap and takes its fringe allowance
out, and the extraction does not appear to put that capacitance back; the case stands in
`signoff/pending` as a tool item, and `make ring-prelayout` reruns the extracted netlist with
pre_layout=1 as a bound (band 3 at the high tap 623 MHz at slow against 871 MHz extracted, band 0
at the low tap below 100 MHz, too slow for the bench's record). The schematic run at ss, 1.14 V,
-40 C also found band 0 at the low tap too slow for the record (three edges), so the crossings
have no ratio.

## Build and check

| Step | Command |
|---|---|
| GDS, never committed | `make layout` writes build/gds/shoclk_ring.gds |
| DRC, LVS and extraction | `signoff run signoff/shoclk_ring.toml --only drc,lvs,pex` |
| extracted netlist | `signoff extract signoff/shoclk_ring.toml shoclk_ring` writes build/extracted/shoclk_ring.spice |
| capacitance table | `layout/net_capacitance.sh build/extracted/shoclk_ring.spice ring1 ring2 ring3 ...` |
| picture | `make layout-plot` rewrites doc/plots/ring_layout.png |
| layout fault | `signoff run signoff/shoclk_ring.toml --only faults` |

In the CI run of commit f17fade, `signoff run signoff/shoclk_ring.toml` found no DRC error in the
kit's deck (antenna and density rules are not run for this cell), LVS matched 40 devices and the
12 ports in the schematic's order, the cell is 4299.1 um2, the configuration's own ring bench gave
band 3 at the high tap 870.9 MHz at slow, 1096.6 at typ and 1341.1 at fast (drawn_range_high),
and the fault layout_band_gate, which takes xsw_1's gate to the band0 line, failed LVS as it
should; the cell has not changed since.

## Sizes

A change of w, l or ng in the schematic is an edit of the size table at the top of the script,
and any device may have several fingers. The limits, on which the script stops:

- every finger is a multiple of 10 nm, since the PCells draw a broken device otherwise;
- the two series devices of a stage (xs*_p1 and xs*_p2, xs*_n1 and xs*_n2) have the same size,
  since they share their diffusions.

The band switches are drawn in the fewest equal fingers no taller than the stages' nmos fingers,
so they never widen the side channel: today 24, 48 and 64 um as 8, 16 and 25 fingers. LVS merges
them back into the schematic's single devices. When the P and N series devices differ in l, the
script shifts one of them so that their first output columns meet the same crossing wire. If the
switches are longer than the nmos references, the references move left to make room. Five
scaled copies of the schematic and the table were drawn DRC and LVS clean in the same way:

| Copy | Area (um2) |
|---|---:|
| every width 1.5 times | 5351.4 |
| stages, starving devices, references and switches at about two thirds of their widths, starving devices and references on 25 and 50 fingers | 3952.8 |
| stages on 4 and 3 fingers, feedback devices and holds on 2, squaring inverters twice as wide on 2, starving devices on 16 and references on 32 | 3355.2 |
| pmos stages, holds, squaring inverters and nmos feedback devices at twice the length, starving devices at 1.5 times | 4801.0 |
| nmos stages 1.5 times as wide at twice the length on 3 fingers; nmos squaring inverters, pmos feedback devices and xhold_2 at twice the length | 4299.1 |
