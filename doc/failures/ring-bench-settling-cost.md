# Ring bench records settled twice as long as the frequency needed

Each ring record waited 120 ns after pd fell before its two windows, the time the converter's fixed part takes to settle within 1 mV with margin, and a record whose windows differed by more than 0.4 % ran again from the start with twice the allowance. The band records ran 143 to 240 ns, of which the windows and their margin took 23 to 120 ns, and the bench took 144 to 213 CPU-seconds a run. In runs at typ and at the two crossings (`signoff sim`, commit e0940e8) every band and tap came within 0.1 % of its record's last window 25 to 56 ns after pd fell, latest band 1 at the high tap at ss, 1.14 V, -40 C. Only band 3 at the rail settled more slowly, still 0.1 % below its last window 80 ns after pd fell at typ.

Records now wait 60 ns, and the rail's record still 40 ns. A record halts at its planned end (`stop when`) and one whose windows still differ by more than 0.4 % runs on from there (`resume`) to twice its allowance, rather than running again from pd; a wrong frequency estimate still starts the record again at a new step. A record's allowance is at least three cycles of its estimate as before, and the doubling now starts from that figure, so that a keep-alive record whose three cycles exceed the allowance still lengthens when it runs on.

| Run (`signoff sim ... ring`, one condition, -j 1; before commit e0940e8, after 42e0550) | CPU before | CPU after | f_low_mhz before, after | f_high_mhz before, after |
|---|---:|---:|---|---|
| typ | 213.0 s | 140.2 s | 175.786, 175.754 | 908.742, 908.866 |
| slow, 1.14 V, 125 C | 143.5 s | 109.4 s | 193.525, 193.405 | 718.486, 718.471 |
| fast, 1.26 V, -40 C | 212.8 s | 134.4 s | 174.855, 174.924 | 1120.43, 1120.35 |
| ss, 1.14 V, -40 C | 146.5 s | 116.5 s | 131.465, 131.495 | 699.783, 699.849 |
| ff, 1.14 V, 125 C | 189.9 s | 126.8 s | 240.470, 240.463 | 1019.63, 1019.64 |

Every band's frequency moved 0.09 % or less, the overlaps 0.09 points or less, and ratios_uncovered and startup_ns not at all. With the planted fault converter_leg_gate the bench still gives overlaps of -35.8 % and 410.9 % at typ, and its row fails. CPU is user time of `command time -v` on a shared machine; the slow-cold figure before is half of two identical runs. The drawn ring's configuration now runs band 3 at the high tap alone (`bench/ring_high.sp`): 21.8 CPU-seconds against 208.4 s for the whole bench, 908.511 MHz against 908.691 MHz at typ.
