# Pump bench printed wrong currents at slow and cold

At the slow-cold crossing (ss, 1.14 V, -40 C) the pump bench printed a mismatch of 23 % at the middle tap and -51 % at the low tap, where the circuit itself matched within 0.03 %. The preset instance's filter had no DC path in the operating points with pre_en low, the cold leakage was too small to fix its nodes, and ngspice fell back to a pseudo-transient operating point that was not settled, or kept the previous point's current. The preset instance now stays on its high tap in every operating point, and each point starts from an empty plot list so that a failed one prints no figure.
