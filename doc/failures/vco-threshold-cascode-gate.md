# Cascode gate of the threshold's current source sat near vss

The threshold device's current comes from pbias through a cascoded pmos copy, since the bias block's current follows vdd and a plain copy would add its own drain's share. The cascode's gate was first set by a 0.5 um by 2 um pmos diode fed 10 uA by a copy of ibp. Its source-gate voltage at 10 uA was above what the supply allowed, so the gate sat at 0.03 to 0.19 V and the nmos feeding it ran in triode. The gate then did not follow vdd, the copy's drain did, and the threshold moved 47.8 mV per volt of supply at ff, 1.14 V, 125 C against 39.3 mV/V with no cascode at all (DC runs of the diode on the bias block at 1.11 and 1.17 V).

The diode is now 1 um by 2 um. The cascode's gate sits 0.87 to 1.03 V below vdd at the five conditions, the copy keeps at least 0.23 V of drain, and what remains of the threshold's supply dependence is the bias block's own current. It moves offset_s 25 to 40 mV per volt of supply, 14 to 34 % of the fixed part a volt against 84 to 93 % with vdd / 7 (DC runs of the converter of commit 646be67 and of the earlier one at typ and both crossings, 60 mV apart).
