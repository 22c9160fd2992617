# Start kicks too slow through the pd pin

Once the converter carried 150 uA in its output device and 0.3 to 1.2 mA in its legs, the kick capacitors on amp_out, psum and the pmos tail bias came to about 2.5 pF on pd, which the bench drives through 1 kOhm, so the kick took 2.5 ns and the off devices fought it. The amplifier's tails also waited about 8 ns for ibp to charge their larger gates from the bias block's 10 uA. In the ring bench at ss, 1.14 V and -40 C, vtoi reached its value only 15 to 20 ns after pd fell, and the frequencies measured from 8 ns were up to 26 % off their settled values. The kicks now come from an inverter inside the converter driven by pdb, and a further 120 fF kick from pdb lifts ibp, so the ring bench's figures lie within 2.2 % of runs measured from 30 to 60 ns at every corner and crossing with the wire estimates.
