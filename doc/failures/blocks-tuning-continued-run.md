# Blocks bench tuning points stepped within one run a band

To spare the ring's start-up at every point of the tuning table, hand decks at typ ran each band as one transient and stepped vtune from point to point with stop, alter and resume. With vctrl alone driven through 1 kOhm, vc1 followed through R1 and C1 with a time constant of 27 ns, so vctrl stood 2 to 4 mV short 10 to 20 ns after each step and 0.5 to 1 mV short after 50 ns; vc1 was then held through 300 Ohm as well, as the preset ladder holds it, and C1 followed in 8.5 ns. Two things still made the runs no cheaper than a start at every point. After a step the ring and converter settled with a time constant of about 12 ns while vctrl stood within 0.1 mV: band 3 at 0.75 vdd still read 0.27 % low 40 ns after the step from 0.667 vdd, where a start from the operating point comes within 0.02 % in six cycles. And resume keeps the tran command's largest step, so every point of a band ran at the step of its fastest point. A finer step lowers the frequency (band 0 at 0.25 vdd: 154.26, 153.74 and 153.63 MHz at largest steps of 79, 35 and 17 ps), so the slower points read up to 0.38 % below the table's. Bands 0 and 3 took 22 900 and 24 700 time points, about the 24 000 of each band's fixed records.

Each point still starts from its operating point with the step set as before, but its record now runs until the settle test holds: the transient stops after four cycles of start-up and two windows, and resumes a window at a time until the last window agrees with the one before within 0.05 %, where it ran a fixed 34 to 36 cycles and again when the estimate was off. In the bench's runs at typ, slow and fast the table took 105, 94 and 103 s of CPU against 232, 221 and 230 s before (commit e0940e8), and its points agree with the fixed records' within 0.051 %.

The three runs of band 0 at 0.25 vdd also show the table's own error from the step: about 0.4 % high at the 83 time points a cycle that its steps give, and about 1 % at 55 if the error goes as the square of the step, as these runs show.
