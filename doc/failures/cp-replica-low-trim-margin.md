# Replica loop margin at code 0 after the trim range widened

With the pump's DAC at (35/100)(12 + 3 k) uA the replica source carries 4.2 uA at code 0, against
5.4 uA before, so its transconductance and the second pole on vbp fell. Hand .ac runs of the
schematic, the loop broken at the replica amplifier's input by 1 MH and driven through 1 F, gave
49.9 degrees at slow, code 0, middle tap (66.5 at typ, 74.2 at fast), where the same runs of the
previous pump gave 64.6. The reference loop, whose current the widened DAC first cut from 2.5 to
2 uA with 100 reference units, fell from 69.5 to 53.9 degrees at slow.

The reference keeps 80 units and 2.5 uA and runs into a diode of five fingers, so a sink finger
carries what 100 units over four would give, and the reference loop has 68 to 89 degrees as before.
A fourth nulling unit, 14 kOhm against 10.5, moves the replica loop's left-half-plane zero onto the
lower second pole: 67.5 to 124 degrees, crossing 2.6 to 29 MHz, at typ, slow and fast, the three
taps and codes 0, 6 and 15. A 60 um plate with the same resistor gave 75.8 degrees at the worst
point but costs 1300 um2 more.
