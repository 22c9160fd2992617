# Band legs in triode at the slow-cold crossing

Raising band 3's leg current by 15 % moved band 3 at the high tap only from 582 to 597 MHz at ss, 1.14 V and -40 C. The operating point showed the drains of legs 1 and 3 at 0.88 and 0.96 V against sources at 0.94 to 0.99 V, because the 1 um nmos band switches, with gates at vdd and sources at nsum (0.45 V), could not pass the larger currents near their threshold at that corner. The switches of legs 1 and 3 are now 4 um wide and that of leg 0 is 2 um, which gives 653 MHz at the same point.
