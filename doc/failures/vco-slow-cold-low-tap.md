# No oscillation at the low tap at the slow-cold crossing

At ss, 1.14 V and -40 C the ring gave no edge within 130 ns at the low tap (0.33 V) in any band, with the whole VCO drawing about 16 uA, and band 3 reached only 610 MHz at the high tap against the 640 MHz target. The V-to-I amplifier had an nmos input pair only, and at ss and -40 C its threshold leaves no room for the tail below 0.33 V, so the V-to-I current collapsed and only the keep-alive remained. The amplifier now has a pmos input half beside the nmos half, each folded into amp_out through mirrors, and holds vtoi within 2 mV of vctrl at the low tap there. Band 3's leg was raised with wider band switches, and the crossing now gives 100 MHz in band 0 at the low tap and 652 MHz in band 3 at the high tap.
