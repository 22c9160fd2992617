# Pump bench did not resolve its own pulses

In the CI run of commit 62dae25 the pump bench ran at a 100 ps time step across up and dn pulses of 200 to 470 ps, integrated the cycles just after the preset let go, and read the zero from two points 200 ps apart. The net charge per cycle was then not even monotonic in the offset, and at a 10 ps step the worst static error at typical moved from 82.9 ps to 52.5 ps and slow nominal from +6.5 to about -27 ps. The bench drove fb from a source through 1 kOhm, so it also missed the later response of the detector to the divider's slower edge, and it agreed with the loop only to 20 to 60 ps.

Points 25 ps apart on the reference source from 0.1 to 1 ns after each edge are now breakpoints, so ngspice never steps more than 10 ps through a pulse and takes up to 1 ns elsewhere, and the bench fails when a pulse has fewer than five points. fb comes through a copy of the divider's output stage. A short run in reset measures that stage's delay, so the sweep's offsets of -100, 0 and +100 ps land at the detector's pins, where every offset is measured. Two lead cycles are dropped, and each offset holds for two cycles whose mean is used. The pump's charge then alternated from one cycle to the next (0.2 to 0.6 fC at trim 6 and up to 3 fC at trim 0, typical), which the note on the replica loop's limit cycle explains. The bench fails unless the charge rises through all three points and changes sign between two of them, when the two cycles of a pair differ by more than 75 ps of offset, and when the lock run of the nominal run, with the ring running, puts the zero more than 10 ps from the sweep's.

With the detector of that commit and vctrl held at the loop's lock voltage, hand runs of this bench give -51.2 ps at typical and -62.8 ps at slow, where the transistor loop settled at -46.7 and -62.8 ps.
