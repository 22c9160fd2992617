# shoclk_bias: output current spreads 2.8 to 1 over the corners

The outputs read 10.1 uA at typical but 6.4 uA at ss, 1.14 V, -40 C and 17.2 uA at ff, 1.14 V, 125 C (17.8 uA at ff, 1.26 V, 125 C). A constant-gm reference sets gm, not current, so its current follows 1/(mu R^2), and the electron mobility alone falls by about half from -40 C to 125 C; rppd's own coefficient (170 ppm/K) does not offset it. No fix is made in this block, so the ring's keep-alive and the pump amplifier must work over 6 to 18 uA.
