# Ring bench records ended before the ring had settled

The ring bench took each frequency as the mean over every cycle from 8 ns to the end of a 48 ns record with a 20 ps step. Band 3 with vctrl at the rail was still rising at the end: at ss, 1.14 V, -40 C its period fell from 1.24 to 1.18 ns over the record and its last cycle ran at 847 MHz against a record mean of 831 MHz, and at typical the last cycle gave 1389 MHz against 1347 MHz. Band 0 at the low tap held three to five cycles, and band 3 at the rail at typical had 39 time points a cycle. Five-cycle windows of the blocks bench's kind would have passed the slow-cold record, whose last five cycles moved 0.28 % against the five before while two 10 ns windows differed by 0.83 %, because the converter and mirrors settle with a time constant near 10 ns after pd falls.

Each record is now sized in the deck from the points already run (hand runs of the ring bench on commit cd800ee's circuits, extracted ring): 55 steps a cycle at an upper estimate, a settling allowance of 30 ns (40 ns at the rail) and two windows of five cycles and 10 ns at least. The deck walks the rising edges back from the record's end and runs a record again when its step was too coarse, it is too short or its last two windows differ by more than 0.4 %, and `shoclk-measure tuning --span 10e-9` then takes the frequency from the last window and fails the run over 0.5 %. Band 3 at the rail gave 848.3 MHz at the slow-cold crossing and 1387.6 MHz at typical.

Two numerical cases turned up on the way. The keep-alive record's step of 0.46 to 0.64 ns put the first clock edge 0.75 ns early at typical, so records with a step over 100 ps get breakpoints every 100 ps for 20 ns from pd's fall, which brought it within 3 ps of a 20 ps run. In one keep-alive record at 0.64 ns the clock buffer's flops and gate dropped a tile-clock pulse that clk_vco had, which a hand run at the same step did not repeat; frequencies are now taken at clk_vco, and the tile clock gives the first edge alone.
