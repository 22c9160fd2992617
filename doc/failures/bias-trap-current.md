# shoclk_bias: power-down current read wrong under trap integration

With the default trapezoidal method the bias bench read 0.79 uA of supply current and -0.12 uA on ibp during power-down at typical, and the restarted ibp settled 2.6% away from its value before power-down, although every node voltage matched. Trapezoidal integration carries an undamped, sign-alternating error in capacitor currents after the 50 ps pd edges, and it swamps nA leakage. The bench now uses gear integration, which reads 2.8 nA of supply current and 0.017 nA on ibp in power-down and the same ibp before and after it.
