# Ring did not start after power-down

In the ring bench, which holds pd high through the operating point and releases it at 0.5 ns, band 0 at the low tap (typical corner) still sat 100 ns later with ring2 at 1.17 V and ring3 at 0.42 V, and several other points started late or never. In power-down all three ring nodes leaked to the same low level, and the reference currents (5 to 10 uA) needed 40 ns to slew amp_out off vdd and 60 ns to bring psum down through about 1 pF of starving gates and decoupling, so the stages first got current together from a balanced state and started only from numerical noise. pd now holds ring1 and ring3 low and ring2 high, so stage 1 has a full-rail input to act on, the two decoupling devices were removed, and cmim capacitors from pd and its inverse throw amp_out, the pmos tail bias, nsum and psum close to their running values on the falling edge. The first clock edge now comes 3.9 to 4.8 ns after pd falls at every band and tap of the three corners, and 8 to 11 ns at the slow-cold crossing, where band 0 runs at 100 MHz.
