# Band 3 tunes less than 1.55 : 1 at the slow corner and the fast-hot crossing

With band 3 sized for 652 MHz at the high tap at ss, 1.14 V and -40 C, band 3 tunes only 1.51 : 1 at the slow corner (469 to 710 MHz) and 1.46 : 1 at ff, 1.14 V and 125 C (710 to 1039 MHz), and its overlap with band 2 falls to 19.8 % and 16.9 %. The ring's frequency bends over at band 3's currents, and the V-to-I amplifier reads the low tap 19 mV high at the slow corner, which raises the bottom of every band by about 5 %. Not yet fixed: a smaller band 3 leg restores the overlap but loses the slow-cold top, so the amplifier's offset at the low tap has to come down first.
