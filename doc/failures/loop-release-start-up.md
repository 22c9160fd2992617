# Loop released before the ring had settled

The loop bench released rst and cp_en at 40 ns. The ring reaches its band about 20 ns after pd falls, and a held run of the typical deck (rst never released, 160 ns, schematic) showed clk_vco still at 608 MHz at 40 ns, falling to within 0.1% of its final 600.2 MHz only from about 80 ns, while vctrl came down from 0.682 to 0.6803 V. The loop therefore started with the ring 1% fast, which advances fb by about 0.2 ns a reference cycle while it lasts, and the transistor run's first error (fb 1165 ps early) carried that start-up drift. The model of the same step, started from the same reference and ring phases (the first ring edge taken from clk less the clock buffer's 305 ps), starts from a settled ring and put it at 1035 ps early, so the comparison read the bench's start-up as a model error.

The bench now releases at 100 ns, which is also the release of `shoclk-model step`, so the two runs' reference edges fall at the same times from release. In the typical run of the bench (schematic with wire estimates, 2123 s of transient) the first t_fb - t_ref is -1230.1 ps on transistors and -1220.5 ps in the model started from the same reference and ring phases.

| Time in the run (pd falls at 1 ns) | clk_vco, held at the typical preset (MHz) |
|---|---|
| 40 ns | 608 |
| 60 ns | 602.6 |
| 80 ns | 600.7 |
| 100 to 160 ns | 600.2 +- 0.4 |
