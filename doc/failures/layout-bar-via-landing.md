# Via landing on the diode's gate bar too near the drains

The diode-connected references (xnref, xpref) take their drain strap down to the gate bar through a via. With the usual square metal1 landing of 0.29 um, the landing reached 0.165 um from the ends of the source and drain metal, and DRC found two M1.b errors. The gate bar is 0.26 um tall and already encloses the 0.19 um cut by 0.035 um across and more along it, so that via now takes no landing of its own.
