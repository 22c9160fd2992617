# pSD notches between the starving PMOS cells

The first GDS of the ring cell had three pSD.b errors in the pmos starving row. The kit's pmos PCell draws its own pSD 0.18 um beyond the active at the sides, and with 0.42 um between the actives of two devices the two implants stood 0.06 um apart, against a minimum of 0.31 um. The script now draws one pSD rectangle over the whole row, from 0.3 um inside to 0.3 um outside the tallest device, which fills the gaps and stays 0.8 um from the well ties under the vdd rail.
