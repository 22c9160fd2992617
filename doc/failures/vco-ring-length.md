# Ring too slow with 0.26 um switching devices

With every ring device at 0.26 um length, a three-stage Schmitt ring with 2 um / 1 um stacks topped out near 500 MHz at the typical corner even with its starving mirrors fully on, and wider stacks only loaded themselves (590 MHz at 3 um / 1.5 um). The two series devices and the feedback pair of each stage take about 280 ps a transition at that length, so band 3 could never reach 640 MHz at the slow corner. The six switching devices of each stage now use 0.13 um, and the starving mirrors, which set the current and carry most of the flicker noise, keep 0.52 um.
