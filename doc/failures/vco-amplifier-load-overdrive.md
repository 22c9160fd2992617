# Converter input pair in triode behind long loads

With the converter's tails raised to 40 uA, the diode loads of the nmos input half were 2 um by 2 um pmos devices, which needed 1.03 V of gate drive at 19 uA. nfb and nctrl sat near 0.17 V, the nmos pair ran with 13 mV across drain and source, and the whole input stage worked on the pmos half alone. vtoi stood 8 mV off vctrl at the typical corner, and the noise at vctrl was 50 nV/sqrt(Hz) at 1 MHz, most of it from the pmos half and the bias noise that its imbalance let through. Loads of 6 um by 1 um (pmos) and 2 um by 1 um (nmos) kept the pair at 0.31 V and brought the amplifier's own share to about 10 nV/sqrt(Hz). The loads now carry 40 uA at the same drive, twice as wide, and the pair sits at 0.38 V.
