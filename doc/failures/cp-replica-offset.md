# Replica amplifier offset at the low tap

With two five-transistor amplifiers (NMOS and PMOS input) joined at one output, the replica node sat 33 mV above vctrl at the low tap (0.35 V, typical) and the source ran 1.8 % above the sink. At that input level the PMOS half had to drive the source bias to about 0.79 V, above its own tail node, so its output device was in triode. The PMOS pair now folds into the NMOS pair's load through NMOS mirrors, and the load is sized so that its diode voltage matches the source bias. The offset is below 2 mV over the window and the static mismatch below 0.1 % at typical.
