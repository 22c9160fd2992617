# The extracted ring ran in a small-swing mode

With the Schmitt feedback devices at 0.5 um (pmos) and 0.4 um (nmos), the extracted ring ran 1.9 times faster than its schematic at band 0's low tap at typical (426 against 229 MHz) and 6 times faster on keep-alive alone at ff, 1.14 V, 125 C (562 against 94 MHz), so range_low failed at every corner with 534 to 733 MHz at the fast-hot crossing. The mirror currents were the same in both netlists to four digits in a DC run with the ring nodes forced, and the extracted netlist with every wiring capacitor removed still ran at 562 MHz. Its ring nodes swung from 0.45 to 1.05 V, against 0.02 to 1.16 V on the schematic: the ring had a second, small-swing mode in which the nmos stacks never pull an output low, and the extracted netlist fell into it within 10 ns of pd falling. The feedback devices were too weak against the 12 and 6 um stacks to force each stage through its thresholds. At 2 and 1.6 um (a quarter of the stack device's width, against a twenty-fourth) the extracted ring swings rail to rail in the same run (72 MHz there) and every ring row holds with margin (ring bench through `signoff sim`, extracted, at typ, slow and fast).
