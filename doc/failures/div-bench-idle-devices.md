# Divider bench spent its CPU on idle devices and on the keep-alive pass's step

The divider bench took 416 CPU-seconds for its two runs at typical (`signoff sim` of commit e0940e8, typ and typ at -40 C), 478 at slow and 471 at fast, against a CI budget that leaves it about half of that. Timed pass by pass (hand run at typical, ngspice's rusage), the ring's top-band record took 53 s, its keep-alive record 40 s, the pass at fin 68 s and the keep-alive pass 50 s. Every run built the whole netlist: the ring's two records carried the idle divider and its clock inverters, about 300 transistors that did not switch, and the divider's passes carried the powered-down ring, converter and bias. Each device costs the same at every time step whether it switches or not. The deck now builds the ring alone for its records and the divider alone for its passes, with `.if` on ring_pass, which ngspice reads again at each `reset` after `alterparam`. The ring's records fell to 11 and 12 s and the pass at fin to 50 s at typical, and every figure stayed the same to the printed digit, but for the keep-alive ring at -40 C, which moved by 0.008 %.

The keep-alive pass limited its step to a fiftieth of the period (1 ns at 20 MHz) and, below 20 MHz only, placed four breakpoints 700 to 100 ps ahead of every clock edge, each of which cuts the next step to a tenth of the 200 ps to the next; it took 87 to 125 time points a cycle. Without the breakpoints, a twentieth of the period stopped the run on a time step too small at clock_mid at slow, fast and -40 C (hand runs of the keep-alive pass). The pass now has two breakpoints ahead of every edge at every frequency, 700 and 100 ps ahead, with the source's other two corners on the clock edge's own, and a limit of a twentieth of the period: 75 to 79 points a cycle, and it ran from 8.5 to 20 MHz at every corner, at -40 C and at ff, 1.14 V, 125 C. A tenth of the period with the same breakpoints stopped at ss, 1.14 V, -40 C, 11 MHz.

Counting the points across each 50 ps clock edge showed that the baseline fell short of five in places: the first step after a clock corner is a tenth of the step before it, so the pass at fin, limited to a tenth of the period, put four points across the edges at ss, 1.14 V, -40 C (95 ps limit), and the keep-alive pass at 20 MHz, with no breakpoints ahead, three at typical. The pass at fin is now limited to 60 ps, which leaves five at every corner, and the keep-alive pass's breakpoints leave five as well; no clk_vco edge is dropped or doubled in either pass (hand runs of the pass at fin at every corner and at ss, 1.14 V, -40 C, and of the keep-alive pass at every frequency and condition above, time points written out).

With the three changes the bench took 191 CPU-seconds for its two runs at typical, 248 at slow and 203 at fast (`signoff sim` on a shared machine, as for the figures above), and every count, period and ratio it prints stayed the same; fb_delay_ps at fin moved by 1 ps at typical and 8 ps at slow with the finer step there.
