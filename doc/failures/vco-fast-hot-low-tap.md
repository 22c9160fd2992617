# Band 0 too fast at the low tap at the fast-hot crossing

At ff, 1.14 V and 125 C band 0 ran at 310 MHz at the low tap (0.33 V), above both the 280 MHz target and the 300 MHz row, while the three signing corners gave 230 to 237 MHz. The starved stages switch faster hot on fast devices at the same current, and the low-tap current is no lower at 1.14 V. Not yet fixed: band 0 needs about 15 % less current at the low tap (a lower base leg with band 3's extra leg raised to match), which has to be weighed against the slow-cold top of band 3.
