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

The reference then went from 47 to 78 units ("Pump codes at 35/78 of the plan's currents"), so each source carries 0.6 of its 47-unit current. The pump bench's mismatch runs at fast then failed the settle test at samples 6 and 8: the two cycles of a pair differed by 87.0 and 88.3 ps of offset at the low tap (trim 6), and by 41 to 57 ps at the other taps. A hand run of sample 6's low-tap sweep with the pump's inner nodes written out showed rep and vbp moving by up to 37 and 18 mV, but also the reference amplifier's input vx, growing from 0.9 mV peak to peak at 40 ns to a swing between 0.49 and 0.89 V at 190 ns. nref moved by up to 17 mV with it, and rep, vbp and the dummy node followed the sinks. The same run at the nominal fast corner had vx growing from 0.7 to 14 mV within the sweep, which stayed short enough to pass.

The reference amplifier's loop, broken at its vx input by the same method, had 2.5 to 4.5 degrees of margin at 47 units and none at 78, because its plate had no nulling resistor and the right-half-plane zero fell with the reference device's transconductance. The replica amplifier's loop still had 66 to 72 degrees at samples 6 and 8 (trim 6, every tap), and the dummy node's buffer 46 to 53, so neither was the cause. The reference loop's margins do not depend on tap or trim. Samples were run in the bench's netlist order, so each device keeps its draw.

| Corner | 47 units: crossing (MHz) | margin (degrees) | 78 units: crossing (MHz) | margin (degrees) | now: crossing (MHz) | margin (degrees) |
|---|---|---|---|---|---|---|
| typ | 27.3 | 4.5 | 29.3 | -11.4 | 5.9 | 81.0 |
| slow | 21.1 | 4.5 | 22.9 | -11.9 | 4.1 | 69.8 |
| fast | 36.3 | 2.5 | 38.3 | -12.5 | 9.0 | 89.9 |
| fast, sample 6 | | | 48.7 | -23.6 | 10.7 | 90.9 |
| fast, sample 8 | | | 48.3 | -23.2 | 10.7 | 90.9 |

The reference amplifier's plate is now 28 by 28 um (1.2 pF) in series with nine rppd units (31.5 kOhm). The replica loop had lost 10 to 21 degrees against the 47-unit margins, most at trim 0 and the slow corner. Its resistor stays at three units, and its plate grew from 34 to 52 um (4 pF), which brings every margin back above its 47-unit value. Attempts, by the same method at the middle tap and trim 6 for the reference loop and at every tap and trims 0, 6 and 15 for the replica loop:

