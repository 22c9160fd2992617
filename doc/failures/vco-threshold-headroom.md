# Threshold reference held straight across the fixed part's resistor

The first threshold form fed a wide nmos diode from a copy of pbias and gave its gate to the fixed part's amplifier as offset_ref, with the fixed part's resistor 1.1 to 1.5 times xres to set the share. A 20 um by 1 um diode at 10 uA sat at 0.259 V at typ, 0.246 V at slow, 0.261 V at fast, 0.325 V at ss, 1.14 V, -40 C and 0.179 V at ff, 1.14 V, 125 C, and a 40 um diode 20 to 40 mV lower (DC runs of the diode on the bias block). On the band table those sizes promised overlaps of 15 to 23 %, but the fixed part lost its headroom where the threshold is highest. At ss, 1.14 V, -40 C the low tap puts vtoi at 0.33 V, which left xoffset 0 to 30 mV of drain. With the 40 um diode and 1.1 times xres the fixed part fell from 80.0 uA at the middle tap to 76.6 uA at the low tap, 70.6 uA at 0.25 vdd and 58.4 uA at 0.2 vdd (DC runs of the converter into the ring's mirror devices), so band 0 bent at its low end and a loop that swings below the low tap would have lost the fixed part.

A ladder of seven 7.3 kOhm rppd units now divides the threshold, to five sevenths (four sevenths at first, failure note "Noise of the threshold's fixed part at four sevenths"). offset_s sits at 0.121 to 0.206 V over the corners and crossings, which leaves xoffset at least 0.12 V of drain at the low tap. The diode is 80 um wide and fed 30 uA, so the ladder's 6 uA never starves it, and the fixed part's resistor is xres's width at 0.82 of its length. At ss, 1.14 V, -40 C the fixed part is now 79.2, 84.0 and 85.5 uA at 0.2 vdd, 0.25 vdd and the low tap (same DC runs, commit 646be67).
