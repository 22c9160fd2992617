# Corner crossings

Each block's shortest bench was run once outside CI (`make crossings` for the detector and divider
as they now are, hand runs through `signoff sim ... --at` for the rest), at the crossings that the
specification's ranges allow beyond the three sign-off corners: slow and cold (ss, 1.14 V,
-40 C) and fast and hot at low supply (ff, 1.14 V, 125 C). The figures are from the schematic
with wire estimates. Where a block missed there, the case is listed in `signoff/pending` or
below with its cause.

| Block | Bench | Slow and cold | Fast and hot, 1.14 V | Result |
|---|---|---|---|---|
| bias | `bench/bias.sp` | ibp 6.36 uA, starts in 8.4 us on a 10 us ramp | ibp 17.2 uA, starts in 8.3 us | starts at both; current spread 2.7 to 1 over all corners |
| detector | `bench/pfd.sp` through `make crossings`, with the matched input stages | shortest pulse 255 ps, win correct in all three cases | shortest pulse 144 ps, win correct | met |
| pump | `bench/blocks.sh` through `signoff sim ... --at` | Icp 17.4 uA at trim 6, mismatch 0.00 %, ladder 1.21 kOhm at the middle tap | Icp 22.0 uA, mismatch 0.04 %, leakage 0.69 nA idle and 1.29 nA with cp_en low | met |
| detector and pump | `bench/pump.sh` through `signoff sim ... --at --samples 0`, nominal devices | static phase error 22 to 35 ps over the taps and trims, spur -62.9 dBc worst | static phase error 15 to 53 ps, spur -67.0 dBc worst | met |
| divider | `bench/divider.sp` through `make crossings`, at 1.2 times the top band's highest frequency and at 20 MHz | fin 1040 MHz, every ratio 6 to 12 exact, codes 15 and 5 refused, count_errors 0, after the bench's record was lengthened (row divider_count_slow_cold) | fin 1528 MHz, every ratio exact, codes 15 and 5 refused, count_errors 0 | met |
| oscillator | `bench/ring.sp` through `signoff sim ... --at` | every band starts (first edge 8 to 11 ns after pd); band 0 at the low tap 100 MHz, band 3 at the high tap 652 MHz, overlaps 47, 38 and 32 % | band 0 at the low tap 272 MHz, band 3 at the high tap 1039 MHz, overlaps 26, 21 and 17 %; band 3 tunes 1.46 : 1 | rows met; band 3's tuning and the 2/3 overlap miss the plan's design targets |
| blocks (model parameters) | `bench/blocks.sh` through `signoff sim ... --at` | keep-alive 14.0 MHz, lock band 3 at 0.658 V, reset delay 289 ps, window 1.55 ns, divider delay 765 ps, converter 153 nV/sqrt(Hz) at 1 MHz, model jitter 27.6 ps (estimate) | keep-alive 99.0 MHz, lock band 2 at 0.416 V, reset delay 176 ps, window 0.84 ns, divider delay 500 ps, converter 192 nV/sqrt(Hz), model jitter 41.2 ps (estimate) | every deck runs; jitter misses 15 ps at both, from the converter |
| blocks, after the detector's transfer and the pump at 35/47 | `bench/blocks.sh` through `signoff sim ... --at` (commit 1d39b38) | detector gain 1.27, zero -14.3 ps, trim 4 at 600 MHz, bandwidth 1.70 to 2.11 MHz, margin at least 61.6 degrees, relock 2.53 us within a band and 2.57 us across, model jitter 28.2 ps (estimate) | stops at the tuning table: band 0 at 0.29 vdd drifts 0.56 % between its last ten cycles, over the bench's 0.5 % settle test | missed at the fast-hot crossing; listed in `signoff/pending` |
| loop | `bench/loop.sh` | see the loop bench's runs below | see below | open at slow-cold |

The table above is of the first oscillator, on its schematic with wire estimates. The redesigned
converter and the drawn ring were run at both crossings in the CI run of commit f17fade, the ring
extracted from its layout (capacitance only), through the ring bench's crossing rows:

| Case | Slow and cold | Fast and hot, 1.14 V | Result |
|---|---|---|---|
| band 0 at the low tap | | 165.6 MHz | met (at most 300) |
| band 3 at the high tap | 786.0 MHz | | met (at least 600) |
| overlap of adjacent bands | 35.5 to 49.3 % | 29.5 to 43.6 % | met (at least 10) |
| divider at 1.2 times the ring's top | 1020 MHz, count_errors 0 (hand run of the divider bench with the capture window of failure note "Divider ratio change miscounted once the drawn ring set a faster input") | | met |
| divider at 1.2 times the ring's settled top, and at 0.8 of the ring's keep-alive | top 848.9 MHz, fin 1018.6 MHz; keep-alive 10.68 MHz, pass at 8.54 MHz; every ratio exact, count_errors 0 | | met |
| ratios 6 to 12 that no band holds the drift margin inside | 0 | | met (at most 0) |