| Loop | Plate (um) | Resistor (units) | Crossing (MHz) | Margin (degrees) | Least margin less the 47-unit one (degrees) |
|---|---|---|---|---|---|
| reference | 14 | 0 | 22.9 to 48.7 | -23.6 to -11.4 | |
| reference | 14 | 3 | 16.2 to 33.8 | 6.2 to 13.9 | |
| reference | 20 | 3 | 10.6 to 22.5 | 10.2 to 19.9 | |
| reference | 28 | 3 | 7.1 to 14.7 | 12.5 to 24.3 | |
| reference | 20 | 6 | 8.0 to 17.3 | 39.4 to 50.8 | |
| reference | 28 | 6 | 4.6 to 10.0 | 45.2 to 60.6 | |
| reference | 20 | 9 | 7.2 to 18.1 | 61.2 to 76.0 | |
| reference | 28 | 9 | 4.1 to 10.7 | 69.8 to 90.9 | |
| reference | 34 | 9 | 2.8 to 7.7 | 73.8 to 97.8 | |
| reference | 20 | 12 | 7.4 to 27.0 | 80.4 to 93.9 | |
| reference | 28 | 12 | 4.2 to 20.8 | 91.4 to 113.4 | |
| reference | 34 | 12 | 3.0 to 18.3 | 96.4 to 123.0 | |
| replica | 34 | 3 | 5.6 to 17.5 | 41.2 to 85.7 | -21.3 (slow, low, 0) |
| replica | 34 | 4 | 5.8 to 27.1 | 54.7 to 93.3 | -16.9 (fast, middle, 15) |
| replica | 34 | 5 | 6.4 to 37.6 | 47.6 to 91.8 | -38.3 (fast, middle, 15) |
| replica | 40 | 3 | 4.3 to 14.5 | 51.1 to 96.1 | -11.5 (slow, low, 0) |
| replica | 40 | 4 | 4.4 to 26.2 | 66.0 to 104.5 | -9.5 (fast, middle, 15) |
| replica | 46 | 3 | 3.3 to 12.1 | 58.7 to 104.7 | -3.9 (slow, low, 0) |
| replica | 46 | 4 | 3.4 to 25.8 | 74.6 to 113.2 | -4.7 (fast, middle, 15) |
| replica | 48 | 3 | 3.0 to 11.4 | 60.8 to 107.4 | -1.8 (slow, low, 0) |
| replica | 50 | 3 | 2.8 to 10.7 | 62.7 to 110.0 | 0.1 (slow, low, 0) |
| replica | 52 | 3 | 2.6 to 10.1 | 64.5 to 112.3 | 1.9 (slow, low, 0) |
| replica | 52 | 4 | 2.7 to 25.6 | 81.1 to 120.6 | -1.4 (fast, middle, 15) |

The reference loop's rows hold typ, slow and fast with samples 6 and 8 at fast; the replica rows, with the reference loop at 28 um and nine units, hold the three corners. A fourth replica unit lifts the crossing, since the zero then flattens the gain before the second pole. The replica loop by the same method, at 78 units:

| Corner | Tap | Trim | 47 units: margin (degrees) | before: crossing (MHz) | margin (degrees) | now: crossing (MHz) | margin (degrees) |
|---|---|---|---|---|---|---|---|
| typ | low | 0 | 67.7 | 8.2 | 50.2 | 3.9 | 76.2 |
| typ | low | 6 | 82.2 | 9.1 | 69.3 | 4.3 | 95.4 |
| typ | low | 15 | 91.9 | 10.1 | 81.7 | 4.9 | 107.3 |
| typ | middle | 0 | 67.5 | 8.9 | 50.4 | 4.3 | 77.5 |
| typ | middle | 6 | 82.3 | 10.2 | 69.6 | 4.9 | 97.3 |
| typ | middle | 15 | 92.1 | 11.7 | 82.3 | 5.8 | 110.0 |
| typ | high | 0 | 71.7 | 7.6 | 56.4 | 3.6 | 80.2 |
| typ | high | 6 | 85.5 | 8.5 | 73.8 | 4.0 | 97.4 |
| typ | high | 15 | 95.1 | 9.5 | 85.7 | 4.5 | 108.7 |
| slow | low | 0 | 62.6 | 6.2 | 41.3 | 2.9 | 64.5 |
| slow | low | 6 | 79.8 | 6.7 | 64.9 | 3.1 | 88.1 |
| slow | low | 15 | 90.8 | 7.3 | 79.6 | 3.4 | 102.1 |
| slow | middle | 0 | 62.4 | 6.7 | 41.2 | 3.2 | 65.1 |
| slow | middle | 6 | 80.2 | 7.4 | 65.1 | 3.5 | 89.6 |
| slow | middle | 15 | 92.0 | 8.4 | 80.4 | 4.0 | 104.7 |
| slow | high | 0 | 67.2 | 5.6 | 48.9 | 2.6 | 69.9 |
| slow | high | 6 | 83.0 | 6.1 | 69.8 | 2.8 | 90.4 |
| slow | high | 15 | 93.6 | 6.7 | 83.3 | 3.1 | 103.1 |
| fast | low | 0 | 67.2 | 11.7 | 52.1 | 5.8 | 82.2 |
| fast | low | 6 | 79.5 | 13.3 | 68.4 | 6.9 | 99.2 |
| fast | low | 15 | 87.5 | 15.3 | 78.9 | 8.2 | 109.9 |
| fast | middle | 0 | 66.8 | 12.5 | 52.7 | 6.4 | 83.8 |
| fast | middle | 6 | 78.6 | 14.7 | 68.3 | 7.9 | 100.6 |
| fast | middle | 15 | 85.9 | 17.5 | 78.5 | 10.1 | 110.6 |
| fast | high | 0 | 69.9 | 11.7 | 56.4 | 5.9 | 85.6 |
| fast | high | 6 | 81.9 | 13.6 | 71.8 | 7.1 | 101.9 |
| fast | high | 15 | 89.9 | 16.0 | 82.2 | 8.7 | 112.3 |

