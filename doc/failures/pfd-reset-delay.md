# PFD reset pulse too long at the slow corner

The first detector reset its flip-flops through a NOR of the two set nodes, two inverters of delay, a NOR with rst and an inverter, and its shortest up and dn pulses were 511 ps at typical. Merging the AND and the rst input into one and-or-invert gate with a single inverter pair of delay still gave 388 ps at slow (272 ps typical, 190 ps fast), above the 350 ps aim, because each small gate in this kit with a few femtofarads of wire takes 45 to 90 ps. The delay pair was removed so that the and-or-invert gate drives the reset line directly, which leaves three gates in the loop. With the matched input stages added later, the shortest pulses are 125 ps fast, 181 ps typical and 246 ps slow (detector bench, CI run of commit ae0174e).
