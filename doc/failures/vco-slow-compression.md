# Band 3 tuned only 1.35 : 1 at the slow corner

With a 6 uA offset added to the V-to-I current (tuning 1.8 : 1 in current), band 3 ran from 473 to 638 MHz at the slow corner (ss, 1.14 V, 125 C), a ratio of 1.35, and band 2 reached only 1.49. The ring's own stage delay is about 0.8 ns a period there, so frequency follows 1 / (a / I + 0.8 ns) and bends over well below 700 MHz. The offset was removed so that the current ratio between the taps is the full 0.667 / 0.29, the Schmitt feedback devices were cut to 0.3 um and 0.2 um, and the starving devices were doubled in width, which with a 1 uA keep-alive gives 1.59 : 1 in band 3 at the slow corner.
