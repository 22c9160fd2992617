# Static phase error over the limit at the high tap when hot

With trims 6 and 0 swept at the high tap in every run, the pump bench of commit 4ac23b6 at ff,
1.14 V, 125 C gave nominal zeros of -91.6 ps at trim 6 and -269.9 ps at trim 0, and its ten
samples reached -128.8 and -383.3 ps (sample 8), so row static_phase_error_fast_hot failed. At the
slow corner the same bench met the specification's row, its worst sample 48.6 ps.

The dummy buffer's nmos pair was in triode there. Its source sat a weak-inversion threshold below
vctrl (0.50 V at vctrl 0.76 V) and its drains a 2u by 1u load's 0.55 to 0.59 V below vdd, so it had
0.05 and 0.09 V across it, and the dummy node stood 18.3 mV above vctrl at ff, 1.14 V, 125 C and
11.9 mV at 1.26 V, against 3.5 mV or less elsewhere. The steering and enable switches' nodes moved
between the dummy node and vctrl at every edge and carried 0.027 fC per mV of that offset into
vctrl (typ, middle tap, trim 0, 5 mV put in series with the buffer's input), 6.7 ps per mV at trim 0.

The first attempt gave the buffer 8u by 1u loads, an output source at their current density
(48u by 0.5u), an 8u by 2u nmos pair and 1u by 4u mirrors under the pmos pair. The offset fell
within 1.5 mV at every corner and crossing, but two things failed. With the 14 um Miller plate the
buffer's margin fell to 55 degrees at typ and 50 at fast, and an 18 um plate restored 72 and more.
Bench dummy then read no margin at 125 C: the ladder's leakage into vctrl (about 50 MOhm) and its
100 kOhm hold closed a positive loop through vctrl's side of the buffer, whose gain passed one once
the buffer's own gain passed about 500, and the loop gain read -2316 at 1 Hz at slow. The bench now
holds vctrl through 20 kOhm, nearer the R1 that the locked loop presents, and reads within 1.3
degrees of a run with vctrl on a source.

The second attempt put the steering switches next to the cascodes and the enable switches beyond
them, so that only the cascodes' nodes move at an edge: 0.018 fC per mV. Their own switching then
left about 0.2 fC a cycle in vctrl at the low and high taps, with typ trim 0 zeros of 57, 18 and
53 ps at the low, middle and high taps. The pump bench (`signoff sim` at each corner with ten
samples) reached 98.3 ps at slow, sample 6, and 126.3 ps at ff, 1.14 V, 125 C, sample 6.

The third attempt, adopted, halves the steering gates and the replica's copies of them, which gives
0.012 fC per mV and typ trim 0 zeros of 30, 13 and 27 ps, and narrows the nmos pair to 4u by 2u,
since its larger gate on vctrl had lowered the loop's bandwidth at fast. The detector's zero then
sat near 0 ps at fast, where its gain is 2 % lower, and the bandwidth after trim at fast, ratio 8,
was 1.473 MHz, so the pump's reference is 78 units where the design scale's is 80: 1.504 MHz.

The CI run of commit 8227d25 then failed row lock_run_settled at slow, 9.2 ps against 5. With the
enable gates beyond the steering gates, the nodes between them on the vctrl side floated while
cp_en was low, leaked away at 125 C and put their charge into vctrl when cp_en rose: vctrl stood
2.4 mV above vc1 at the lock run's first edge, and the run approached its zero over 13 cycles. Two
small transmission gates held those nodes at the dummy node while cp_en was low, and the slow loop
bench gave 1.49 ps (`signoff sim signoff/shoclk.toml loop --corner slow` on commit ab4b8d1). The
CI run of commit 7c8167a, which holds it, then failed the same row at fast, 5.17 ps: the vctrl enable gates, which
before the change of order switched no node of the filter, drew their channel charge from vctrl at
release, and the filter moved 0.88 mV at fast's middle tap 20 ns after cp_en rose (hand runs of the
pump and filter alone), where the former order moved it less than 0.01 mV. Hold gates of the
enable gates' size and devices of half their size on vctrl, switched against them, take up that
charge: 0.15 mV.

With them the loop bench's lock run settled within 2.18 ps at fast and 2.13 ps at slow
(`signoff sim signoff/shoclk.toml loop --corner fast,slow` on commit dd8078e). The same release
charge settles in the pump bench over about three reference cycles at slow, where two lead
cycles had left the first pair's two cycles 69 to 78 ps of offset apart at trim 0 and the middle
tap, against the bench's 75 ps ringing check; the bench now leads with three cycles, which moved no
zero by more than 0.4 ps.

The CI run of commit 2629952 met every row at the three sign-off corners: the static phase error
within 48.0 ps (slow, sample 3), row static_phase_error_fast_hot within 42.7 ps (sample 6), the
spur at most -75.5 dBc, the dummy buffer's margin at least 72.7 degrees, the lock run settled
within 3.25 ps and the bandwidth after trim at fast, ratio 8, 1.5038 MHz.
