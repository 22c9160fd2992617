# pSD notch beside a narrow pmos feedback device

A test table with the nmos feedback devices at twice the length of the pmos ones gave a pSD.b error in the pmos stack row. A slot takes the wider of its two devices, which left the second stage's pmos feedback device 0.38 um from the next pmos device and the cells' own pSD 0.02 um apart, against a minimum of 0.31 um. One pSD rectangle now covers the whole pmos stack row.
