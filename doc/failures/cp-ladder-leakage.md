# Preset ladder leakage into vctrl when idle

At the fast-hot crossing (ff, 1.14 V, 125 C) the idle pump put 18.6 nA into vctrl at the low tap, which is about 30 ps of static phase error at trim 0. With pre_en low the ladder was open at both ends and floated up on the leakage of its wide top switch, so the off tap switches leaked into vctrl. The middle tap is now tied to the dummy node (held at vctrl) while pre_en is low; the remaining 4.9 nA is junction leakage of the preset switches' PMOS drains.
