# Band 0 too fast at the low tap at the fast-hot crossing

At ff, 1.14 V and 125 C band 0 ran at 310 MHz at the low tap (0.33 V), above both the 280 MHz target and the 300 MHz row, while the three signing corners gave 230 to 237 MHz. The starved stages switch faster hot on fast devices at the same current, and the low-tap current is no lower at 1.14 V. The base leg was cut to 0.78 of the output device and the keep-alive to 0.5 uA, with legs 1 and 3 raised to keep band 3's top, which gives 272 MHz there in the ring bench.
