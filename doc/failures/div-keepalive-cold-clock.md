# Divider bench's keep-alive pass above the ring's keep-alive when cold

The keep-alive pass counted at 20 MHz at every corner, while the ring's keep-alive is 10.7 MHz at ss, 1.14 V, -40 C (extracted ring) and about 7.6 MHz with the kit's overlap allowance kept, so the slowest clock the divider meets when cold was never tested. The bench now measures the ring's keep-alive (band 0, vctrl at 0) in its own run, beside the top band at the rail, and counts at 0.8 of it, never above the 20 MHz it used before.

At 8.7 MHz the run stopped on a time step too small at clock_mid, the node between the two clock inverters, with steps of 2.3 ns (a fiftieth of the period) running into a 50 ps edge. A 1 ns limit ran through but took 12.7 CPU-minutes for the pass. Below 20 MHz a second source now places breakpoints 350, 250, 150 and 50 ps ahead of every clock edge, so the step is down before the edge, and the pass took 2 CPU-minutes there. The ring's own keep-alive record stopped on a time step too small in the bias at ss, 1.14 V, 125 C with steps of 0.96 ns on either integration rule, and runs on gear with steps of 0.45 ns at most, with breakpoints through the ring's start.

Both ring records are tested for settling as the ring bench tests its own (two windows of five cycles and 10 ns at least, within 0.5 %) before any figure is taken from them. The top band's record starts from pd's fall, as in the ring bench, rather than from an operating point that the ring leaves only on numerical noise.
