# Divider bench stopped on a time step with KLU at the slow-cold crossing

The transient decks went from ngspice's Sparse solver to KLU, which took about 40 % from the
matrix factor and solve time of the loop's lock run (17 and 6 s against 29 and 10 s of 453, hand
runs at typ) and left every figure within the benches' own numerical noise. In the two-core CI run
of commit 5314145 the divider bench at ss, 1.14 V, -40 C then stopped at 33.6 ns on a time step
too small at the bias block's node vng, so divider_count_slow_cold had no value and the run ended
SIGNOFF FAIL. The same deck on Sparse ran through with no wrong count (hand runs of the bench at
that crossing, one with each solver). The divider deck stays on Sparse; the other decks ran with
KLU at every condition of that run.
