# Whole loop on transistors over its CPU budget

In the CI run of commit ae0174e each corner's loop transient, every block on transistors for 2.1 us with a step of at most 33 ps and breakpoints near 10 ps through the pump pulses, took 2229 to 2526 s of CPU, and the whole CI run 243 CPU-minutes: over the specification's 30 minutes a corner and the 200 CPU-minutes that a machine of 2 cores can finish within 120 minutes. The deck has 590 transistors and 2612 equations; 90 % of the time is spent loading the PSP devices, about 4.5 Newton iterations a time point.

A larger step outside the pulses does not help, because the ring's edges set the step. With the same deck and the maximum step raised, in hand runs of `signoff sim` on the schematic (machine shared with other runs, so CPU times are high by perhaps 10 %):

| Corner | Maximum step | Time points | Newton iterations | Transient CPU |
|---|---|---|---|---|
| typ | 33 ps (CI run) | 82 285 | 371 388 | 2343 s |
| typ | 50 ps | 63 475 | 316 720 | 2852 s |
| typ | 80 ps | 50 589 | 290 021 | 2683 s |
| slow | 50 ps | 61 116 | 291 290 | 2727 s |

The loop bench now uses the specification's two runs. The lock run puts every block on transistors for 22 reference cycles, started in lock with fb 100 ps early, and gives held_error_ps, the output clock, the power and the sign of the first correction. The settling run keeps bias, detector, pump and filter on transistors with an XSPICE oscillator (d_osc on the tuning curve that the model runs, from the blocks measured beside it) and divider (d_fdiv at the ratio, fb through a copy of the divider's output stage), from the plan's 1 ns step for 2 us, and gives settle_drift_ps and the model's comparison. A first settling deck drove the output stage's copy without inverting it, so fb came out of phase; the copy inverts, and the divider's output now goes through a d_inverter first.
