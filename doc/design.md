# shoclk design

shoclk is a type II, third-order charge-pump PLL. A tri-state detector compares the 50 MHz
reference with the divided clock, a current-steering pump charges a passive filter, and the filter
voltage vctrl tunes a three-stage ring of current-starved Schmitt-trigger inverters through a
V-to-I converter and current mirrors. A TSPC divider closes the loop with N = 6 to 12. A
constant-gm reference biases the ring's keep-alive leg and the pump's amplifiers, and a gated
inverter chain drives the tile's 200 fF clock tree.

The control window is set by three ladder taps that are fixed fractions of vdd: 0.29, 0.48 and
0.667 (0.35, 0.575 and 0.80 V at 1.2 V). The controller works in taps and counts, never in volts.

Figures here are from the schematic with wire estimates, in the CI run of commit b71c983, unless a
hand run of one bench is named beside them; oscillator figures name their runs, with the ring
extracted from its layout.

## Blocks

| Block | File | Ports | Transistors |
|---|---|---|---|
| bias | `spice/shoclk_bias.sp` | vdd vss pd ibp ibn | 17, one rppd, one cap_cmim |
| detector | `spice/shoclk_pfd.sp` | vdd vss ref fb rst up upb dn dnb win | 80, one rppd, one cap_cmim |
| pump | `spice/shoclk_cp.sp` | vdd vss up upb dn dnb cp_en trim3 trim2 trim1 trim0 pre_en pre_sel1 pre_sel0 ibn vctrl vc1 | 117, 106 rppd, three cap_cmim |
| filter | `spice/shoclk_lpf.sp` | vctrl vc1 vss | four rppd units, five cap_cmim |
| converter | `spice/shoclk_vtoi.sp` | vdd vss vctrl pd ibp band1 band0 pdb nsum psum | 72, 15 rppd, one rhigh, nine cap_cmim |
| ring, drawn | `spice/shoclk_ring.sp`, `layout/shoclk_ring.py` | vdd vss pd pdb nsum psum clk_vco | 36 |
| divider | `spice/shoclk_div.sp` | vdd vss clk_vco ratio3 ratio2 ratio1 ratio0 load rst fb | 294 |
| clock buffer | `spice/shoclk_clkbuf.sp` | vdd vss clk_vco clk_en clk | 8 and the kit's sg13g2_lgcp_1 |

Buses are split into one port a bit, most significant first. Control pins are at logic levels of
0 and vdd. Junction areas come from the kit's model, which computes them from w and the number
of fingers with the drawn end and shared diffusion lengths when they are not given. Every
internal net with a real wire carries an estimated wire capacitance.

### Oscillator

An amplifier holds an rppd node at vctrl, so the converter's current follows vctrl / R and does
not depend on a threshold voltage. The low tap is only 0.35 V, where a plain source-degenerated
NMOS would leave almost no overdrive and the tuning curve would flatten. The amplifier has an NMOS
and a PMOS input half folded into one output, so it works from 0 V to above the high tap at every
corner, and source resistors on its output device and legs keep it stable. A second, small loop
sinks a fixed current from the same node: a PMOS-input amplifier holds offset_ref across 2.5 kOhm
of rppd under an NMOS, xres's width at 0.82 of its length. offset_ref is five sevenths of the gate
voltage of an 80 um by 1 um NMOS diode in weak inversion, fed 30 uA from a cascoded copy of the bias
block's current and divided by a ladder of seven 7.3 kOhm rppd units (failure notes "Threshold
reference held straight across the fixed part's resistor" and "Cascode gate of the threshold's
current source sat near vss"). In lock the loop holds vctrl
against vss, so a fixed part must not follow vdd either. The earlier fixed part of vdd / 7 did, and
it gave about half of the ring's supply pushing. The threshold falls with temperature and is
highest on slow devices, so the fixed part is largest where the ring is slowest, which narrows the
ring's own spread. A fixed part from the bias block's current would have spread 2.7 : 1 the other
way (6.4 uA at ss, 1.14 V, -40 C and 17.2 uA at ff, 1.14 V, 125 C). What the fixed part keeps of
the supply comes from the bias block's current through the diode, 16 % a volt at typical and 34 %
at ff, 1.14 V, 125 C, against 86 % with vdd / 7 (DC runs 60 mV apart on the commits of the table
below). Four PMOS legs mirror the output device into nsum:
a base leg of 1.0625 times the output device and legs of 0.5, 1.1875 and 0.25 that band0, band1 and
both bits switch in, so the bands take 1.0625, 1.5625, 2.25 and 2.9375 times its current, steps of
1.47, 1.44 and 1.31. Each band tunes 1.81 to 1.95 : 1 in current between the taps. The steps were
chosen on the ring bench's frequencies of the vdd / 7 converter against the converter's DC currents,
interpolated in current, and the ring bench then agreed with that table within 1.6 %.

