# Pump enable did not isolate vctrl at hot corners

The first enable pulled the gates of the main source and sink to their rails. At the fast-hot crossing (ff, 1.14 V, 125 C) the gated-off sink still drew 0.56 uA from vctrl with dn high, because the lv NMOS leaks about 20 nA per micron of width at zero gate voltage there. Gating the bias lines also shared charge between the main and replica gates, and the pump took up to 0.56 us to recover after cp_en rose once the sink units were made long. The sources now run all the time, and cp_en opens series switches in the vctrl paths while a bypass switch sends both currents into the dummy node. The open switches then see almost no drain-source voltage, and the current into vctrl with cp_en low and both up and dn high is below 1 nA at that crossing.
