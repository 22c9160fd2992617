# Noise of the threshold's fixed part at four sevenths

The threshold's fixed part was first taken from four sevenths of the ladder, across 2 kOhm (two thirds of xres), with the fixed part's amplifier at 20 uA a side as before. Its bands and ranges met every target, but the converter's noise at vctrl rose from 45.8 to 59.6 nV/sqrt(Hz) at 1 MHz at typ and from 45.6 to 54.3 at fast, the jitter at 600 MHz from 9.99 to 11.18 ps at typ, and the fast corner's figure of merit came to -140.4 dBc/Hz, 0.4 dB from its row (blocks bench, hand runs of commit 6399030 at typ, slow and fast, and of the commit before it at typ; model estimates). The fixed part's resistor was two thirds of the earlier one, so every noise voltage on offset_ref and offset_s reached the ring 1.5 times as strong. The ladder's own noise, about 14 nV/sqrt(Hz) at a 12.5 kOhm tap, made up most of the rest, and a capacitor on offset_ref does little for it at 1 MHz: 6 pF there gave 53.7 against 54.3 nV/sqrt(Hz) at fast (the blocks bench's noise deck of the same run with the converter changed by hand).

The fixed part now comes from five sevenths of the ladder across 0.82 of xres, which keeps the same current and spread, and the amplifier runs 40 uA a side on devices twice as wide. The same noise deck gives 52.9 nV/sqrt(Hz) at typ and 49.7 at fast.
