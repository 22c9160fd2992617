# Jitter over the row at fast, from the ring's own devices

At fast the jitter at 600 MHz came to 18.7 ps against the row's 15 ps (model estimate, blocks bench,
hand run with the widened pump codes), 16.8 ps of it from stage 1's devices, 7.7 ps from the
converter and 2.5 ps from R1. At 1 MHz the ring's open-loop noise was -86.4 dBc/Hz, shared almost
evenly by the pmos and nmos starving devices (-92.4 and -92.3 dBc/Hz), the pmos Schmitt feedback
device (-93.3) and the series pmos (-95.7 and -97.0); the feedback device also carries most of the
flicker noise at 10 kHz. No single device holds enough of it for a resize to help, and a
trip point moved by the feedback device's size moves the bands.

The noise of a current-starved ring at a fixed frequency falls as its current and capacitance
rise together. Every stage device doubled in width and fingers, so each stage carries all of
nsum's current instead of half, with the converter unchanged; the ring's self-loading then
doubles with its current. The jitter at fast fell to 14.9 ps (blocks bench, hand run with the
start kicks scaled to the larger gate load and tuning records of 34 cycles, which the doubled
ring needed to settle from its operating point). With the feedback devices then doubled for one
running mode (failure note "Two ways of running at low current") and the converter at 3 kOhm, the
ring's share at fast is 5.4 ps of 9.4 ps, the converter's 7.1 ps, R1's 2.8 ps and the pump's 1.1 ps
(blocks bench, extracted ring, CI run of commit 248c6a7 at the three corners and a hand run on
commit 56b1866 at ff, 1.14 V, 125 C: 9.8, 7.7, 9.4 and 11.4 ps, all model estimates).
