# Two ways of running at low current

With the converter's hand-over keep-alive, the blocks bench stopped at its tuning table: at the slow
corner band 0 at 0.25 vdd ran at about 120 MHz for 20 cycles and then fell to 75 MHz within ten
more, and at typical band 1 at 0.25 vdd drifted from 273 to 176 MHz over 33 cycles without settling
(hand runs of the blocks bench on commit 3b4ad87, the hand-over converter with the extracted ring with every stage carrying half of
nsum). A ring fed from a bench current showed why. In a full-swing mode each Schmitt stage leaves
its rail slowly, because its middle node has had the whole half period to settle through its
feedback device, and in a partial-swing mode the ring nodes turn between about 0.3 and 1.1 V and
the ring runs two to three times faster; at ff, 1.14 V, 125 C an up-ramp of the current jumped from
196 to 330 MHz at 81 uA and a down-ramp held the fast mode down to 59 uA (failure note "Band 0 at
the low tap ran in the ring's partial-swing mode at the fast-hot crossing"). On the schematic of the
ring with doubled stages, a slow ramp from 40 to 300 uA gave 194, 265 and 337 MHz at 100, 120 and
140 uA at typical, 3.6 MHz per uA, against 1.7 MHz per uA from 250 to 290 uA, and a ramp ten times
faster showed steps of 27 % from one cycle to the next. The period feeds back on itself through the
hysteresis: a long period lets the middle nodes settle and makes the next period longer.

Feedback devices that carried the starved current as well (drains on the stage's starved nodes)
removed the steps but ran the ring at 410 MHz at 60 uA at typical, so band 0 could not reach the
low end. Longer feedback devices (0.5 um) kept the steps. Feedback devices of twice the width, a
third of the series pmos and half of the series nmos, settle the middle nodes within every half
period: on the same ramps the ring gives 117, 143 and 171 MHz at 100, 120 and 140 uA and 411 MHz at
290 uA at typical, up and down within 1 %, and no cycle-to-cycle step beyond the ramp's own at any
of the five conditions (hand runs of the schematic on commit 56b1866). The ring then needs about 1.3 times the
current for a frequency, so the converter's resistor went from 4 to 3 kOhm with every source
resistor widened to keep its drop. On the extracted ring the ring bench gives band 0 at 54.3 to
98.9 MHz at the low tap and band 3 at 661.3 to 1055.0 MHz at the high tap over the three corners and
both crossings, with 23.4 % of least overlap and the first edge within 14.6 ns of pd (CI run of
commit 248c6a7).
