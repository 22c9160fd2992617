# Band 0 at the low tap ran in the ring's partial-swing mode at the fast-hot crossing

At ff, 1.14 V, 125 C band 0 gave 381 MHz at the low tap against the 300 MHz row, where typical gave 119 MHz, while the current into nsum was only 100 against 84 uA. A DC run of the converter's schematic into the extracted ring (hand run of commit c5d49e8) showed that 36 uA of the 100 were the keep-alive, which follows the bias block's reference and rises hot, and that the converter itself gave 64 uA. Hand runs of the extracted ring alone (pre_layout=1, fingers merged, commit c5d49e8) with a bench current into nsum found two ways of running at low current. In the full-swing mode each Schmitt stage is slow to leave its rail, and in a partial-swing mode the ring nodes turn between about 0.29 and 1.12 V and the ring runs two to three times faster. From pd's fall at ff, 1.14 V, 125 C, 76 uA gave 154 MHz at full swing and 80 uA gave 327 MHz at partial swing. On a slow ramp the partial-swing mode held down to 59 uA (230 MHz) and the full-swing mode up to 80 uA (196 MHz), so the ring's mode depends on where it came from. At typical the change comes between 96 and 100 uA (176 and 220 MHz), at ff, 1.26 V, -40 C between 120 and 220 uA, and at the slow corner the partial-swing mode already runs at 50 uA.

The keep-alive is now handed over to the converter. A leg of half the output device feeds the keep-alive's diode, so the keep-alive current falls to nothing before vctrl reaches the low tap at every corner and band 0 there is the converter's 64 uA alone. Below the partial-swing mode's 59 uA floor would have needed a smaller band 0 leg, which cost the overlap of bands 0 and 1. Band 0 therefore still starts in the partial-swing mode at the crossing, at 262.9 MHz (ring bench, extracted ring, hand run of commit bd5c0c5). The loop can meet the jump between the modes inside band 0 or band 1 wherever the full-swing mode holds at the low tap, and the ring bench, which measures only the taps from pd's fall, cannot see it.