The plan's design targets (at most 280 MHz at band 0's low tap, at least 640 MHz at band 3's high
tap, 20 % overlap) hold at both crossings on the extracted ring. The divider bench measures the
ring's top and keep-alive in its own run, each tested for settling, and counts at 1.2 times the
top and at 0.8 of the keep-alive, never above 20 MHz
(failure note "Divider bench's keep-alive pass above the ring's keep-alive when cold"). The last two rows are from hand runs of
`signoff sim signoff/shoclk.toml divider --corner slow` and `ring --corner slow --at temp=-40` on
commit 676b8ff, the ring extracted from its layout (capacitance only). At ss, 1.14 V, 125 C in the
same divider run the keep-alive was 38.1 MHz and the pass ran at 20 MHz, every ratio exact; the
fast-hot crossing was not run with these benches.

The blocks bench and the loop bench with the present converter, whose fixed part is a threshold,
and the extracted ring (hand runs of `signoff sim signoff/shoclk.toml blocks` and `loop` with
`--at` on commit 40af702; figures marked as estimates come from the model):

| Case | Slow and cold | Fast and hot, 1.14 V | Result |
|---|---|---|---|
| blocks bench | stops at the impulse sensitivity: the second kicked record's lag moves by 26.1 fs over the two edges after its last kick, against its test's 24.1 fs, so jitter, bandwidth, phase margin, relock and gain at lock get no figure | jitter 11.6 ps (estimate), bandwidth 2.05 to 2.15 MHz, phase margin 61.0 degrees, relock 2.05 us within a band and 2.04 us across, gain at lock 603 to 738 MHz/V, pushing -102.8 MHz/V | met at fast-hot; open at slow-cold |
| loop bench's blocks measurement, without the noise records | bands 0, 1, 1, 2, 2, 3, 3 and trims 8, 7, 10, 9, 11, 10, 13 for ratios 6 to 12, bandwidth 1.90 to 2.02 MHz, phase margin 61.9 to 62.5 degrees, gain at lock 366 to 567 MHz/V | band 1, trim 10 at ratio 12 | unjudged |
| loop bench | held error 81.1 ps, clk 599.941 MHz, 3.30 mW, settle_drift_ps 1.38; model_error_pct 178.9 %, the model overshooting to +100.3 ps from its final -9.75 ps and re-entering its settle band at 436 ns against 156 ns on transistors; the first correction takes the wrong sign, the first error being -106.7 ps where the corner's static error is about -50 ps | held error 32.9 ps, clk 600.046 MHz, 3.77 mW, settle_drift_ps 0.56, model_error_pct 17.0 %, first correction right | met at fast-hot; two rows missed at slow-cold |

The loop bench again, with the lock run held at its measured lock voltage and released 40 ps
beyond the model's static error, and the settling run from the controller's preset (hand runs of
`signoff sim signoff/shoclk.toml loop` with `--at` on commit 606e36b):

| Case | Slow and cold | Fast and hot, 1.14 V | Result |
|---|---|---|---|
| loop bench | band 3, trim 13, low tap; the probe held at 280 ns and needed no correction (0.0009 mV); the lock run then slid: held error 116.0 ps, mean -75.0 ps, its own settle drift 39.9 ps, clk 599.89 MHz (-0.019 %), first correction of the wrong sign; settling run from the preset: settle_drift_ps 1.40, mean -47.5 ps, model_error_pct 38.2 % (peak 10.24 ns at 141 ns on transistors, 13.39 ns at 182 ns in the model); 3.32 mW | band 1, trim 10, middle tap; held error 51.9 ps, mean -49.2 ps, own settle drift 0.48 ps, clk 599.99 MHz, 3.77 mW; settle_drift_ps 1.49, model_error_pct 4.1 %, first correction right | every row met at fast-hot; lock_corners, lock_run_settled, loop_first_correction and model_agreement missed at slow-cold |

Every slow-cold case is open in `signoff/pending` (crossing_blocks_fast_hot). At slow-cold the
lock run's clk runs 0.019 % slow over its last 20 cycles, about 3.7 ps of slide a cycle, so the
loop had not taken up a frequency step after release; the charge that the pump's enable puts into
the filter at release (preset_release_charge) is the likely cause and is not yet traced there.