The dummy node's buffer measured 45.3 to 63.7 degrees at 78 units before and after the change, crossing at 29 to 64 MHz, and 45.7 to 63.7 at 47 units by this method. That is above the 38.5 to 60.2 recorded earlier, and the bench gives no sign that it takes part. The changes carry no direct current: at every corner, tap and trim the operating point (supply current, vbp, rep, dummy) is the same to the last printed digit, and with the pump's output held at the middle tap, Icp up and down and the leakage with cp_en low are as before (table below).

Each cell gives the figure before, then now (trim 6, hand runs of the pump and bias alone).

| Corner | Icp up (uA) | Icp down (uA) | Leakage, cp_en low (pA) |
|---|---|---|---|
| typ | 9.744, 9.744 | 9.741, 9.741 | 16.276, 16.276 |
| slow | 8.252, 8.252 | 8.249, 8.249 | 162.601, 162.602 |
| fast | 11.655, 11.655 | 11.652, 11.652 | 34.761, 34.761 |

Pump bench, hand runs of bench/pump.sh on the CI run's netlists with this pump (fast samples 6 and 8 with their seeds). The typ row comes from a copy of the bench that goes on to the next tap after a failed lock run; its checks are the bench's.

| Run | Worst pair swing (ps) | Static phase error at trim 6, low, middle, high tap (ps) | Spur, low, middle, high tap (dBc) | Bench |
|---|---|---|---|---|
| typ | 7.1 (middle, trim 0) | -2.4, -23.7, -41.3 | none, -69.6, -66.0 | exits 1 (lock_low) |
| slow | 23.8 (middle, trim 0) | -14.7, -37.9, -56.5 | -72.8, -76.9, -72.2 | exits 0 |
| fast | 3.7 (middle, trim 0) | 7.8, -17.5, -38.4 | -65.7, -80.4, -74.7 | exits 0 |
| fast, sample 6 | 2.7 (low, trim 6) | 8.0, -20.2, -48.4 | not run | exits 0 |
| fast, sample 8 | 2.8 (low, trim 6) | 2.5, -21.5, -46.5 | not run | exits 0 |

Every settle test passes. The worst pair swing is at slow, middle tap, trim 0, where the 47-unit runs also had their largest (4.0 ps); it was 20.4 ps in the CI run and is 23.8 ps now, with the replica loop's crossing there moved from 6.7 to 3.2 MHz. Fast samples 1 and 3, at 24.6 and 31.3 ps in the CI run, now give 2.8 and 2.7 ps. The lock runs, with the ring running, still stop on 'timestep too small' for some netlists: the CI run's fast lock run at the low tap stopped at pre_en (109 ns) with the pump unchanged, and with this pump the typ one stops at pre_en (23 ns). Two other orders of the reference network's lines, the same circuit, moved the stop to the typ low tap at ref (139 ns), or to the typ middle tap at ref (14 ns) and the fast low tap at pre_en (102 ns). The typ bench therefore exits 1 on a time step, not on a check.

