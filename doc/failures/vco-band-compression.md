# The bands could not cover the range once the gate overlap came back

With the kit's overlap allowance kept in the extraction (pre_layout=1), band 3 of the drawn ring gave 561 MHz at its high tap at ss, 1.14 V, -40 C, against the 600 MHz row. A run of the extracted ring with its band switches taken out and nsum fed by a bench current source (hand runs, 150 uA to 3.5 mA at five conditions) showed two causes. The band switches were one. The other was the stages' starving devices, 112 um and 56 um at 0.52 um, whose overdrive left them out of saturation on the stack's swing at 1.14 V: from 1.3 to 1.8 mA into nsum the frequency rose 14 % at the slow corner and 21 % at ss-cold, and at fixed current the five conditions spread 1.33 : 1 at 1.3 mA and 1.87 : 1 at 170 uA, ff-hot fastest and ss-cold slowest at low current.

The switches went to the converter, where they now switch each leg's gate between amp_out and vdd and carry no current. The starving devices doubled in width, so each stage takes half of nsum's current instead of a quarter at a lower overdrive. At equal stage current the ring then ran 1.3 times faster at typical and 1.14 times faster at the slow corner (stage currents of 200 and 325 uA), though it still compresses at the slow corner's top.

A fixed part in each band's current was tried first, as the plan asks, so that each band tunes about 1.6 : 1 and the gain at 600 MHz falls. The fixed part was an offset sink on the converter's output node, Vgs / R0 from a self-biased reference, which follows the nmos threshold and so runs the bands faster where the ring is slow. A planning run on the measured curves, with the converter's own DC currents at the five conditions, showed that any offset large enough to matter took more from each band's tuning ratio than the spread of the ring over the conditions left: the least overlap of adjacent bands fell from 24 % with no offset to 17, 14, 4 and 2 % for offsets of a quarter, a half, three quarters and the whole of the one built, with band 0 held at 280 MHz at ff-hot and band 3 at 640 MHz at ss-cold. The converter stays proportional, and the gain at 600 MHz comes from where 600 MHz falls in its band. The blocks bench prints it for every ratio. The fast corner, which compresses least, is where it is highest.
