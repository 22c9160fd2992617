# Fixed part of the band current, first sizes

The converter's output device got a fixed part, vdd / 7 across a copy of its 3 kOhm resistor, sunk
from vtoi, so each band tunes about 1.9 : 1 in current rather than 2.3 : 1. Three things went wrong
with the first sizes, each found in hand runs on the converter's schematic into the ring's mirror
devices (DC and a 20 mV step of vctrl, typ, slow, fast and both crossings).

The output device, now carrying up to 340 uA, dropped 0.3 V in its 18.5 um source resistor and was
left with about 0.1 V across it at the high tap, in triode. The legs, whose drains sit at nsum,
stayed saturated and took more current than the output device: band 0 tuned 2.1 : 1 in current
where 1.87 : 1 was designed, and at the fast corner the gain at 600 MHz in band 2 reached
1328 MHz/V. Every source resistor is now half as long (9.25 um), which leaves the output device
about 0.25 V at the high tap; band 0 tunes 1.95 : 1.

Halving the source resistors raised the converter's loop gain, and the 20 mV step rang at about
170 MHz with 40 % overshoot, against 18 % before. The kick capacitor on amp_out, which is also the
loop's compensation, went from 30 to 42 um square (about 2.6 pF); the step now overshoots 14 to
23 % at typ, fast band 3 and ss, 1.14 V, -40 C.

The offset amplifier's first loads (2 um by 2 um at 2.5 uA a side, under 1 pF and a 1.5 pF kick)
took 300 ns to settle and held offset_s 8.5 mV below its reference; longer loads (1 um by 4 um) put
offset_mirror near offset_gate at typical but at 125 C left the input pair 0.09 V of drain and the
loop off its reference by 70 to 100 mV. With 5 uA a side and 2 um by 2 um loads the loop held, but
its input pair and loads put 40 nV/sqrt(Hz) on offset_s at 1 MHz (a .noise run at typ), the
converter's share of the jitter rose from 7.3 to 9.4 ps at typ, and the fast corner's figure of
merit came within 0.5 dB of its row (-140.5 dBc/Hz, blocks bench, hand runs; model estimates). At
20 uA a side, 16 um by 1 um inputs, 8 um by 2 um loads and a ladder of half the resistance, offset_s
carries 21 nV/sqrt(Hz) at 1 MHz, sits within -8.4 to -0.1 mV of vdd / 7 at the five conditions
(DC runs), and settles within 1 mV 60 to 80 ns after pd falls (transient runs at typ and both
crossings).
