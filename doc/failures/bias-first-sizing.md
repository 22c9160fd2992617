# shoclk_bias: first sizing gave 13 uA with ibn 6% above ibp

The first cut, with 3u/1u nmos units, 10u/1u pmos devices and a 7.5 kOhm source resistor, gave ibp = 13.0 uA and ibn = 13.8 uA at typical. The reference nmos ran at 0.40 V of gate, near threshold, where a 0.16 V step in drain voltage between the reference and the ibn copy moved the current by 6%. The devices were lengthened to 2u (nmos units 2u/2u, pmos 8u/2u) and the resistor raised to 12 kOhm, which gives 10.1 and 10.4 uA with ibn within 3% over its whole compliance range.