The fixed part and its share of the output device's current at the middle tap, and offset_s (DC
runs of the converter's schematic into the ring's mirror devices, hand runs on commit 646be67,
with the vdd / 7 converter of commit ceaa014 beside them):

| | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| fixed part, uA | 66.1 | 55.0 | 74.1 | 76.3 | 53.1 |
| share | 25.7 % | 25.4 % | 24.8 % | 31.5 % | 21.2 % |
| offset_s, V | 0.164 | 0.153 | 0.164 | 0.206 | 0.121 |
| vdd / 7 converter, uA and share | 54.0, 22.1 % | 46.6, 22.4 % | 63.2, 21.9 % | 46.5, 21.9 % | 58.2, 22.7 % |

The fixed part settles within 1 mV on offset_s 24 to 48 ns after pd falls (transient runs of the
same schematic at typ and both crossings, band 2 at the middle tap).

The source resistors are 9.25 um long, half
the earlier length, because the fixed part raised the output device's current and at 18.5 um it
lost saturation at the high tap (failure note "Fixed part of the band current, first sizes"). A band is switched at its leg's
gate, which a transmission gate ties to amp_out or a PMOS holds at vdd, so no switch sits in a
leg's current path and no band loses headroom to it. A keep-alive current of about 20 uA from the
bias block keeps the ring running at vctrl = 0. A hand-over leg of half the output device feeds the
keep-alive's own diode, so the keep-alive falls to nothing as the converter's current passes it,
below the low tap at every corner, and band 0 at the low tap carries the converter's current
alone. A fixed keep-alive followed the bias block's reference up to 36 uA at ff, 1.14 V, 125 C,
where it put band 0 at the low tap in the ring's partial-swing mode at 381 MHz (failure note "Band
0 at the low tap ran in the ring's partial-swing mode at the fast-hot crossing"). A start boost, a
PMOS into nsum whose gate the kick line pulls down through a cmim capacitor and an rhigh resistor
lets back in about 20 ns, carries the ring through its first stage transitions on the keep-alive
at ss, 1.14 V, -40 C.

The converter's current into nsum, in uA, at the low and high taps (same DC runs):

| Band | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| 0 | 194.1 / 366.6 | 163.7 / 307.8 | 224.9 / 427.8 | 186.8 / 338.0 | 186.9 / 364.5 |
| 1 | 285.3 / 538.9 | 240.6 / 452.5 | 330.6 / 629.1 | 274.7 / 496.9 | 274.6 / 535.7 |
| 2 | 410.2 / 774.6 | 345.9 / 650.2 | 475.4 / 904.3 | 394.8 / 714.1 | 394.7 / 769.9 |
| 3 | 546.8 / 1032.6 | 461.0 / 866.5 | 633.8 / 1205.7 | 526.3 / 951.8 | 526.0 / 1026.0 |
| vctrl = 0, band 0 | 33.0 | 43.6 | 30.8 | 19.4 | 67.1 |

At vctrl = 0 the amplifier cannot hold vtoi at 0 V against the fixed part's sink, and vtoi rests
near 68 mV at ff, 1.14 V, 125 C, so band 0 there carries the converter's current as well as the
keep-alive.

Each stage is a six-transistor Schmitt inverter starved from both rails. The switching devices
use the minimum length, because at 0.26 um the ring topped out near 560 MHz in a hand run at
typical. The starving devices, which set the current and carry most of the flicker noise, use
0.52 um, and each stage's pair is as wide as the reference mirrors, so a stage carries all of
nsum's current. At a quarter of that width the overdrive took the starving devices out of
saturation on the stack's swing at 1.14 V and the ring compressed at the top of band 3
(failure note "The bands could not cover the range once the gate overlap came back"). Every stage device was doubled from half of nsum's
share for the phase noise (failure note "Jitter over the row at fast, from the ring's own devices"). The Schmitt's feedback devices are
a third of the series pmos and half of the series nmos in width, twice their earlier share, so the
middle nodes settle within every half period and the hysteresis does not depend on the period.
With the earlier feedback devices the ring had a full-swing and a partial-swing way of running at
low current, its frequency rose 1.5 to 2.5 times faster than its current between them, and a
record could pass from one to the other within 30 cycles (failure note "Two ways of running at low current").

