# Blocks bench trim sweep needed gmin stepping at every code

The pump's currents for all 16 trim codes were first taken by a nested dc sweep, the held output inside and a code voltage decoded into the four trim bits outside. Every step of the outer sweep, and every jump of the output from one end of the range back to the other, failed Newton's first try from the last point, so ngspice started gmin stepping 38 times for the two tables, and the pump deck took 81 s of CPU time at typical against 21 s with the three codes of the earlier bench.

The trims deck now walks one path voltage through every code: the output steps across its range up for even codes and down for odd ones, and the bits ramp to the next code in four steps, so every point starts next to its neighbour. Whole steps onto and off the rails (0 V and vdd) still needed gmin stepping nine times (17 s); half steps of the path need it once, at the first point, and the deck takes 6 to 8 s for both directions of every code at 13 voltages. The bench reads only the rows that lie on the path's whole steps and fails unless every such row shows its code on the bits and holds the same voltage as code 0 at that point.
