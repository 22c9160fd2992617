# Replica loop limit-cycled at low trim

The pump bench found the net charge per reference cycle alternating from one cycle to the next at fixed offsets: by 0.2 to 1.4 fC at trim 6 and by about 3 fC at trim 0, where the two cycles of a pair differed by 108 ps of offset at typical, 1605 ps at slow and 153 ps at fast, so no trim-0 zero could be read. A hand run of the bench's trim-0 sweep at the middle tap (typical), with the pump's inner nodes written out, showed the source bias vbp swinging by 32 mV and the replica node by 95 mV peak to peak at about 19 MHz, without decay. The dummy node's 25 mV swing followed at the same frequency. With the pump idle on the filter, a cp_en step alone set vbp ringing at 20 MHz, by 0.65 mV peak to peak from 50 to 150 ns after the step and still 0.22 mV from 300 to 400 ns.

The replica amplifier's loop was broken at its rep input by an inductor of 1 MH and driven through 1 F, the input gates' load kept, and measured by .ac at the middle tap in hand runs of the schematic:

| Corner | Trim | Crossing (MHz) | Margin (degrees) |
|---|---|---|---|
| typ | 0 | 19.5 | -1.6 |
| typ | 6 | 20.9 | 9.0 |
| typ | 15 | 21.9 | 18.3 |
| slow | 0 | 15.9 | -4.8 |
| slow | 15 | 17.4 | 18.2 |

vbp carries the gates of both 80 um sources, about 2.6 pF, so the second pole of the Miller-compensated pair, the source's transconductance over that capacitance, lay near 20 MHz. That is where the 0.6 pF Miller plate put the crossing. The source's transconductance falls with the trim current, so trim 0 had no margin at all. The dummy node's buffer, broken the same way at its dummy input, has 38 to 60 degrees at every corner and tap (trims 0 and 15), and its crossing lies at 28 to 59 MHz, so it only followed.

The Miller plate is now 34 by 34 um (1.7 pF), in series with three 3.5 kOhm rppd units. The larger plate brings the crossing down to 6 to 23 MHz, and the resistor turns the right-half-plane zero into a left-half-plane one near the second pole. The loop has 72 to 100 degrees at typ, slow and fast, the three taps and trims 0, 6 and 15, and after a cp_en step vbp swings by no more than 0.02 mV peak to peak from 50 ns on. The changes carry no direct current, so Icp, the source-to-sink match and the leakage into vctrl are as before, and the preset settles in the same time (128 ns at typical, 169 ns at slow).

| Corner | Trim 0, middle tap: pair swing before (ps) | after (ps) | Worst pair swing, every trim and tap (ps) | Bench |
|---|---|---|---|---|
| typ | 108 | 1.9 | 1.9 | exits 0 |
| slow | 1605 | 2.4 | 2.4 | exits 0 |
| fast | 153 | 1.9 | 2.3 | exits 0 |

Both columns come from the pump bench's nominal runs of the schematic at each corner, the "after" ones with two lead cycles before the sweep. A hand .noise of the pump's output current with up and dn on at the middle tap (slow corner) had a peak of 41 pA/rtHz near 16 MHz at trim 0 and 39 pA/rtHz near 18 MHz at trim 6, twelve and nine times the level at 1 MHz. It now has a broad hump 1.6 times that level.

The pump's reference later went from 35 to 47 units ("Detector gain above one near lock"), so each source carries 35/47 of its former current, 0.757 of it as measured. The source's transconductance, and with it the second pole, fell with the current: the crossing moved down by 5 to 12 % and the margin by 3 to 10 degrees, least at trim 0 and the slow corner, where the gain margin is 10 to 14 dB. Hand runs of the schematic by the same method:

| Corner | Tap | Trim | 35 units: crossing (MHz) | margin (degrees) | 47 units: crossing (MHz) | margin (degrees) |
|---|---|---|---|---|---|---|
| typ | middle | 0 | 10.8 | 75.4 | 9.9 | 67.3 |
| typ | middle | 6 | 12.8 | 88.2 | 11.7 | 82.1 |
| typ | middle | 15 | 15.2 | 96.6 | 13.8 | 92.0 |
| typ | low | 0 | 9.6 | 75.6 | 9.0 | 67.5 |
| typ | high | 0 | 8.9 | 78.8 | 8.4 | 71.4 |
| slow | middle | 0 | 7.8 | 71.9 | 7.3 | 62.2 |
| slow | middle | 6 | 9.1 | 87.2 | 8.4 | 80.0 |
| slow | middle | 15 | 10.6 | 97.3 | 9.7 | 91.8 |
| slow | low | 0 | 6.9 | 72.0 | 6.6 | 62.4 |
| slow | high | 0 | 6.3 | 75.6 | 6.0 | 67.1 |
| fast | middle | 0 | 15.8 | 73.3 | 14.3 | 66.6 |
| fast | middle | 6 | 19.5 | 83.3 | 17.4 | 78.6 |
| fast | middle | 15 | 23.9 | 89.0 | 21.2 | 85.9 |
| fast | low | 0 | 14.3 | 74.2 | 13.1 | 67.0 |
| fast | high | 0 | 14.6 | 76.1 | 13.4 | 69.6 |

With 47 units the pump bench's worst pair swing is 2.4 ps at typ, 4.0 ps at slow (middle tap, trim 0) and 2.3 ps at fast, and the bench exits 0 at every corner. At slow the trim-0 swing is the first cycle after each step of offset, not an alternation: vbp still moves 1.3 mV in that cycle and 0.1 mV in the next.
