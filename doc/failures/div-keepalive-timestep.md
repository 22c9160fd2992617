# Divider bench stopped on a time step too small at the keep-alive frequency

At 20 MHz the bench stopped with "timestep too small" at a clock edge, at typical with a largest step of a fifteenth of the period, at ff, 1.14 V, 125 C and at ss, 1.14 V, -40 C with a twentieth, and in two trials with steps of a quarter and a tenth it ran on but counted wrongly. Between edges the trapezoidal rule rang by up to 20 mV on the TSPC stack nodes, and the floating nodes inside the stacks drifted over the long steps; gear integration, a larger gmin and wire capacitance on the word latches moved the failure but did not remove it. The keep-alive pass now uses gear integration with a step of at most a fiftieth of the period and 5 fF of wire on the node between the two clock inverters, which ran cleanly at all five corners at a cost of about 95 time points a cycle.

With the ring's keep-alive at 10.6 MHz at ss, 1.14 V, -40 C the pass ran at 8.5 MHz and stopped again on a time step too small at clock_mid, 0.8 ns after the clock edge of its 61st cycle, though breakpoints 350 to 50 ps ahead of every edge had cleared the same failure at 8.7 MHz. Breakpoints from 700 ps ahead, 200 ps apart, cleared it, and so did a largest step of a hundredth of the period or clock edges of 100 ps; the breakpoints cost the least CPU of the three (219 s against 245 and 231 s for the bench's run at that corner, hand runs of the bench's deck with the ring records left out).
