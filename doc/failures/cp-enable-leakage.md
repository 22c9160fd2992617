# Pump enable did not isolate vctrl at hot corners

With cp_en low the current sources were only gated off at their gates. At the fast-hot crossing (ff, 1.14 V, 125 C) the gated-off sink still drew 0.56 uA from vctrl when dn was high, because the lv NMOS leaks about 20 nA per micron of width at zero gate voltage there. Switches driven by cp_en now sit in series with every steering switch, in the vctrl and the dummy paths alike so that the source and sink drains see the same resistance in both states. The current with cp_en low and both up and dn high is now below 11 nA at that crossing.
