# Lock run's reference edges landed 310 ps late after they were written in the run

The lock run now finds its own first fb edge after release and writes the reference's edges into
its source 80 ps after it, where a second short run used to find that edge. The first hand run of
the loop bench at typ with it read a first error of -391.8 ps and a held error of 110.4 ps, over the
100 ps row, against -110.8 and 81.6 ps from the two-run start (two-core CI run of commit 1564690).
The control section read the edge pattern with compose, whose values began with -300 ps, -260 ps
and so on; compose takes a negative number that follows another as a subtraction, so pairs merged,
the pattern came out short and every reference edge sat about 300 ps after its place. The pattern
now goes in from its first point, with every offset positive, and the run fails unless it read as
many offsets and levels as the bench wrote. The next hand run put the first error at -107.0 ps and
the held error at 82.1 ps.

A toy deck showed a second trap on the way: a source whose pwl is altered in the middle of a run
keeps the breakpoint that it had pending, and takes the new points' breakpoints only from that one
on. With no point of the old pwl ahead, ngspice stepped across the new edges. The lock run's source
therefore carries flat points every 40 ps from 15 to 30 ns after release, where the first fb edge
falls, and the run fails if that edge lies outside them.
