# Blocks bench tuning points not settled at slow and cold

At the slow-cold crossing (ss, 1.14 V, -40 C) the blocks bench stopped on band 0 at 0.25 vdd with a drift of -3.8 % between the last two groups of five cycles. Each point starts the ring from its operating point, and the first point of a band ran for 13.5 cycles of a guess taken from the typical ring (120 MHz). Band 0 runs at 94 MHz there, so the record held 11 cycles and its earlier group still held the start-up (periods of 4.5 and 9.2 ns against a settled 10.75 ns). The first point of each band now runs 16 cycles, and a point whose frequency comes out more than 3 % below the estimate runs once more on the frequency found. The keep-alive record of 450 ns held 7 edges there, and is now run again over 1.1 us when it holds fewer than 10.

With the doubled ring and the 3 kOhm converter the keep-alive record, run again on its own estimate with steps of a sixtieth of its period, stopped on a time step too small at vctrl at ss, 1.14 V, -40 C (561 ns into the record) and, with the planted R1 fault, at the fast corner (140 ns). Gear integration in that record alone ran both hand decks of the bench cleanly in 5.7 and 9.5 s, and half the step on the trapezoidal rule ran the first in 7.3 s. The record now runs on gear, but the bench's own run at ss, 1.14 V, -40 C then stopped again at 920 ns into the record, so the blocks bench at that crossing, which CI does not run, stays open.