The extracted ring keeps one running mode at both crossings (design review, row S1). `make
ring-ramp` feeds the extracted ring alone a current into nsum, where every leg of the converter
delivers it, with the converter held in power-down for its capacitance on nsum and psum. The
current rises from below the current at vctrl = 0 to band 0's at the low tap in 20 us and falls
back in another 20 us, 1/I linear in time so that each cycle changes it by about the same fraction.
Each cycle's frequency at ring3 is set against the current at its middle, and the two halves are
compared at 40 currents. Ring3 swings from rail to rail in every cycle of both halves, and the way
down runs faster than the way up by a lag that halves with the ramp's speed: a 10 us ramp gave
twice the difference below 100 uA, and the mean of the halves moved by at most 0.04 % there and
0.26 % at the top. The largest step from one cycle to the next is 3.6 %, against the factor of 1.5
to 2.5 between the earlier ring's modes. Figures from the extracted ring, `make ring-ramp` with the
circuits and ramp files of commit 7b7440a (run on a side branch that held only those), with the 10 us
ramp from hand runs of the same files:

| | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|
| current at vctrl = 0, band 0, uA | 19.4 | 67.1 |
| ramp, uA | 12.0 to 186.8 | 20.0 to 186.9 |
| frequency near the ends, mean of the halves, MHz | 8.53 at 13.2 uA, 174.3 at 177.5 uA | 26.56 at 22.0 uA, 239.8 at 177.6 uA |
| cycles up, down | 535, 536 | 1198, 1201 |
| largest up/down difference, % (at uA) | 1.04 (166) | 0.50 (168) |
| the same on the 10 us ramp, % (at uA) | 1.26 (145) | 0.75 (168) |
| up/down difference below 100 uA, % | 0.17 to 0.39 | 0.11 to 0.27 |
| ring3's highest low, lowest high, V | -0.02, 1.19 | 0.02, 1.16 |
| largest cycle-to-cycle step, % | 3.6 | 1.6 |
| CPU of the ramp's transient, s | 626 | 769 |

Steps of at most 0.2 ns leave 7 or more time points across every edge of ring3, but only 29 to 46
points a cycle at the top of the ramp, where the absolute frequency reads high: a held 186.9 uA at
ff, 1.14 V, 125 C gives 255.4 MHz at 0.2 ns and 250.5 MHz at 50 ps (hand runs of the same files).
Both halves share the step, so the comparison stands. Steps of 0.5 and 1 ns stopped the run on a
time step too small at nsum. The ramp's measurement fails a record with fewer than five time points
across an edge of ring3, and its tests (`make test-ramp`, part of the test command) run it on
made-up waveforms with known differences between the halves, either way and in both orders.

With the threshold's fixed part each band tunes 1.37 to 2.25 : 1 in frequency between the taps,
widest in band 0. The ring bench prints each band margin beside its rows: each overlap against the
11.41 % that the controller's drift margin of 13/256 needs with 1 % to spare, band 0 at the low tap
against 280 MHz and band 3 at the high tap against 640 MHz. Frequencies in MHz, ring bench on the
extracted ring, hand runs of commit 646be67 at each condition, with the vdd / 7 converter of
commit ceaa014 in brackets:

