# Band 3 leg throttled by its switches at ss and -40 C

With leg currents scaled up for noise, band 3 tuned only 1.36 to 1.42 : 1 at ss, 1.14 V and -40 C, whatever the Schmitt feedback and stage sizes. The operating point at the high tap showed leg 3 with 18 mV across it and the same 142 uA at both taps, because its two 12 um band switches in series, with 0.7 V of gate drive against nsum, could not pass 320 uA. Switches of 24, 48 and 64 um (legs 0, 1 and 3) gave band 3 1.60 : 1 at that crossing with the wire estimates, and 1.76 : 1 in the final sizing.
