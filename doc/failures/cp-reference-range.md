# Pump reference amplifier out of range

The first reference put the rppd between a PMOS follower's source and vdd, with an NMOS-input amplifier driving the follower's gate. At the typical corner the pump gave 9.1 uA instead of 12 uA at trim 0, because the follower gate had to sit near 0.35 V while the amplifier's output could not go below about 0.53 V, so the loop railed and the reference carried 4.0 uA. The reference now drives the rppd from a common-source PMOS, with the resistor to vss and the divider tap at 5/9 of vdd, which puts the gate near 0.7 V inside the amplifier's range; a Miller capacitor from gate to drain keeps the loop stable.
