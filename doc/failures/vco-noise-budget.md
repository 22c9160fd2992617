# Oscillator noise over the plan's budget at 1 MHz

The plan gives the oscillator -95 dBc/Hz at 1 MHz. The blocks bench estimates -91.1 dBc/Hz at
typical, -92.4 at slow and -90.6 at fast, and puts 8.4, 6.9 and 8.3 ps of the jitter on the
converter against the plan's 5 (model estimates, two-core CI run of commit 5314145, and a hand run
of the blocks bench at typ on commit 40af702 that gave the same figures). At typical, 1 MHz, the
converter puts 1.11e-9 rad2/Hz on the clock and the ring's own devices 0.45e-9, so the ring alone
would give -96.5 dBc/Hz. The first attempt, the fixed part at five sevenths of the ladder with its
amplifier at twice its current, took the converter from 59.6 to 52.9 nV/sqrt(Hz) at vctrl (failure note "Noise of the threshold's fixed
part at four sevenths").

## Where the converter's noise comes from

A .noise run of the blocks bench's converter deck at 1 MHz, the same lock point (band 2, vctrl
0.529 V, typical), printed each device's share of the 52.9 nV/sqrt(Hz) at vctrl (hand run on
commit 40af702):

| Source | Share of the power |
|---|---:|
| ring cell's mirror diodes: nsum's, psum's and its copy | 14.5, 9.1 and 7.4 % |
| output device and its source resistor | 9.5 and 3.0 % |
| band legs, their resistors and leg 1's gate switch | about 8 % |
| bias block, through the threshold's current | about 10.7 % |
| fixed part: its amplifier's pair and loads | 9.6 % |
| fixed part: ladder, pbias chain, its resistor | about 13 % |
| converter's main amplifier and xres | about 7 % |

## Second attempt: the fixed part's reference filtered

The amplifier of the fixed part took offset_ref through 680 kOhm of rhigh (w 0.5 um, l 247 um)
onto 5 pF of cmim, a corner of 47 kHz, which takes the ladder's, the threshold's and the bias
block's noise out of the band that the loop does not correct. The resistor's own noise is
sqrt(4kT / R) / (2 pi f C) above the corner, 4 nV/sqrt(Hz) at 1 MHz, 1 % of what is left. At the
lock point the converter's noise fell from 52.9 to 46.5 nV/sqrt(Hz) and the fixed part's current
stayed at 66.1 uA (hand .noise run as above). The filter settles with a time constant of 3.4 us,
so after the bias wait of 5.12 us the fixed part would still be 22 % short and the first search
counts would be off by about 3 %; it needs a switch across the resistor for the first few hundred
nanoseconds after pd falls, and through the ladder's 10.4 kOhm that precharge still takes about
52 ns a time constant. Every ring record starts at pd's fall and settles in tens of nanoseconds
today, so each would run ten times longer. Not adopted: the ring bench's records need a start that
does not wait on the fixed part before this can go in.

## Third attempt: mirror diodes at a lower gm / I

The mirror diodes and the stages' starving devices run near weak inversion (224 um by 0.52 um at
about 600 uA), where the noise current a diode passes on is largest for its current. With every
starving device and diode at twice the length, the noise at vctrl fell to 49.5 nV/sqrt(Hz)
and nsum rose by 12 mV; at a quarter of the width and twice the length, 49.2 nV/sqrt(Hz),
with nsum at 0.48 V and psum 0.70 V below vdd against 0.34 and 0.49 V now, and at a quarter of
the width at the present length the noise rose to 54.8 nV/sqrt(Hz) (hand .noise runs as above,
schematic ring). The stack loses about 0.35 V of headroom for 7 % of noise, and with its starving
devices at a quarter of their present width the ring already compressed above 1.3 mA at the slow
corner. Not adopted.

## Why the budget stays open

Both remedies together would leave about 42.6 nV/sqrt(Hz) and -92.3 dBc/Hz at typical (estimate
from the two runs' shares). Reaching -95 dBc/Hz needs the converter's part below 0.19e-9
rad2/Hz, 21.6 nV/sqrt(Hz) at vctrl at the gain of 630 MHz/V at the lock point, which is under the
29.5 nV/sqrt(Hz) of the ring cell's mirror diodes alone. The converter's noise reaches the clock
through the band's gain, and a band at 600 MHz with 630 MHz/V tunes about exp(630 x 0.45 / 600),
1.6 : 1, over the taps' 0.45 V. A gain 2.4 times lower leaves each band about 1.22 : 1, and four
such bands with 10 % overlap span about 1.66 : 1, short of the 2 : 1 that 300 to 600 MHz needs at
a single corner. The row noise_budget in `signoff/pending` stays open with the present figures.
