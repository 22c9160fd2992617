# Blocks bench detector run took steps of 1 to 4 ps

The detector run of the blocks bench held its step through the charge cycles with breakpoints 10 ps apart. ngspice restarts at a tenth of the spacing after each breakpoint, so it stepped at 1, 2, 4 and 3 ps there, about 400 points a cycle, and the run cost 36 s of CPU time at typical, 46 s on a loaded machine. Breakpoints 25 ps apart give steps of 2.5, 5, 10 and 7.5 ps, still at most 10 ps through every pump pulse, and about 220 points a cycle; the run takes 27 to 29 s. The net charge with fb 100 ps early and late moved from -3.642 and 5.910 fC to -3.668 and 5.902 fC, the zero from -23.7 to -23.3 ps, and the reset pulses by less than 0.3 ps.

The window cycles keep breakpoints 50 ps apart. With 125 ps, so steps of up to 50 ps, win fell after the 0.96 ns pulse instead of the 1.10 ns one, and the window came out 1.03 ns instead of 1.17 ns (run typ, by hand).
