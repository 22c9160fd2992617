# Window delay too long at the slow corner

With the window delay built as 26 kOhm of rppd into a 54 fF cap_cmim and a minimum inverter, the delay from the start of a pulse to the delayed copy was 1.69 ns typical, 2.20 ns slow and 1.30 ns fast. At the slow corner the 2.3 ns up and dn pulses of the 2 ns cases no longer reached it, so win stayed high with fb 2 ns late or early. The capacitor was cut to 32 fF and the inverter doubled, which gives 1.04 ns typical, 1.37 ns slow and 0.80 ns fast, and win goes low in both cases at every corner.
