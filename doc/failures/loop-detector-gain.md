# Detector gain above one near lock

The model's bandwidth row read 1.84 to 2.53 MHz in the CI run of commit ae0174e, but a detector and pump run alone at fb offsets of -150, -100, -60, -30, 0, 30, 60, 100 and 150 ps (the blocks bench's detector deck at the middle tap and trim 6, schematic, two cycles at each offset) gave this net charge per cycle:

| Corner | Slope at 150 ps from the zero (fC/ps) | Slope through the zero (fC/ps) | Icp (uA) | Gain at the zero | Zero (ps) |
|---|---|---|---|---|---|
| typ | 0.0208 | 0.0260 | 20.6 | 1.26 | -19.6 |
| slow | 0.0190 | 0.0229 | 17.4 | 1.31 | -27.7 |
| fast | 0.0239 | 0.0321 | 24.4 | 1.30 | -15.9 |

Far from the zero the charge rises with the offset as the pump's current does, but within about 60 ps of it the pulses' difference grows faster than the offset. In the pump bench's sweep at the middle tap (same CI run, typical) up and dn differed by -114.7, 15.4 and 126.2 ps at pin offsets of -87, 2 and 100 ps, and both pulses were about 20 ps longer near the zero than far from it. The model set both pulses to end a fixed reset delay after the second edge, so it saw the pump's current alone. With the measured tables in the same run's parameter files, the model gave 2.29 to 2.85 MHz at typical, 2.40 to 3.02 MHz at slow and 2.46 to 3.24 MHz at fast: ratio 11 at slow and ratio 7 at fast above the 3 MHz limit, and the fast corner's codes already at 0 to 2, so no trim could bring them down.

The blocks bench now measures that transfer at every corner, and the model takes each pulse pair's widths from it and the loop gain from its slope at the zero. The pump's reference resistor went from 35 to 47 units of the R1 segment, so every code gives 35/47 of the plan's (12 + 1.5 trim) uA, 8.9 to 25.7 uA in steps of 12.5 % at the bottom, and the trim's design centre is 16.15 uA, the plan's 21 uA over a gain of 1.3. On the same parameter files with the pump scaled by 35/47, the model then gives 1.79 to 2.16 MHz at typical, 1.94 to 2.37 MHz at slow and 1.87 to 2.46 MHz at fast, and at least 60.2 degrees of margin.

In the pump bench's nominal runs with the 47-unit reference (hand runs of `signoff sim` at each corner, schematic), each code gives 0.757 of its former current, 9.0 to 25.5 uA at typical, 7.6 to 21.5 uA at slow and 10.8 to 30.4 uA at fast; the reference amplifier's offset and the sink mirror's lower drain voltage take the 1.7 % over 35/47. The worst static phase error is 39.0, 51.1 and 36.5 ps at typ, slow and fast (before 37.4, 48.5 and 34.8 ps), and the worst reference spur -64.2, -66.7 and -72.6 dBc (before -63.3, -64.6 and -68.0 dBc). The blocks bench at typ (`signoff sim`, schematic) then measures a detector gain of 1.27 with its zero at -18.5 ps, chooses trim 5 at 600 MHz, and gives 1.83 to 2.20 MHz and at least 61.6 degrees over the seven ratios.
