# Pump reference amplifier out of range

The first reference put the rppd between vdd and the source of a PMOS follower, with an NMOS-input amplifier driving the follower's gate. At the typical corner the pump gave 9.1 uA instead of 12 uA at trim 0. The follower's gate had to sit near 0.35 V while the amplifier's output could not go below about 0.53 V, so the loop railed and the reference carried 4.0 uA. The reference now drives the rppd to vss from a common-source PMOS whose gate sits near 0.7 V, inside the amplifier's range, with a Miller capacitor from gate to drain for stability.
