# Divider bench missed the ring's top at the slow-cold crossing

At ss, 1.14 V, -40 C the divider bench flagged count_errors = 1000 and then miscounted ratios 7, 9 and 11 at 1.8 GHz. Its first pass measures the top band's highest frequency between the 10th and 30th rising edges of a 40 ns record, and sets the divider's input to 1.2 times that. The ring starts 8 to 11 ns after pd falls there, so the 30th edge fell after the record's end, the measure failed, and the bench fell back on its 1.5 GHz default, 1.2 times of which is far above anything the ring can reach at that crossing. The record is now 60 ns, and the case is kept as the project's row divider_count_slow_cold.
