# Blocks bench lock window not resolved by its time step

With 300 ps steps through the window cycles, the blocks bench's detector run at typical showed win falling after a 1.27 ns up pulse, rising again after 1.42 ns and falling once more after 1.57 ns, and the same run with offsets 0.1 ns apart put the first fall after 1.22 ns. With the step held at 50 ps the latch holds win high for a 1.095 ns pulse, falls for 1.10 ns and stays low for every longer pulse. Breakpoints every 50 ps from 100 ps before to 2.3 ns after each reference edge of the window cycles now hold the step there, and the bench fails if win rises again after its first fall. The detector run costs about 40 s of CPU time instead of 30 s.
