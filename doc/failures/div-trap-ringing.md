# Divider bench stopped on trapezoidal ringing at the keep-alive frequency

At 20 MHz the bench stopped with "timestep too small" on the node after the first clock inverter, or in one case miscounted, when the largest time step was a quarter or a fifteenth of the input period. Between clock edges the trapezoidal rule left an undamped oscillation of about 20 mV on the TSPC nodes, and at the next edge Newton iteration failed at any step size. Gear integration did not cure it. The keep-alive pass limits the step to a twentieth of the period, which ran cleanly in every trial, at a cost of about 55 time points a cycle.
