# Converter too slow to slew amp_out

To hold the phase margin with the undegenerated pair, the amplifier's output mirrors were first cut to a third of its loads, with amp_out carrying about 2 pF of leg gates and compensation. amp_out then slewed at 3.5 mV/ns, and in the ring bench at the slow corner vtoi was still 10 % low 20 ns after pd fell, so band 3 read 1.2 to 1.4 : 1 instead of the 1.5 to 1.8 : 1 of runs measured after 30 ns. The mirrors are back at one to one with 80 uA tails in both input halves, and the lower gain per ampere of a 8 um nmos and 16 um pmos pair keeps the margin at 45 degrees or more while amp_out slews at about 40 mV/ns.