| | typ | slow | fast | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| band 0, low tap | 208.6 (175.8) | 219.9 (193.4) | 200.8 (174.9) | 178.9 (131.5) | 250.3 (240.5) |
| band 0, high tap | 428.8 (389.0) | 391.8 (364.8) | 451.9 (406.4) | 336.7 (287.5) | 515.8 (495.5) |
| band 1, low tap | 331.1 (320.8) | 321.5 (317.0) | 329.0 (323.5) | 275.1 (236.2) | 391.7 (420.2) |
| band 1, high tap | 593.9 (593.7) | 510.1 (512.1) | 675.2 (680.6) | 466.9 (443.9) | 693.5 (718.7) |
| band 2, low tap | 475.7 (491.9) | 427.3 (442.7) | 508.9 (538.8) | 387.8 (362.6) | 552.2 (613.8) |
| band 2, high tap | 757.8 (788.5) | 624.0 (646.3) | 903.6 (952.0) | 600.5 (601.4) | 861.1 (914.7) |
| band 3, low tap | 600.3 (605.8) | 515.9 (523.8) | 679.1 (696.0) | 487.6 (451.2) | 685.0 (735.4) |
| band 3, high tap | 890.1 (908.9) | 706.4 (718.5) | 1087.8 (1120.3) | 708.6 (699.8) | 983.7 (1019.6) |
| overlaps 0-1, 1-2, 2-3, % | 29.5, 24.8, 26.2 | 21.9, 19.4, 21.0 | 37.4, 32.7, 33.0 | 22.4, 20.4, 23.2 | 31.7, 25.6, 25.7 |
| least overlap margin, points | 13.4 (9.3) | 8.0 (3.7) | 21.3 (14.2) | 9.0 (10.3) | 14.2 (5.7) |
| band 0 low against 280 MHz | 71.4 (104.2) | 60.1 (86.6) | 79.2 (105.1) | 101.1 (148.5) | 29.7 (39.5) |
| band 3 high against 640 MHz | 250.1 (268.9) | 66.4 (78.5) | 447.8 (480.3) | 68.6 (59.8) | 343.7 (379.6) |
| first edge after pd falls, ns | 5.3 (5.4) | 5.9 (6.0) | 4.2 (4.3) | 8.1 (8.5) | 3.7 (3.8) |

ratios_uncovered is 0 at every condition in both. The least overlap rises from 15.1 % to 19.4 %,
at the slow corner in both. The least margin of band 3 at the high tap rises from 59.8 to 66.4 MHz,
and that of band 0 at the low tap falls from 39.5 to 29.7 MHz at ff, 1.14 V, 125 C, because the
base leg grew so that the smaller steps still reach the top.

The drift margin guards a ratio against the ring's drift at a fixed control voltage, and over the
whole temperature range that drift is larger than the margin. The bench ring_drift runs every band
at the middle tap at -40 and 125 C at the slow and fast corners' supplies: band 0 moves by 20.7 %
at ss, 1.14 V and 15.6 % at ff, 1.26 V, band 3 by 2.9 and 2.6 % (hand runs of commit 9d46a14, table
in the README). Every band runs faster hot; which of its parts sets that is not traced. The loop takes such a drift up within the
window between the taps, and one beyond it drops lock and starts a new search.

A band's gain is the ring's slope times the band's current per volt, and with the fixed part a lower
band reaches a given frequency. The gain at lock for every ratio, in MHz/V, from the blocks bench
(model curve at the lock point, hand runs of commit 646be67, the vdd / 7 converter from the CI run
of commit 15dc47f in brackets):

| Ratio | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---:|---:|---:|---:|---:|---:|---:|
| typ | 493 (472) | 478 (480) | 622 (646) | 580 (602) | 544 (563) | 686 (756) | 630 (695) |
| slow | 398 (381) | 375 (519) | 445 (461) | 406 (418) | 486 (536) | 431 (471) | 470 (508) |
| fast | 525 (501) | 545 (537) | 574 (785) | 744 (772) | 726 (752) | 705 (729) | 703 (722) |

