# Divider ratio change miscounted once the drawn ring set a faster input

With the input at 1.2 times the drawn ring's top band, 1661 MHz typical, 1182 MHz slow and 2267 MHz fast, the change from 7 to 8 gave the periods 7, 7, 9, 8, 8, 8 at every corner, and the divider bench failed with count_errors = 1. Each stage takes its word bit at its own moment: stage 0 on the second clk_vco edge after the one on which cycle rises, stages 1 and 2 a toggle0 period or more later, so a new word must reach the chain after the edge two before the one on which cycle rises and before the edge two after it. The capture window opened on cycle's rising edge, through a synchroniser stage clocked on that edge and the four-high capture stack, and in the typical run the word changed 750 ps after cycle rose and 70 ps before stage 0's edge. Stage 0 still swallowed with the old ratio0 = 1 while stages 1 and 2 took the new word, so the count was 8 + 1. Up to about 1.3 GHz the same path had been fast enough.

The synchroniser now takes load on the falling cycle edge, in the middle of a count, and the window opens on cycle_ahead, an inverter on the stage 1 modulus master that is high from the clk_vco edge before the one on which cycle rises to the one after. The word now changes about 100 ps after the edge on which cycle rises, two input periods clear of each end of the span. The 9 is gone, and count_errors is 0 at typical, slow and fast, and stays 0 at ss, 1.14 V, -40 C, where 1020 MHz had still passed before. The cycle net no longer drives the capture stack, so fb_delay_ps fell from 567 to 553 typical, from 801 to 778 slow and from 407 to 397 fast. A glitch on cycle_ahead would open the window mid-count: when mod2 falls, it settles 257 ps typical, 195 ps fast and 504 ps at slow-cold before the master opens again, and hand runs at fast took 8 to 12 and 12 to 6 cleanly as well.
