# Keep-alive too weak behind the larger reference mirror

nref became four times as wide as a stage's starving device, so the 1 uA keep-alive leg left each stage about 0.25 uA. At ss, 1.14 V and -40 C with the wire estimates the ring gave fewer than three clock edges between 100 and 400 ns at vctrl = 0. A 12 uA leg still gave only three rising edges after 50 ns in the ring bench at that crossing, one short of what its measurement needs. The leg now carries 20 uA, which gives 15 MHz there on the schematic and 14 MHz with the wire estimates. It lifts band 0 at the low tap at ff, 1.14 V and 125 C to 295 MHz on the schematic against the row's 300 MHz, and 270 MHz with the wire estimates.