The controller locks ratio 12 in band 2 at typical (vctrl 0.529 V), band 3 at slow and band 1 at
fast. In the same runs the bandwidth after trim is 1.97 to 2.34 MHz and the phase margin 60.6 to
62.0 degrees over every ratio, and the jitter at 600 MHz is 10.29, 8.72 and 9.88 ps at typ, slow
and fast (model estimates; 10.0, 8.4 and 9.7 ps with the vdd / 7 converter in the CI run). The fixed part's
resistor is smaller than xres, so noise on offset_ref and offset_s reaches the ring 1.2 times as
strong as noise on vctrl, and the converter's noise at vctrl at 1 MHz is 52.9, 58.8 and 49.7
nV/sqrt(Hz) against 45.8, 50.7 and 45.6 in the CI run (failure note "Noise of the threshold's fixed part at four
sevenths").

The supply pushing at the lock point of ratio 12 at typical, with the ring loaded as in the loop
(divider at 12, clock buffer and 200 fF) and vctrl held at its lock voltage, falls from 196 to
116 MHz/V over 1.17 to 1.23 V:

| vdd | 1.17 V | 1.20 V | 1.23 V | chord |
|---|---:|---:|---:|---:|
| threshold fixed part, band 2, vctrl 0.529 V | 599.53 MHz | 604.11 MHz | 606.51 MHz | 116 MHz/V |
| vdd / 7 fixed part, band 2, vctrl 0.493 V | 597.24 MHz | 603.90 MHz | 609.01 MHz | 196 MHz/V |

These are hand runs of the blocks bench's load deck at each supply on commits 646be67 and ceaa014,
with the lock voltage from the blocks bench at typical on the same commit, over the last 50 ns of a
250 ns record whose two last 50 ns windows agree within 0.02 %. What remains is mostly the ring's
own pushing, which the fixed part no longer doubles. With the ring and the converter on supplies
of their own, the ring alone gives 83, 442 and -322 MHz/V at typ, slow and fast and the converter
alone 14, 21 and -16 MHz/V (hand decks at each corner's lock voltage in the CI run of commit
40af702; the README's oscillator section has the table).

The converter and its mirrors are sized for noise, because their noise at vctrl reaches the ring
unfiltered by the loop above its bandwidth. The input pairs have no degeneration and 80 uA tails,
which keeps the noise of their loads low against the pairs' transconductance and lets amp_out
slew at about 40 mV/ns. At the lock point at typical the ring cell's three mirror diodes carry 31 %
of the converter's noise power at 1 MHz, the output device and its resistor 13 %, the fixed part
with the bias block's share through it about 33 %, and the main amplifier about 7 % (a .noise run by
device, hand run on commit 40af702). Filtering the fixed part's reference and lowering the
mirrors' gm / I were sized and not adopted, and the plan's -95 dBc/Hz at 1 MHz stays out of reach
with four bands (failure note "Oscillator noise over the plan's budget at 1 MHz").

While pd is high the ring's nodes are held at a state that is not a rest point once pd falls, and
kick capacitors, driven by an inverter inside the converter rather than by the pd pin, throw the
bias nodes near their running values. Without this the three stages got current together from a
balanced state and some points never started. The ring bench's ring_startup row holds the first
clock edge after pd falls.

### Detector

ref and fb enter through equal two-inverter stages. The first is a 1 um nmos against a 0.15 um
pmos and trips near 0.4 V, and the second is skewed the other way, which halves the detector's
dependence on the edge rate of what drives each input (17 to 11 ps at typical for the divider's former
output stage against a 50 ps reference, in a hand run of two detectors sharing one reference).

Each flip-flop has a precharged arm node cleared by reset and a set node pulled low by its clock
together with the arm node, held by a weak keeper. The set stacks are 2 um wide, so the side that
sets last is fully set before reset pulls it up; with 0.6 um the later side was still near 0.15 V
then and reset 12 ps early at 100 ps of offset, which steepened the zero and spread the mismatch
samples. One and-or-invert gate combines up and dn with rst and drives the reset line, which keeps
the shortest pulses at 117 ps at the fast corner, 166 ps at typical and 227 ps at the slow one.
upb comes through two inverters and up through a pass gate and one inverter, each driver sized for
the pump's transmission gates, so each pair crosses within 3.7 to 8.3 ps.

win is defined by pulse width, not by the time after the reference edge. The plan's definition
ignored a divided clock that arrives early: a ratio change from 12 to 10 within one band let win
go high with fb 10 ns ahead. Now pulse = up or dn passes through an RC delay of about 1 ns, and a
flip-flop clocked on the falling edge of pulse stores the inverted delayed pulse. win is low
whenever the last up or dn pulse lasted longer than the delay, whichever input was late. rst
holds it low.

### Pump

The pump's reference current is a fraction of vdd across rppd units of the same width and unit
length as R1, so Icp x R1 follows vdd alone. A binary DAC of two sink fingers a code over a base of
eight serves the design scale that the trim assumes, (35/100)(12 + 3 x trim) uA, 4.2 to 20 uA. The
range is 4.75 : 1, against the plan's 2.9 : 1, because the loop's gain over N at lock spans about
4.5 : 1 over the ratios and corners on the drawn ring. The reference is 78 units of R1's segment,
where the scale's own is 80, which holds the bandwidth after trim at fast, ratio 8, above 1.5 MHz
(1.473 MHz at 80 units, blocks bench at fast on commit 7c8321e's pump).

The pump's current departs from that scale, most at high codes and at ss, 1.14 V, -40 C, where
the sinks leave saturation under their cascode (vcasn about 0.51 V, the summed sink drain at
0.089 V at code 0 and 0.043 V at code 15). At the middle tap (hand operating points of the pump
alone on commit 7c8321e):

| Condition | Code 0 | Code 8 | Code 15 |
|---|---|---|---|
| typ | 4.07 uA, 0.97 of the scale | 11.87 uA, 0.94 | 18.11 uA, 0.91 |
| slow | 3.64 uA, 0.87 | 10.71 uA, 0.85 | 16.71 uA, 0.84 |
| fast | 4.67 uA, 1.11 | 13.35 uA, 1.06 | 19.73 uA, 0.99 |
| ss, 1.14 V, -40 C | 3.15 uA, 0.75 | 7.86 uA, 0.62 | 10.64 uA, 0.53 |

A replica branch and an amplifier hold the source current equal to the sink current at the
present vctrl, and a unity-gain buffer holds the dummy node at vctrl, so the steered currents never
collapse. The replica amplifier is Miller-compensated across the replica source with a 4 pF plate
and a 14 kOhm nulling resistor, because the source bias carries both 80 um gates (about 2.6 pF).
Read by voltage and current injection at the amplifier's input, as bench dummy reads the buffer,
the loop has at least 65.8, 77.6 and 81.1 degrees at slow, typ and fast over the three taps and
trims 0 and 15 (hand runs on commit 7c8321e). The reference amplifier has 68 to 89 degrees in hand
.ac runs with its loop broken at its input.

Cascodes hold the source's and sink's drains still. Each cascode's node is steered by a
transmission gate of 0.5 um nmos and 1 um pmos to vctrl or to the dummy node, and an enable gate
of twice that size lies beyond each steering gate, so that only the cascodes' nodes move between
the dummy node and vctrl at an edge. Any offset of the dummy buffer moves those nodes' charge into
vctrl at every cycle, 0.012 fC per mV at typ, middle tap, trim 0, which is 2.9 ps per mV there.
With the enable gates next to the cascodes it was 0.027 fC per mV, and with full-size steering
gates beside the enable gates their own switching left about 0.2 fC a cycle at the low and high
taps. The replica branch carries closed copies of the same gates. cp_en opens the enable gates, in
the vctrl and dummy paths alike, a switch of its own sends both currents into the dummy node, and
gates of the enable gates' size hold the nodes between the steering and enable gates on the vctrl
side at the dummy node. With devices of half the enable gates' size on vctrl, switched against
them, they take up the vctrl enable gates' channel charge when cp_en rises: the filter moves by
0.15 mV at fast's middle tap 20 ns after release, where it moved 0.88 mV with the enable gates
alone (failure note "Static phase error over the limit at the high tap when hot").
The preset ladder is an rppd divider across vdd, switched off at both ends while pre_en is low,
and its transmission gates join both vctrl and vc1 to the selected tap.

The dummy node's buffer compares the node with vctrl on an nmos pair (4 by 2 um) and a pmos pair
(16 by 1 um), folds the pmos pair's currents through 1 by 4 um mirrors into 8 by 1 um loads, and
drives the node from a 48 by 0.5 um pmos source, at the loads' current density, against a 40 uA
sink. The nmos pair's source sits a threshold below vctrl, so the loads are wide to keep the pair
saturated at the high tap when hot. The offset lies within 1.5 mV from 0.29 to 0.7 vdd at the
three corners, at ff, 1.14 and 1.26 V, 125 C and at ss, 1.14 V, -40 C, and its mismatch gives
about 2.0 mV rms at slow (hand operating points of the pump alone, 21 seeds, commit 7c8321e).
The buffer is Miller-compensated from its amplifier's output to the node by an 18 um plate
(0.49 pF) in series with three 3.5 kOhm rppd units. The bench dummy (bench/dummy.sh) copies the
pump at each run with the pairs' gates on a port of their own, closes the loop there through a
0 V probe and reads the loop gain from a voltage and a current injected at the probe, so the gates
still load the node. The pump is enabled with up and dn idle and the filter on vctrl, held through
20 kOhm at the tap that a second pump in preset gives. Row dummy_buffer_margin asks 60 degrees at
every corner, tap and trims 0 and 15.

| Corner | Least margin (degrees) | Tap | Trim | Crossing (MHz) | Every case (degrees) |
|---|---|---|---|---|---|
| typ | 76.7 | low | 15 | 27.2 | 76.7 to 86.1 |
| slow | 79.0 | low | 15 | 20.0 | 79.0 to 88.2 |
| fast | 72.7 | low | 15 | 38.1 | 72.7 to 80.7 |

The figures come from the dummy bench in the CI run of commit 2629952 (schematic). Trim moves a margin by less than 1.5 degrees, and the low tap is the least at every
corner. With vctrl on a source instead of the hold, hand runs of the bench's deck read within
1.3 degrees of these.

### Divider

A 2/3 prescaler chain counts N = 6 to 12. Its first stage runs on clk_vco in TSPC, and the later
stages are static, because their clocks stay low for up to 300 ns at the keep-alive frequency and
a dynamic node droops through leakage when hot. The plan retimed the ratio bus into the divider,
but a reviewer showed that a four-bit bus changing asynchronously to clk_vco can still be caught
as a mixed word such as 1111 or 0000. The divider therefore has a port `load` that the plan did
not have. The controller sets the ratio, holds it, and toggles load. The divider synchronises the
toggle on the falling edge of its own cycle, mid-count, and only then latches the bus, in a
window around the clk_vco edge that ends the count, when no stage is deciding its modulus
(failure note "Divider ratio change miscounted once the drawn ring set a faster input"). Codes outside 6 to 12 are refused. While rst is high the divider is held and takes the bus directly.
fb leaves through an output stage of its own, a nand and an inverter with a 6 um pmos, that rises
in 63 ps at slow, close to a 50 ps reference; through two series pmos it rose in 160 ps and set dn
about 20 ps late. The pump and loop benches drive fb through the same subcircuit.

### Filter

R1 is four 3.5 kOhm rppd units in series (14 kOhm), C1 four repeated 7.25 pF cap_cmim plates
(29 pF), and C2 a 0.8 pF plate, which vctrl's own load brings to about 1 pF.

## Where the design departs from the plan

| Plan | Design | Reason |
|---|---|---|
| win high when both pulses had ended 1 ns after the reference edge | win low whenever the last up or dn pulse was longer than about 1 ns | early feedback passed the plan's test |
| ratio retimed into the divider | a load toggle, synchronised, then the bus latched | an asynchronously sampled bus can be a mixed word |
| band steps of 1 : 1.3 : 1.7 : 2.2 | steps of about 1.65, with an extra leg for band 3 | the ring's spread over the corners needs wider bands and steps |
| ring devices at 0.26 um where speed allows | switching devices at 0.13 um, mirrors at 0.52 um | 0.26 um switching devices could not reach 640 MHz at the slow corner |
| Icp 21 uA at the design centre, 12 to 34.5 uA | (35/100)(12 + 3 trim) uA, 4.2 to 20 uA, and a trim centre of 16.15 uA x 550 MHz/V | near its zero the detector's charge rises 1.26 to 1.31 times faster than Icp times the offset (failure note "Detector gain above one near lock"), and the redesigned bands give 245 to 1297 MHz/V at lock, so the loop's gain over N spans about 4.5 : 1 and the plan's 2.9 : 1 range left slow at code 15 and fast ratio 7 at code 1 with 3.79 MHz (CI run of commit 2c1bc42) |
| converter and mirrors of about 177 nV/sqrt(Hz) at vctrl, budget 32 | 40 to 47 nV/sqrt(Hz) at lock, 150 uA in the converter at 0.6 V | the converter's share of the jitter is 6.2 to 7.6 ps against the plan's 5 (model estimate, CI run of commit 2c1bc42) |
| oscillator as one cell | the converter and its legs (`shoclk_vtoi`, schematic) and the drawn ring (`shoclk_ring`), joined in `spice/shoclk_core.sp` | the drawn cell is a leaf of the specification's layout |
| the whole loop on transistors from a 1 ns phase step for 2 us | a lock run of every block on transistors, released from its measured lock voltage for 27 cycles, and a settling run from the controller's preset and the plan's step until it settles, with the oscillator and divider behavioural; `make lock-acquire` runs the whole loop on transistors from the preset at typical, outside CI | the whole deck took 37 to 41 CPU-minutes a corner, over the specification's 30, and a larger time step did not make it cheaper (failure note "Whole loop on transistors over its CPU budget") |

## Controller

The controller is built. Its domains, crossings, sequences, registers and timing constants are
in the controller's manual, shoclk controller, which also lists the bench cases that cover the
design review's rules for it.
