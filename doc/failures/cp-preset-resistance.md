# Preset resistance over 2 kOhm at slow and cold

At the slow-cold crossing (ss, 1.14 V, -40 C) the middle tap measured 2.59 kOhm from vc1, against 2 kOhm allowed, and 1.68 kOhm at the slow corner. At 0.55 V both devices of the transmission gate have only about 0.59 V of gate drive, close to their threshold when cold. The ladder went from 4.0 to 3.2 kOhm and the middle tap switches from 10 and 20 um to 16 and 32 um, and with the PMOS wells on their taps the worst case is now 1.64 kOhm at slow and cold and 1.16 kOhm at the slow corner.
