# Ring cell layout

The drawn cell shoclk_ring holds the ring of `spice/shoclk_ring.sp`: the three Schmitt stages with
their starving devices, the starving reference mirrors, the band switches, the power-down holds
and the squaring inverters. The converter and its legs stay schematic. `layout/shoclk_ring.py`
places the kit's nmos, pmos, ntap1 and ptap1 PCells and draws every wire as shapes on metal1,
metal2 and one metal3 strap. The cell is 53.01 by 26.63 um, 1411.7 um2.

![ring cell](plots/ring_layout.png)

The cell is built in two mirrored halves about the middle line, NMOS below and PMOS above, each
with a stack row near the middle, a side channel and a starving row. The outermost rows are the
supply rails, 2 um of metal1 over a substrate tie strip (vss) and an NWell tie strip (vdd). All
PMOS sit in one NWell tied to vdd, all NMOS in the substrate tied to vss, and vss is the only
substrate net.

- Starving rows: from the left, the power-down offs and the references (xnref_off, xnref, xpcopy
  below, xpref_off, xpref above), then the three starving devices. Sources run straight out to
  the rail, drains share a 0.4 um metal2 strap across each device, and every gate of a row sits
  on one metal1 bar on its inner side, which is nsum below and psum above. xpcopy's drain reaches
  psum on metal3.
- Stack rows: the three stages side by side in the middle of the cell, over the second starving
  device, then the holds and the squaring inverters. In each stage the two series devices share
  one poly bar, contacted between them, and the output is the second device's drain. The P and N
  rows share their slots, so each stage's input and output wires cross the 2.3 um middle channel
  straight. The band switches stand at the left of the NMOS stack row, their nsum sources dropped
  straight onto the nsum bar.
- Middle channel: only the ring tracks. ring1 and ring2 go from each output to the next stage's
  input on one metal2 track; ring3 returns to stage 1 and on to the first squaring inverter on a
  second track 0.8 um away. The band lines use the same two heights at the left.
- Side channels: the stack-node bridges (s*_pm, s*_nm) in metal1 at the stack row's outer edge,
  then metal2 tracks for the other supply (the feedback drains), the own supply (hold and squaring
  sources, and the well and substrate ties at both ends of each stack row), the power-down line,
  and the 0.4 um tracks that bring the first and third starving drains in. The second starving
  drain drops straight down from its strap. Two metal1 risers at the right join the supply tracks
  to the rails.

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
working tree on commit 56fbcba, summed by `layout/net_capacitance.sh`. Each figure is every
capacitor on the net, to the supplies and to the other nets; the junctions of the drawn
diffusions are not in it, since the netlist gives them to the device models as ad, as, pd and ps.

| Net | Wiring (fF) | Of it to vdd and vss (fF) |
|---|---:|---:|
| ring1 | 3.60 | 1.31 |
| ring2 | 3.64 | 1.34 |
| ring3 | 5.10 | 2.08 |
| s1_pm | 2.23 | 0.72 |
| s2_pm | 2.24 | 0.71 |
| s3_pm | 2.24 | 0.71 |
| s1_nm | 1.24 | 0.40 |
| s2_nm | 1.25 | 0.40 |
| s3_nm | 1.25 | 0.40 |
| s1_p | 7.03 | 4.11 |
| s2_p | 7.06 | 4.05 |
| s3_p | 8.06 | 5.17 |
| s1_n | 4.62 | 2.52 |
| s2_n | 4.90 | 2.72 |
| s3_n | 5.62 | 3.02 |
| nsum | 25.86 | 18.93 |
| psum | 33.19 | 25.97 |
| clk_vco | 1.02 | 0.84 |

ring3 carries more than the other two ring nodes: the return track across all three stages, the
third hold and the first squaring inverter. Of each ring node, 1.27 to 1.29 fF is coupling to its
own stage's stack nodes, most of it between the output drain and the source beside it in the
second device of each stack, and 0.55 to 0.58 fF is coupling between ring3 and the other two.

## Build and check

| Step | Command |
|---|---|
| GDS, never committed | `make layout` writes build/gds/shoclk_ring.gds |
| DRC, LVS and extraction | `signoff run signoff/shoclk_ring.toml --only drc,lvs,pex` |
| extracted netlist | `signoff extract signoff/shoclk_ring.toml shoclk_ring` writes build/extracted/shoclk_ring.spice |
| capacitance table | `layout/net_capacitance.sh build/extracted/shoclk_ring.spice ring1 ring2 ring3 ...` |
| picture | `make layout-plot` rewrites doc/plots/ring_layout.png |
| layout fault | `signoff run signoff/shoclk_ring.toml --only faults` |

In the working tree on commit 56fbcba, DRC finds no error in the kit's deck (antenna and density
rules are not run for this cell), LVS matches 40 devices and the 12 ports in the schematic's order,
the extraction holds 125.4 fF of wiring in all, and the fault layout_band_gate, which takes
xsw_1's gate to the band0 line, fails LVS.

A change of w, l or ng in the schematic is an edit of the size table at the top of the script.
The stage devices, holds, squaring inverters and band switches must stay single fingers, while w
and l are free; the starving devices and the references take any number of fingers; every
finger must be a multiple of 10 nm, since the PCells draw a broken device otherwise, and the
script stops on either. Two scaled copies of the schematic and the table were drawn DRC and LVS
clean in the same way: the stage and starving devices at three times their widths, the starving
devices on twice the fingers and the references at 1.5 times on six (3930 um2); and the stage,
starving and reference devices at 1.5 times their widths, with the lengths of the stages, the
squaring inverters, the starving devices and the references doubled and the starving devices on
15 fingers (2758 um2).
