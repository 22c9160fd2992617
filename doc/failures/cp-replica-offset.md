# Replica amplifier offset at the low tap

With two five-transistor amplifiers (NMOS and PMOS input) tied at one output, the replica node sat 33 mV above vctrl at the low tap (0.35 V, typical) and the source ran 1.8 % above the sink. At that input level the PMOS half's output had to reach the source bias near 0.79 V, above its own tail node, so its output device was in triode. The PMOS pair now folds into the NMOS pair's PMOS load through NMOS mirrors, and the load is sized so its diode voltage matches the source bias; the offset is now below 2 mV over the window and the mismatch below 0.1 % at typical.
