# Loop run ended before the loop settled

The first loop bench released the loop from the middle tap, 0.1 V below lock at typical, so its run was an acquisition: C1 (29 pF) had to charge through R1 (14 kOhm), and the loop's slowest closed-loop pole lies near the filter's zero with a time constant close to R1 C1, 0.41 us. 2.2 us after release t_fb - t_ref still moved from -23 to -40 ps over the last 20 cycles at typical and from -90.3 to -80.1 ps at slow (CI run of commit 62dae25), so the static error and held_error_ps were read on a moving loop. Its 33 ps time step also left about four points across the shortest pump pulses. The taps are fixed fractions of vdd and lie 20 to 104 mV from lock, and from there the run would need well over its 25 CPU-minutes.

The bench now presets vctrl and vc1 at the corner's lock voltage as an initial condition, so the run is the plan's phase step (fb 0.74 to 1.16 ns early at the first edge), lasts 2 us after release, prints settle_drift_ps, and fails unless clk runs at N x 50 MHz within 0.1% and every pump pulse of the last 20 cycles has five points or more. Breakpoints on the reference hold the step near 10 ps through the pump pulses. A first version put them in the last 22 cycles only, and at typical the static error moved from about -40 to -31 ps where the step changed, a numerical shift that the settling test then read; they are now in every cycle.

| Corner | Run | settle_drift_ps | Fewest points across a pump pulse |
|---|---|---|---|
| typ | hand run on the schematic, breakpoints in every cycle | 1.83 | 22 |
| fast | hand run on the schematic, breakpoints in every cycle | 0.38 | 19 |
| slow | hand run on the schematic, breakpoints in the last 22 cycles | 0.17 | 33 |
