# No oscillation at the low tap at the slow-cold crossing

At ss, 1.14 V and -40 C the ring gave no edge within 130 ns at the low tap (0.33 V) in any band, with the whole VCO drawing about 16 uA, and band 3 reached only 610 MHz at the high tap against the 640 MHz target. The V-to-I amplifier has an nmos input pair, and at ss and -40 C its threshold leaves no room for the tail below 0.33 V, so the V-to-I current collapses and only the 1 uA keep-alive remains. Not yet fixed: the input pair needs a pmos or complementary pair (or a level shift) that works from 0.33 V up to 0.76 V at 1.14 V, and the top of band 3 needs about 5 % more current at this crossing.
