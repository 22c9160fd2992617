# Lock runs of the drawn ring started a nanosecond from lock

In the CI run of commit f17fade the loop bench's lock run held 138 ps at typical and was not locked at fast (118 ps at the last reference edge), and its first phase error was -979 ps at typical and -1034 ps at fast where the bench means to start with fb about 80 ps early. The presets and first fb edges had come from hand runs from other control voltages. The first fb edge is the N-th clk_vco edge after rst falls, so it depends on the ring's phase at release, after 100 ns of running: a preset 1.7 mV away, 0.15 % of frequency, moved it by 1.39 ns at typical, and no correction by the gain's share of an error carries it over. The pump's start-up also lifts vc1 by 0.9 to 1.2 mV before release (0.88, 1.08 and 1.17 mV at slow, typical and fast), so a preset at the lock voltage starts the ring 0.1 % fast, which put the next lock runs 150 to 167 ps early by their seventh cycle.

The lock voltage now comes from the lock runs themselves, a line through each cycle's fb period against its mean vctrl, read at 20 ns. The preset is that voltage less the start-up lift, and first_fb and the settling run's first reference edge come from 175 ns and 125 ns runs of the two decks from that preset. In those runs vc1 stood at the lock voltage within 0.01 mV at the first fb edge at all three corners. The divider's capture window then moved (failure note "Divider ratio change miscounted once the drawn ring set a faster input"), and at typical its first count from the same preset ended one clk_vco edge later, 1.65 ns, so first_fb now comes from lock runs with the present divider.
