# PFD up pulse ended at the fall of ref

The first flip-flop drove up_low from a NAND of ref and the arm node, so up_low was pulled high again as soon as ref fell, and an up pulse could never outlast the high half of the reference. The 2 ns phase cases passed at every corner and hid it, and a hand run with fb 14 ns late showed it. The pull-up gated by ref was removed, so up_low is set by ref and the arm node together and cleared only through the arm node, and a weak keeper from up_mid holds it between, which gives a 14.2 ns up pulse at typical, slow and fast. The keeper loads up_mid, which raised the up to upb skew from 4 to 31 ps at slow until the first inverter of the upb side was widened to 0.75 and 0.4 um. The bench now prints that pulse as up_long_ns.
