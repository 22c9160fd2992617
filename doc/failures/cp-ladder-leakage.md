# Preset switch leakage into vctrl when idle

At the fast-hot crossing (ff, 1.14 V, 125 C) the idle pump put 18.6 nA into vctrl at the low tap, about 30 ps of static phase error at trim 0. With pre_en low the ladder was open at both ends and floated up on the leakage of its wide top switch, so the off tap switches leaked into vctrl. Holding the middle tap at the dummy node (which follows vctrl) cut this to 4.9 nA, and the rest was the junction leakage of the preset PMOS drains into their wells at vdd. Each preset PMOS now has its well on its own tap, which is held at vctrl while idle, and the idle current into vctrl and vc1 is 0.4 nA at that crossing.
