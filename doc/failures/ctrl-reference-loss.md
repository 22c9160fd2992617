# Controller let C1 move 100 mV when the reference stopped

The missing-reference detector counted four fb edges without a reference edge after its two-flop
synchroniser, so it acted on the sixth fb edge after the last reference edge. dn stays on from the
first of them, and it pulls vctrl down by Icp x R1 at once, so the ring slows and every fb period
stretches, from 20 ns to 31 ns at ratio 12. The pump ran for 185 ns and C1 moved 101 mV in the logic
bench's reference-loss case on the typical parameters. The detector now counts two edges after the
synchroniser, four fb edges from the last reference edge as the design asks, and C1 moves 64 mV.
Two fb edges without a reference edge between them need fb above twice the reference, which no
ratio change within a band reaches.
