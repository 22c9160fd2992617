# Pump preset run stopped on a floating clock node once the oscillator was left out

The pump bench's charge runs leave out the powered-down oscillator, whose 128 devices cost a quarter of every time step and only load vctrl with a gate (hand runs of typ sample 2: the zeros moved by 0.08 ps at most, the sweeps took 29 % less CPU). The oscillator's 20 fF clock load stayed behind on clk_vco. The sweeps carry a 1 TOhm shunt on every node and ran, but the preset run has none, and in the two-core CI run of commit dac2129 its operating point failed at all three corners on a singular matrix at clk_vco, after dynamic and true gmin stepping. The bench failed the run as it should, and the spur row had no value, so that run ended SIGNOFF FAIL. The clock load now goes in and out with the oscillator, and the nominal pump runs at typ, slow and fast ran through again (`signoff sim ... pump --samples 0`, hand runs).