With the reworked detector and pump (cascoded sources, transmission-gate switches, the divider's
own output stage) and the lock run's start with fb leading, hand runs of `signoff sim
signoff/shoclk.toml pump`, `blocks` and `loop` with `--at` on commit fc891cd (the pump at
slow-cold with its ten samples):

| Case | Slow and cold | Fast and hot, 1.14 V | Result |
|---|---|---|---|
| detector and pump | nominal zeros 8.8, -14.9 and 14.7 ps at the low, middle and high taps (trim 6), -17.8 ps at the middle tap with trim 15; worst sample 74.4 ps (sample 6); spur -80.4 dBc worst | not run on this pump; the reworked pump below | met (at most 100 ps), over the plan's 60 ps |
| blocks bench | stops at the impulse sensitivity as before: the second kicked record's lag moves by 26.1 fs over the two edges after its last kick, against its test's 24.1 fs | jitter 12.1 ps (estimate), bandwidth 1.92 to 2.00 MHz, phase margin 60.9 degrees, relock 2.17 us within a band and 2.06 us across, gain at lock 603 to 738 MHz/V | met at fast-hot; at slow-cold the bandwidth after trim fails (below) |
| loop bench, lock run | band 3, trim 13, low tap; no correction needed (-0.013 mV); started at -53.8 ps, then slid: held error 44.6 ps, settled mean -6.8 ps after 17 cycles of approach, own settle drift 22.8 ps, clk -0.012 %, first correction of the wrong sign (vctrl +0.29 mV across an edge whose dn pulse was 59 ps longer than up) | band 1, trim 10, middle tap; started at -43.7 ps; held error 5.6 ps, settled mean 0.1 ps, own settle drift 0.07 ps, clk -0.002 %, 3.79 mW, first correction right | every row met at fast-hot; lock_run_settled and loop_first_correction missed at slow-cold |
| loop bench, settling run | settle_drift_ps 2.50, settled mean -28.3 ps; the model's step from the low tap slips a cycle (its error passes a reference period), so the bench stops before model_error_pct | settle_drift_ps 2.09, model_error_pct 10.2 % (peak 4.36 ns on transistors, 4.81 ns in the model, both at 181 ns) | met at fast-hot; open at slow-cold |

At slow-cold, between release and the first reference edge, vctrl stays 50 to 80 uV above vc1
while no pulse is on, about 5 nA into the filter, where at typ and slow it settles within 13 uV
of vc1; the source of that current after cp_en rises is not yet traced, and it and the model's
larger peak from the low tap (row model_agreement) keep the slow-cold loop case open in
`signoff/pending` (crossing_blocks_fast_hot).

The detector and pump with the reworked dummy buffer and steering switches (hand runs of `signoff
sim signoff/shoclk.toml pump` with `--at` and ten samples on commit 7c8321e, schematic with the
extracted ring). The bench sweeps trims 6 and 0 at the high tap in every run, and ff, 1.14 V,
125 C is row static_phase_error_fast_hot in CI:

| Case | ff, 1.14 V, 125 C | ff, 1.26 V, 125 C | ss, 1.14 V, -40 C |
|---|---|---|---|
| nominal zeros, low, middle, high tap, trim 6 | -4.9, 0.7, 17.7 ps | 0.7, 7.8, 18.7 ps | 19.3, -22.9, -10.5 ps |
| nominal zeros, trim 0 at the middle and high taps, trim 15 at the middle tap | 16.6, 37.1, -12.5 ps | 21.4, 39.7, -0.7 ps | -24.8, 10.3, -20.3 ps |
| worst of ten samples | 55.2 ps (sample 9, high tap, trim 0) | 54.0 ps (sample 9, high tap, trim 0) | 47.3 ps (sample 9, high tap, trim 0) |
| spur, low, middle, high tap | -81.3, -84.4, -76.0 dBc | -80.7, -87.0, -78.2 dBc | -86.0, -81.6, -86.7 dBc |
| result | met (at most 100 ps) | met | met |

The pump's hold gates and release-charge cancel devices came after these runs. With them, row
static_phase_error_fast_hot gave 42.7 ps at its worst (sample 6) in the CI run of commit 2629952.
At ff, 1.26 V, 125 C, which the rework also mended and which is now row
static_phase_error_fast_hot_high_supply, the nominal zeros lie within 35.1 ps and the worst sample
gives 43.0 ps (sample 6), the spur at most -74.5 dBc. At ss, 1.14 V, -40 C the nominal zeros at
trim 6 are 19.3, -25.1 and -8.2 ps at the low, middle and high taps, -28.2 and 12.1 ps at trim 0
at the middle and high taps and -21.6 ps at trim 15, the worst sample 60.0 ps (sample 3, middle
tap, trim 6), the spur at most -79.2 dBc; it is not a row (hand runs of `signoff sim
signoff/shoclk.toml pump` with `--at` and ten samples on commit 102e10b).

Before the rework the dummy buffer's nmos pair sat in triode at the high tap when hot, and the same
bench gave -269.9 ps nominal at ff, 1.14 V, 125 C, trim 0, and -383.3 ps at its worst sample
(failure note "Static phase error over the limit at the high tap when hot").

At ss, 1.14 V, -40 C the bandwidth after trim fails: it falls below 1.5 MHz at every ratio, 1.11
to 1.25 MHz with 63.0 to 63.4 degrees of phase margin (model, the loop bench's blocks measurement,
`signoff sim signoff/shoclk.toml loop_blocks --corner slow --at temp=-40` on commit 7c8321e),
because the pump's sinks leave saturation under their cascode there and its current falls well
below the trim's design scale at the codes chosen, 0.62 of it at code 8 and 0.53 at code 15. The
case is open in `signoff/pending` (crossing_blocks_fast_hot).

