Design review
=============

The plan went through a design review before any design work, and a second
reading of the plan added six cases. The first transistor loop was then reviewed block by block,
and the plan amended after it was read once more. Each row gives the failing case, its severity,
the fix, and the test or run that covers it. Where the part that carries the fix is not built yet,
the row says so, and the item stands in ``signoff/pending``. The controller's cases are those of
its self-checking bench (bench logic, row logic_bench), named as the bench prints them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The preset drove vctrl alone, so C1 charged through R1 (0.50 us at the slow corner) and
       vctrl fell back towards C1 after release. Band-search counts were taken at the wrong
       voltage, and the trim set the pump current 1.56 times too high.
     - Serious
     - The filter brings out vc1. The preset switches join both vctrl and vc1 to a ladder tap of
       at most 2 kOhm, and stay on through a count.
     - The pump bench prints the settling of vctrl and vc1 at every corner
       (``preset_vctrl_ns``, ``preset_vc1_ns``). The model's use of the ladder resistance is not
       built yet.
   * - R2
     - Taps made from the constant-gm current moved as 1/(mu R), so the high tap wanted 1.1 V hot
       and the window shrank cold.
     - Serious
     - The taps are an rppd divider across vdd at 0.29, 0.48 and 0.667 of vdd, in the pump.
     - The pump bench prints the three tap voltages at every corner (``tap_low_v``,
       ``tap_mid_v``, ``tap_high_v``).
   * - R3
     - The ring rows were judged over a wider window than the controller uses, so a ring that met
       its rows could fail calibration at ratio 12.
     - Serious
     - The ring rows are measured at the low and high taps, against design targets of 20 %
       overlap, 280 MHz and 640 MHz. The band steps are wider than the plan's 1.3, because the
       ring's frequency bends over at high current (shoclk design).
     - The ring bench at every corner (rows range_low, range_high, band_overlap).
   * - R4
     - The band search ran once, so a part calibrated cold lost lock hot and nothing chose the
       band again.
     - Serious
     - A drift-margin register, and loss of lock reruns the band choice.
     - Logic-bench cases ``drift_within_compliance`` and ``drift_beyond_band``.
   * - R5
     - One trim code per band let Icp x Kvco / N move 1.43 times across the ratios of a band.
     - Serious
     - Seven trim codes, one a ratio.
     - The blocks bench prints the model's bandwidth and phase margin for every ratio after trim
       at every corner (rows bandwidth and phase_margin).
   * - R6
     - The pump reference followed the constant-gm bias, about 1.26 times nominal at the slow
       corner, which took the bandwidth and margin out of their rows.
     - Serious
     - The pump reference is a fraction of vdd across rppd units matched to R1, so Icp x R1
       follows vdd alone.
     - The blocks bench measures the pump currents for every trim code from rail to rail at every
       corner, and its rows bandwidth and phase_margin hold at every corner.
   * - R7
     - Lock needed 256 agreeing cycles (5.12 us), and a routine ratio change set the sticky loss
       of lock.
     - Serious
     - Lock is a phase test on win, a ratio write clears lock and masks loss of lock.
     - Logic-bench case ``ratio_changes`` (no loss of lock on any of the 42 changes, lock from
       win), and the detector's window rows (second review, case 1).
   * - R8
     - The pclk watchdog aliased with a commensurate pclk, and a real loss of reference ran C1 to
       the rail before the watchdog acted.
     - Serious
     - Four fb edges without a reference edge stop the pump and hold rst, and the watchdog sees
       ref/32 with a timeout register.
     - Logic-bench cases ``reference_loss_in_lock`` (C1 moves less than 100 mV),
       ``reference_loss_in_search``, ``pclk_10mhz``, ``pclk_25mhz`` and ``pclk_50mhz``.
   * - R9
     - Switching the band at the old vctrl jumped 550 MHz to about 825 MHz.
     - Serious
     - Preset to the tap at or below the predicted voltage before the band switches, with the
       pump off and the detector and divider held.
     - Logic-bench case ``ratio_changes``, which prints the overshoot and shortest clk_vco
       period of every change.
   * - R10
     - A TSPC divider with little margin at the fast-hot crossing drops edges, and a ratio bus
       that changes on the load edge loads 0 or 15.
     - Serious
     - Retimed ratio loading, codes outside 6 to 12 refused, counting from the keep-alive
       frequency to 1.2 times the ring's highest.
     - The divider bench (rows divider_count and divider_count_slow_cold), which loads 15 and 5
       after 8 and keeps counting 8. Logic-bench case ``runaway``.
   * - R11
     - The CI estimate counted 30 of about 170 to 205 CPU-minutes.
     - Serious
     - A 2.2 us loop run, short block benches, planted circuit faults on the ring bench, and
       mismatch samples of the pump bench that skip the oscillator's lock run.
     - The loop bench prints ``transient_cpu_s``: 1262 s typical, 999 s slow and 1219 s fast in
       the CI run of commit b71c983, whose whole ``.ci/run`` took 32 minutes on 8 cores.
   * - M1
     - The spur arithmetic left out the factor of 2.
     - Minor
     - -35 dBc allows 3.2 mV of ripple at 550 MHz/V.
     - The spur measurement's test (1.5 mV at 550 MHz/V is -41.7 dBc).
   * - M2
     - One cap_cmim is at most 8.4 pF.
     - Minor
     - C1 is four repeated instances.
     - ``spice/shoclk_lpf.sp``.
   * - M3
     - rppd's temperature coefficient widens R1 x C1 to -20 % and +24 %.
     - Minor
     - Budgeted in the loop design.
     - The corners of every bench use the kit's resistor and capacitor corners.
   * - M4
     - A 150 to 300 ps reset delay cannot hold over the gate-delay spread.
     - Minor
     - At least 100 ps at the fast corner; spur and static error budgeted at the slow value.
     - Rows reset_pulse_up and reset_pulse_dn on the detector bench at every corner.
   * - M5
     - Lock can sit anywhere between the taps.
     - Minor
     - The pump rows are printed at all three taps.
     - The pump bench.
   * - M6
     - The in-band slew of the largest step takes about 0.9 us.
     - Minor
     - The 4 us total still holds.
     - The blocks bench's row relock_in_band at every corner.
   * - M7
     - A start bit set for one pclk cycle can be missed by ref.
     - Minor
     - A toggle handshake.
     - Built as the controller's crossing table gives it. Every start-up case of the logic bench
       starts by one write, at a 40 MHz pclk.
   * - M8
     - A wait on fb must time out.
     - Minor
     - Every wait on another domain times out in its own clock's cycles.
     - Built as the controller's manual gives it. No bench case stops fb alone, so the timeout
       itself is not exercised.
   * - M9
     - During the open-loop search the ring reaches about 800 MHz.
     - Minor
     - clk_en holds the tile's clock low.
     - Logic-bench cases ``start_up_ratio6`` to ``start_up_ratio12`` (clk_en low until the first
       lock).
   * - M10
     - The detector ran while the pump was off, so the loop restarted from an arbitrary phase.
     - Minor
     - The detector and divider are held in rst and released on a reference edge.
     - The loop bench starts that way.

Second review
-------------

Six cases were found by a second reading of the plan, without simulation. Each was checked with
the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With fb early (ratio 12 to 10 in one band) dn ends one reset delay after the reference
       edge, so the plan's win was high with fb up to a period ahead, and lock was declared with
       the output still 0.25 % fast.
     - Serious
     - win is defined by pulse width: low whenever the last up or dn pulse lasted longer than
       about 1 ns, whichever input was late.
     - ``bench/pfd.sp`` with fb 2 ns late, 2 ns early and 0.3 ns late, rows window_fb_late,
       window_fb_early and window_aligned at every corner.
   * - 2
     - A change to a lower band ran the tile clock at about 670 MHz for 0.5 us with clk_en high,
       and an upward change within a band overshot to about 620 MHz.
     - Serious
     - clk_en is held low from every ratio change or reacquisition until lock, and the sequencer
       switches to the lower band before the preset.
     - Logic-bench case ``ratio_changes`` (every change in both directions, clk_en low from the
       write until lock).
   * - 3
     - A band search made cold was repeated from its old counts after the part heated, and a
       ratio write in that state masked loss of lock for good. In a hand run of the ring bench
       on the schematic (tt, 1.2 V, an earlier version of the oscillator), the middle-tap
       frequency moved 16 to 30 % from -40 to 125 C, far beyond the 5 % margin.
     - Serious
     - On loss of lock, or when lock has not followed a ratio change within a timeout, the bands
       are measured again with clk_en low before a band is chosen.
     - Logic-bench cases ``drift_beyond_band`` and ``runaway`` (loss of lock, a new search, lock
       on the new table). No case lets a ratio change go without lock until the timeout.
   * - 4
     - With vctrl at its limit the output sat 0.33 % low, the counts differed by 0 or 1 and loss
       of lock was never raised.
     - Serious
     - While locked, loss of lock is also raised when win stays low for 16 consecutive
       reference cycles.
     - Logic-bench case ``drift_beyond_band``, where the pump's source is cut at 1.0 V and the
       output sits low; the case checks that loss of lock is raised, not which of the two tests
       raised it.
   * - 5
     - A ratio bus sampled asynchronously could be retimed as a mixed word such as 1111 or 0000.
     - Serious
     - The divider has a load toggle. It synchronises the toggle, then latches the stable bus,
       and takes the new count at the end of a cycle. Codes outside 6 to 12 are refused.
     - ``bench/divider.sp`` changes 7 to 8 with 100 ps of skew between the bits just before a
       clock edge and then loads 15 and 5, row divider_count at every corner.
   * - 6
     - Software that read STATUS 20 to 30 ns after writing a ratio at a 100 MHz pclk saw the old
       lock and busy low.
     - Serious
     - In the pclk domain, the write forces lock low and busy high until the reference domain
       acknowledges the new ratio.
     - Logic-bench case ``status_after_write`` (pclk 100 MHz, STATUS sampled 20 ns after the
       write).

Review of the first loop
------------------------

The first transistor loop (CI run of commit 62dae25) was read block by block, with short
single-block runs. The amended plan was read once more by a reader who got only the
specification and the plan, and found P1, P2, P4 and P5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``shoclk-measure phase-error`` dropped every trailing reference edge without an fb
       partner, so a feedback clock that stopped 35 edges before the end gave 50 ps and exit 0,
       and a drift of 9.5 ps a cycle passed at 95 ps. v(clk) was never written.
     - Serious
     - An edge of either clock with no partner within half a reference period fails the
       measurement, unless that half period reaches past the end of the record. The loop bench
       writes v(clk) and fails unless it runs at N x 50 MHz within 0.1 %.
     - Measurement tests ``phase_error_feedback_stops`` and ``phase_error_steady_drift``; row
       output_frequency at every corner.
   * - L2
     - The loop had not settled when the run ended: t_fb - t_ref still moved 0.58 ps a cycle at
       slow and 17 ps over 20 cycles at typical.
     - Serious
     - The loop starts with vctrl and vc1 at the corner's lock voltage and a reference phase
       error of about 1 ns, and runs 2 us after release with a step of at most about 10 ps
       through every pump pulse.
     - Row loop_settled (settle_drift_ps at most 5 ps) at every corner.
   * - L3
     - The pump bench ran at a 100 ps step through 200 to 470 ps pulses, so the charge per cycle
       was not monotonic in the offset.
     - Serious
     - Breakpoints hold the step at 10 ps through every pulse, only settled cycles are
       integrated, the zero must be bracketed by a monotonic sweep, and trims 0 and 15 are run
       beside 6. The spur runs use the same step.
     - Rows static_phase_error (10 samples at each corner) and reference_spur.
   * - L4
     - The pump bench put the static error 20 to 60 ps later than the loop, because fb reached
       the detector from a source through 1 kOhm in the bench and from the divider's slower
       output stage in the loop.
     - Serious
     - ref and fb enter the detector through equal two-inverter stages that halve its
       dependence on edge rate, and the bench drives fb through a copy of the divider's output
       stage (failure note "Detector zero moved by the edge rate of fb").
     - The pump bench fails when its lock run puts the zero more than 10 ps from its sweep's;
       row static_phase_error.
   * - L5
     - The V-to-I converter and its mirrors alone give about -85 dBc/Hz at 1 MHz from 600 MHz,
       about 21 ps of jitter through the plan's loop.
     - Serious
     - Not fixed here. The converter is redesigned with the ring for its layout.
     - The blocks bench prints the phase noise by source at every corner; row jitter stands in
       ``signoff/pending`` with the converter's share.
   * - L6
     - Crossing cases that were mended were not kept as rows: band 3 at the high tap at ss,
       1.14 V, -40 C, and band 0 at the low tap at ff, 1.14 V, 125 C.
     - Serious
     - The project's own ring rows at both crossings.
     - Rows range_high_slow_cold, band_overlap_slow_cold, range_low_fast_hot and
       band_overlap_fast_hot.
   * - L7
     - The ring has no room for its layout's wire.
     - Serious
     - Floorplan-based wire estimates before the ring is drawn.
     - Not built yet; the ring's redesign for its layout.
   * - P1
     - A type II loop overshoots a frequency step by about 14 % of the step, so no sequencing
       keeps an ungated clock within 2 %.
     - Serious
     - clk_en holds the tile's clock low from every ratio write until lock.
     - Logic-bench case ``ratio_changes``, which fails on any cycle with clk_en high more than
       0.1 % off frequency and prints the overshoot and shortest clk_vco period of every change.
   * - P2
     - A change to a lower band preset the middle tap while the higher band still ran, giving
       543 MHz on the way from 500 to 450 MHz.
     - Serious
     - For a lower band the band switches first and the preset follows.
     - Logic-bench case ``ratio_changes`` (every change from 6 to 12 in both directions).
   * - P4
     - With the divider at 6 the band search sees four fb edges in one reference period above
       900 MHz, which tripped the fast loss-of-reference path.
     - Serious
     - The fast path acts only while cp_en is high.
     - Logic-bench case ``fast_ring_search`` (band 3 at 1.1 GHz).
   * - P5
     - The static phase error budget of 60 ps lay below the loop's own -70 ps at slow.
     - Serious
     - Matched detector inputs (L4), and the reset delay spreads under 3 to 1.
     - Row static_phase_error, and the loop bench's mean error at every corner.
   * - M11
     - Minor items: the pump currents bench ran outside CI, the spur was not detrended, codes
       outside 6 to 12 were never loaded in the divider bench, the bias bench ran under no row,
       the behavioural decks could not run, the first clock edge after pd was not measured,
       lock time counted from t = 0, and measurement errors did not name their file.
     - Minor
     - The blocks bench measures the pump currents at every corner; the spur removes a straight
       line first; the divider bench loads 15 and 5 after 8; rows bias_startup, bias_restart and
       bias_current; the behavioural decks were removed, since the loop model stands in for
       them; row ring_startup; lock time counts from release; every file error names the file.
     - Measurement tests ``spur_against_spectrum``, ``spur_on_a_ramp``,
       ``phase_error_lock_time_from_release`` and ``errors_name_the_file``; rows divider_count,
       bias_startup, bias_restart, bias_current and ring_startup.

Review of the loop model
------------------------

The model's step was compared cycle by cycle with the transistor loops of the CI run of commit
ae0174e, on that run's waveforms and parameter files, and the detector was run alone at nine fb
offsets from -150 to 150 ps at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Near its zero the detector's net charge rises 1.26 (typ), 1.31 (slow) and 1.30 (fast)
       times faster with the fb offset than the pump's current times the offset, while far from
       it the slope is the current's. The model took the pulse widths as offset plus reset
       delay, so its bandwidth read 1.84 to 2.53 MHz where the loop's was 2.29 to 3.24 MHz:
       3.24 MHz at fast, ratio 7, with the trim already at code 0.
     - Serious
     - The blocks bench measures the detector's charge at nine offsets at every corner, and the
       model takes the pulse widths from that table and the loop gain from its slope at the
       zero. The pump's reference resistor went from 35 to 47 units, so the pump runs at 35/47
       of the plan's (12 + 1.5 trim) uA, and the trim's design centre is 16.15 uA, 21 uA over
       the detector's gain (failure note "Detector gain above one near lock").
     - Model test ``detector_transfer``; rows bandwidth and phase_margin at every corner.
   * - D2
     - The loop bench ran trim 6 at every corner, while the controller chooses another code for
       ratio 12 (4, 7 and 1 at typ, slow and fast before D1).
     - Moderate
     - The bench runs the controller's band and trim for each corner and fails when the blocks
       measured beside it choose others.
     - Loop bench at every corner (controller_band, controller_trim).
   * - D3
     - The model started at the nominal preset, while the transistors' vctrl and vc1 stood 0.3 to
       0.5 mV higher at release.
     - Moderate
     - The loop bench reads both at release from its waveform (``shoclk-measure value``) and
       starts the model there, and from the run's first phase error, as the plan asks: a first
       model run gives its own first error, and the second moves its reference edges by the
       difference.
     - Measurement tests of ``value``; row model_agreement (settling run).
   * - D4
     - The pump's dummy-node buffer has 38.5 to 60.2 degrees of loop margin over the corners,
       taps and trims 0 and 15 (hand .ac runs, loop broken at its dummy input), below the 60
       degrees the replica loop keeps; it was the same with the former reference.
     - Minor
     - Three 3.5 kOhm rppd units in series with the plate, with the pump's cascodes and wider
       buffer pairs. The bench dummy measures the loop gain with the loop closed (Middlebrook's
       voltage and current injection at the pairs' gates, the open copy made from the pump's own
       netlist at each run) at every tap from the ladder and trims 0 and 15: 63.5 to 86.6 degrees,
       worst at the low tap and trim 15 (failure note "Dummy buffer's margin read high with its
       loop opened at the gates"). The earlier figures came from a break that took the pairs'
       gates off the node and read 2.3 to 4.3 degrees high.
     - Row dummy_buffer_margin at every corner: 70.7, 75.7 and 63.5 degrees at typ, slow and
       fast (``signoff sim`` of the bench dummy on commit 6bcfc4b).
   * - D5
     - The whole loop on transistors took 37 to 42 CPU-minutes a corner, over the
       specification's 30, and a larger time step did not make it cheaper.
     - Serious
     - The specification's two runs: a lock run of every block on transistors for 22 cycles
       from lock, and a settling run with the oscillator and divider behavioural
       (failure note "Whole loop on transistors over its CPU budget").
     - Rows lock_typical, lock_corners, output_frequency, power and loop_first_correction (lock
       run); loop_settled and model_agreement (settling run).

Review of the redesigned oscillator
-----------------------------------

The converter redesigned for noise and the drawn ring were read by a reviewer with no part in
them, who worked the cases below with hand runs on the extracted ring of commit 5fe5972 (Magic,
capacitance only, 385 devices). The first row was found before that reading, on the ring bench,
and rows O11 to O14 after it, by the CI run of commit f17fade.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - With Schmitt feedback devices of 0.5 and 0.4 um against 12 and 6 um stacks, the extracted
       ring fell into a small-swing mode (ring nodes 0.45 to 1.05 V) and ran at 426 MHz at band
       0's low tap at typical, against 229 MHz on its schematic, and 534 to 733 MHz at the
       fast-hot crossing against the 300 MHz row.
     - Serious
     - Feedback devices of 2 and 1.6 um, a quarter of the stack device
       (failure note "The extracted ring ran in a small-swing mode").
     - Rows range_low, range_low_fast_hot and band_overlap on the extracted ring.
   * - O2
     - Magic's netlist marks every device pre_layout=0, which shortens the model's gate overlap
       by 9 nm and takes the kit's fringe allowance out, and the extraction does not appear to
       put that capacitance back: the extracted ring runs 1.27 times faster than its bare
       schematic at typical, band 2, 0.5 vdd, where the kit's notes expect 0.45 to 0.8. With
       pre_layout=1 band 3 reached 561 MHz at the high tap at ss, 1.14 V, -40 C in the
       reviewer's run.
     - Serious
     - Not changed in the design at the time, and bounded by a rerun of the ring bench with
       pre_layout=1. The ring is now signed off on such a netlist (V1 below).
     - As V1.
   * - O3
     - Kvco between the outer taps is now 570 to 1160 MHz/V, so the trim held code 0 at every
       ratio at the typical and fast corners and the bandwidth reached 3.04 to 3.10 MHz at fast.
     - Serious
     - The pump's reference resistor went from 47 to 78 units, so the codes give
       (35/78)(12 + 1.5 k) uA, 5.4 to 15.5 uA, and the band table's constant went to 1698
       (shoclk controller, section Trim).
     - Rows bandwidth and phase_margin at every corner; the controller's bench.
   * - O4
     - The transistor lock run gains the extracted ring's 385 devices: a ring deck took 4.4
       times the CPU of the schematic ring at the same number of time points, which puts the
       lock run near 30 minutes a corner (estimate).
     - Moderate
     - Measured in the loop bench (transient_cpu_s) and kept in the open items with the CI time.
     - Loop bench at every corner.
   * - O5
     - The loop bench carried the old ring's band, trim and preset: at typical the controller now
       chooses band 2 with trim 6 where the bench ran trim 5, so the bench stopped.
     - Moderate
     - New band, trim and preset at each corner from the blocks bench of the new ring.
     - Loop bench at every corner (controller_band, controller_trim).
   * - O6
     - Band 3's leg has 68 mV across it at the high tap at ss, 1.14 V, -40 C, behind two 64 um
       switches in series that drop 0.41 V, and gives 0.872 of its ratio.
     - Minor
     - Not changed at the time. The switches have since left the legs' current path (V2 below).
     - As V2.
   * - O7
     - vtoi reads 16 mV low at the high tap at slow and 13 mV low at ff, 1.14 V, 125 C, where the
       output device nears triode, so the legs' ratio moves by 4 to 5 % across the window.
     - Minor
     - Not changed; the model takes each band's gain from the measured tuning table, so the loop
       sees it.
     - Blocks bench tuning table at every corner.
   * - O8
     - The divider's keep-alive pass runs at 20 MHz, while the ring's keep-alive is 10.7 MHz at
       ss, 1.14 V, -40 C.
     - Minor
     - The divider bench measures the ring's keep-alive in its own run and counts at 0.8 of it,
       never above the former 20 MHz: 8.54 MHz at ss, 1.14 V, -40 C and 20 MHz at 125 C, where
       the keep-alive is 38.1 MHz (failure note "Divider bench's keep-alive pass above the ring's keep-alive when cold").
     - Rows divider_count and divider_count_slow_cold.
   * - O9
     - fb reaches 224 MHz during the band search at fast (band 3, high tap, ratio 6) and 310 MHz
       at the rail, above the plan's 150 MHz.
     - Minor
     - The controller's flow constrains fb at 310 MHz or more.
     - Flow bench, when built.
   * - O10
     - ``signoff sim`` labels figures from the extracted ring "on the schematic".
     - Minor
     - The project's tables and documents say which figures come from the extracted ring.
     - README and Ring cell layout.
   * - O11
     - The divider bench runs at 1.2 times the ring's top, which the extracted ring lifted to
       1661 MHz at typical, 1182 MHz at slow and 2267 MHz at fast; the change from 7 to 8 then
       gave one period of 9 at every corner, as stage 0 still used the old ratio0 while stages 1
       and 2 took the new word.
     - Serious
     - The synchroniser takes load on the falling cycle edge and the capture window opens on
       cycle_ahead from the stage 1 modulus master, so the word changes about 100 ps after the
       edge on which cycle rises (failure note "Divider ratio change miscounted once the drawn ring set a faster input").
     - Rows divider_count and divider_count_slow_cold.
   * - O12
     - With the pump's reference at 78 units, its reference amplifier's loop had no margin (-12
       degrees at every corner, -24 at fast samples 6 and 8) and oscillated through the sweeps,
       so two mismatch samples at fast failed the pump bench's settle test with 87 to 88 ps of
       offset between the two cycles of a pair; the replica loop lost 10 to 21 degrees.
     - Serious
     - A 1.2 pF plate with 31.5 kOhm of nulling resistance on the reference amplifier (70 to 91
       degrees) and a 4 pF plate on the replica loop (64 to 112 degrees); no direct current
       changed (failure note "Replica loop limit-cycled at low trim").
     - Row static_phase_error with its samples; pump bench at every corner.
   * - O13
     - The pump bench's lock run at the low tap at fast stopped on a time step too small at
       109 ns, with rshunt in place.
     - Moderate
     - Gear integration in the lock runs (failure note "The pump bench's lock run stopped with the drawn ring running").
     - Row reference_spur at every corner.
   * - O14
     - The loop bench's lock runs started about 1 ns from lock at typical and fast, and the pump's
       start-up lifts vc1 by about 1 mV before release, so a preset at the lock voltage started
       the ring 0.1 % fast.
     - Serious
     - Presets from the lock voltage less that lift, and first fb edges from runs of the same
       decks (failure note "Lock runs of the drawn ring started a nanosecond from lock").
     - Rows lock_typical, lock_corners and loop_first_correction.

Review of the controller, the redesigned oscillator and the drawn ring
----------------------------------------------------------------------

The state of commit cd800ee was read by four reviewers, one an area, who made short runs of their
own. The rows below are the oscillator's; the pump's, the loop's and the controller's findings
follow them as they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - signoff's Magic netlist sets pre_layout=0, which takes about 17 fF of gate overlap from
       each ring node; with pre_layout=1 the same netlist gave band 3 561.5 MHz at its high tap
       at ss, 1.14 V, -40 C, against the 600 MHz row.
     - Serious
     - The ring is signed off on Magic's netlist with pre_layout=1 and its parallel fingers
       merged, built by ``make extracted`` and given to signoff by the cell's extracted key, and
       the oscillator was resized on it (failure note "The bands could not cover the range once the gate overlap came back").
     - Ring rows at every corner and both crossings, on the merged extraction, in the clean-clone
       CI run of commit f8966db (results table of the README); ``merge-fingers`` tests.
   * - V2
     - The schematic's band switches were single fingers where the layout drew 8 to 25, which
       carry 2 to 2.7 times less current at 50 mV, and band 3's leg gave 0.84 of its current at
       the high tap at ss-cold.
     - Serious
     - The switches left the current path: the converter switches each leg's gate. The layout
       script reads every w, l and ng from the schematic.
     - Rows range_high_slow_cold and band_overlap_slow_cold (CI run of commit f8966db: 708.56 MHz
       and 20.46 %); LVS in ``signoff/shoclk_ring.toml``, SIGNOFF PASS in the same run.
   * - V3
     - The converter's current followed vctrl with no offset, so each band tuned about 2.5 : 1
       and the gain at lock was 670 to 1160 MHz/V, two to three times the plan's 550.
     - Serious
     - Each band's current is now a fixed part plus a part that follows vctrl: a second loop in
       the converter sinks vdd / 7 across a copy of its resistor, so the output device carries
       (vctrl + vdd / 7) / 3 kOhm and the legs were resized to 1, 1.625, 2.5 and 3.25 times it.
       600 MHz then lies in band 1, 2 or 3 with a band current per volt low enough that the gain
       at lock is 695, 509 and 722 MHz/V at ratio 12 (typ, slow, fast; CI run of commit 2dd58f5) and at most 785 MHz/V at
       any ratio (failure note "Fixed part of the band current, first sizes").
     - Blocks bench, kvco_ratio6_mhz_per_v to kvco_ratio12_mhz_per_v at each corner.
   * - V4
     - The static phase error was systematic: with no mismatch the slow high tap settled at
       -70.3 ps and a slow sample had no zero within its sweep. The detector's dn path set about
       20 ps late, the divider raised fb through two series pmos in 160 ps at slow, and the pump's
       switches worked on the sources' drains, so that the sink's switches followed their gates
       at the high tap.
     - Serious
     - fb leaves the divider through an inverter of its own (63 ps at slow); the detector's set
       stacks are wide enough that the side that sets last is fully set before reset; cascodes
       hold the sources' drains and every switch is a transmission gate; the dummy buffer's pairs
       have four times their area (failure note "Static phase error spread by the dummy buffer's
       offset"). The sweep fails a sample with no zero within its range.
     - Row static_phase_error at every corner with ten samples, with trims 6 and 0 at the high
       tap since X6.
   * - V5
     - The ring's noise was summed with its sign over stage 1 as one source, so the nmos and pmos
       stacks cancelled: -48.2 dBc/Hz at 10 kHz at typical where the sum in power gives -36.3.
     - Serious
     - .noise by device, each device's effective ISF on its own, the devices added in power, and
       40 kick phases a cycle (failure note "Ring flicker noise cancelled in a signed sum").
     - Row jitter; test noise_of_opposite_sources.
   * - Q1
     - Four bands of about 1.6 : 1 cannot hold the gain within 650 MHz/V at every corner, since
       the ring's spread over the corners exceeds one band step.
     - Serious
     - The ring's spread is cut by one running mode (S1), and with the fixed part a band's gain
       depends on its current per volt rather than on where 600 MHz falls in it; the controller
       chooses the band whose middle tap is nearest, which at every corner has a gain under
       800 MHz/V at 600 MHz. At fast 600 MHz also lies inside band 2, at about 1150 MHz/V, so the
       hold rests on that choice.
     - Row gain_at_lock, at most 744.1 MHz/V over every ratio and corner, and the ring rows at
       every corner and both crossings (CI run of commit f8966db).
   * - Q2
     - The targets left no room for the controller's drift margin m: with 10 % overlap a ratio
       can lie inside two bands and m inside neither, and cal_fail rises on a ring that passes
       every row.
     - Serious
     - The ring bench counts the ratios 6 to 12 that lie m inside no band.
     - Row ratios_uncovered at every corner and both crossings: none uncovered in the CI run of
       commit f8966db.
   * - V10
     - The loop decks integrated with the trapezoidal rule, which put the pump bench's edges 13 to
       17 ps from gear and from a 2 ps run, and the noiseless lock run at typical wandered by
       12.6 ps over ten cycles.
     - Serious
     - Gear in both loop decks. Under a 33 ps step the ring's single periods still jumped by up
       to 16 ps, so the lock run steps at 10 ps, where they stay within 0.2 ps (failure note
       "Lock run's ring periods jumped under a 33 ps step"). The typical lock deck run again at a
       2 ps step ended 2.9 ps from the 10 ps run over its last 20 cycles (mean 4.6 against
       7.5 ps, held error 12.8 against 17.5 ps), with the ring 0.24 % slower at the same held
       voltage, which the probe takes up.
     - Hand runs of the typical lock deck that the loop bench wrote on commit 5c76c44, at 10 ps
       (``signoff sim``) and at 2 ps (the deck's step alone changed, 5373 CPU-s).
   * - V11
     - Neither loop run started from the controller's preset: both started at lock from a
       voltage set by .ic, with first-edge times fitted to earlier runs.
     - Serious
     - The settling run starts from the tap the controller presets for ratio 12 (the model's
       controller, on the blocks measured in the same run, prints preset_tap_ratio12), with vctrl
       and vc1 as the ladder leaves them, released on a reference edge with every later edge
       1 ns late. The lock run finds its start in the run. ``make lock-acquire`` runs the whole
       loop on transistors at typical from the preset until it settles.
     - Settling run and row loop_settled at every corner; ``make lock-acquire`` (README).
   * - Q5
     - A start from a tap is up to 23 % slow, or ties the frequency step's peak with the phase
       step's, so a fixed 2 us run may end unsettled and the peak's time may swap between runs.
     - Moderate
     - The settling run stops only once its settle drift stays within 2.5 ps (2.4 to 3.6 us at
       the corners), and model_error_pct counts the peak's time only where every other extreme of
       both runs stays under 70 % of its peak; the measurement's tests cover unique and tied
       peaks in both orders. The edges pair in order from release, since fb falls up to 12.3 ns
       behind (failure note "Settling run from the tap paired fb with the wrong reference edge").
       At typical the model then missed by 33.6 %: the pump's source carries its replica's
       Miller current while vctrl moves, up to 1.4 times its table's charge in the long pulses
       of a step from the low tap, which the model now holds, and the settling run powers its
       bias from the operating point so that the replica has settled at release (failure note
       "Model missed the pump's replica current in long up pulses").
     - Row model_agreement: 14.6, 2.7 and 8.3 % at typ, slow and fast (CI run of commit
       f1d3bf6).
   * - S1
     - The ring ran in a full-swing and a partial-swing mode at low current and passed from one to
       the other within a record: at ff, 1.14 V, 125 C the extracted ring gave 105 MHz reached
       from below and 308 MHz from above at 60 uA, and the blocks bench's tuning records drifted
       by up to 38 % (found in the project's own runs of the hand-over converter).
     - Serious
     - The Schmitt's feedback devices doubled, so the middle nodes settle within every half
       period; the extracted ring then gives the same frequency from below and above at every
       current from 60 to 900 uA at the five conditions, and the converter went to 3 kOhm for the
       slower ring (failure note "Two ways of running at low current").
     - Settle test of the blocks bench's tuning records; ring rows at every corner and both
       crossings.

Review of the oscillator with its fixed part, the extracted ring in every bench, and the loop runs
---------------------------------------------------------------------------------------------------

The state of commit e0940e8 was read by three reviewers, with the clean-clone CI run of that
commit beside them and short runs of their own, and the plan as amended was read once more. The
rows below are those built so far; the others stand in ``signoff/pending`` until their parts are
built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 30 16

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The converter's fixed part was taken from the supply, vdd / 7 over a copy of its resistor,
       so in lock about a quarter of the starving current followed vdd: 185 MHz/V of pushing at
       typical, band 2, vctrl held, half of it the fixed part's.
     - Serious
     - The fixed part is five sevenths of the gate voltage of a wide NMOS in weak inversion, fed
       30 uA from a cascoded copy of the bias, held across 2.5 kOhm of rppd. It falls with
       temperature and is largest on slow devices, so it narrows the ring's own spread, and it
       keeps of the supply only the bias current's share (16 % a volt at typical against 86 %
       with vdd / 7). The band legs went to 1.0625, 1.5625, 2.25 and 2.9375 times the output
       device (failure notes "Threshold reference held straight across the fixed part's
       resistor", "Cascode gate of the threshold's current source sat near vss", "Noise of the
       threshold's fixed part at four sevenths"). The pushing at typical fell from 196 to
       116 MHz/V over 1.17 to 1.23 V (hand runs of the blocks bench's load deck on commits ceaa014
       and 646be67).
     - Ring rows at every corner and both crossings; the blocks bench's supply_pushing_mhz_per_v
       and starving_current_supply_pct_per_v at every corner, unjudged (CI run of commit
       5314145).
   * - W5
     - The gain at the lock point, which the noise and static budgets take at 800 MHz/V at most,
       was printed and judged nowhere, and the documents disagreed about it.
     - Serious
     - Row gain_at_lock of the project's own: the gain of the chosen band at the lock point of
       every ratio, at most 800 MHz/V at every corner. With the threshold's fixed part it reached
       744 MHz/V at most (fast, ratio 9; hand runs of the blocks bench on commit 646be67).
     - Row gain_at_lock (CI run of commit 5314145).
   * - X1
     - A fixed part taken from the constant-gm bias would have spread 2.7 : 1 over the corners
       the wrong way and failed three band targets with the legs of the time.
     - Serious
     - The threshold reference above, which moves the right way (76.3 uA at ss, 1.14 V, -40 C
       to 53.1 uA at ff, 1.14 V, 125 C), with steps of 1.47, 1.44 and 1.31. The least overlap
       is 19.4 % (slow) against the 11.41 % that the drift margin needs, band 0 at the low tap
       at most 250.3 MHz and band 3 at the high tap at least 706.4 MHz at the five conditions
       (hand runs of the ring bench on commit 646be67). The ring bench prints each margin.
     - Ring bench figures band_margin_overlap01_pct to band_margin_high_mhz at every corner and
       both crossings, unjudged; rows band_overlap and ratios_uncovered.
   * - X2
     - The bias follows vdd by about 29 % a volt at ff-hot, and a chord over 1.14 to 1.26 V hides
       the steeper half of the ring's own pushing.
     - Serious
     - The threshold device's current comes through a cascode whose gate sits 0.87 to 1.03 V below
       vdd. The blocks bench measures the pushing as the local slope at each corner's own vdd,
       plus and minus 30 mV, at the lock point of ratio 12 with the ring loaded as in the loop,
       and the legs' current into nsum at the same supplies; both are printed, not judged, since
       no run has grounded a limit. With the ring and the converter on supplies of their own the
       ring alone gives 83, 442 and -322 MHz/V at typ, slow and fast and the converter 14, 21 and
       -16 MHz/V, so the spread over the corners is the ring's own (hand decks at the lock
       voltages of the CI run of commit 40af702).
     - Blocks bench figures (CI run of commit 5314145); measurement test pushing_of_two_supplies.
   * - W4
     - CI ran the same decks again and again: the blocks bench at each corner in its own bench,
       inside the loop bench and under the filter fault, the whole ring bench again for the drawn
       ring's one row, and every time-out was sized for 8 cores, so that a slower machine stopped
       the loop and blocks benches at typical with no figure.
     - Serious
     - The loop bench measures its blocks without the kicked records and the noise runs of stage
       1; the blocks bench's tuning points stop once their settle test holds; the drawn ring's
       configuration runs band 3 at the high tap alone; the converter and filter faults aim at
       copies of the overlap and bandwidth rows at typical; the ring records wait 60 ns and run
       on rather than restart; the divider bench builds only the part that each pass uses; the
       blocks and loop benches run one ngspice at a time, since two runs on a core cost up to 2.5
       times their CPU; the pump's charge runs leave out the powered-down oscillator, and the
       settling run steps up to 200 ps between its breakpoints; the lock run finds its own first
       fb edge and writes the reference's edges into its source, in place of a second short run;
       the transient decks but the divider's use KLU; the filter fault's row is judged on the loop
       bench's lighter blocks measurement; the build runs on every core; time-outs are
       sized for a machine of two cores at half this one's speed (failure notes "Blocks bench
       tuning points stepped within one run a band", "Ring bench records settled twice as long as the frequency
       needed", "Divider bench spent its CPU on idle devices and on the keep-alive pass's step", "Benches
       that ran their decks side by side cost more CPU than one after the other", "Lock run's
       reference edges landed 310 ps late after they were written in the run", "Divider bench
       stopped on a time step with KLU at the slow-cold crossing").
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``: 71.1 minutes and 137.8 CPU-minutes
       for commit ca46689, 64.6 minutes and 123.2 CPU-minutes for commit dac2129 (which ended
       SIGNOFF FAIL on the pump's preset run, since mended), 60.1 minutes and 115.9 CPU-minutes
       for commit 5314145 (SIGNOFF FAIL on the two faults mended in f8966db, with the divider's
       crossing run cut short), 61.9 minutes and 119.4 CPU-minutes for commit e3d35d3 and 71.0
       minutes and 136.9 CPU-minutes for commit bbe4dfe (both SIGNOFF OPEN; the latter adds the bench
       ring_drift, and the rest of its CPU over that of e3d35d3 is not traced to a bench), against the 60 minutes that the
       budget allows, so ``ci_time`` stays in ``signoff/pending``.
   * - X5
     - After the first levers a machine of two cores still could not finish: the pump bench's 33
       runs cost about 107 CPU-minutes on a loaded machine and the three loop benches at least 43
       minutes of wall on two cores.
     - Serious
     - As W4, and a budget set on two cores: ``.ci/run`` on a clean clone under ``taskset -c 0,1``
       within 60 minutes. The pump's sweep already takes its zero from three groups of two cycles
       about it, each cycle stepped at about 10 ps through its pulses, and no cut of the steps was
       found that kept its figures: a narrower window of fine steps saved 5 to 14 % of the pump
       bench's CPU in hand runs and moved its spur by up to 6 dB through the lock run's own
       numerical noise, so it was not taken. The charge runs leave out the powered-down
       oscillator instead, which took 29 % from the sweeps of typ sample 2 and moved their zeros
       by 0.08 ps at most (failure note "Pump preset run stopped on a floating clock node once
       the oscillator was left out").
     - As W4; the pump bench's mismatch runs are the largest cost left beside the loop bench's lock
       runs (``ci_time`` in ``signoff/pending``).
   * - W2
     - The lock run's held error was read while fb still slid 37 ps across its window at
       typical, because a probe-and-.ic start could not put the ring within 0.1 mV of lock.
     - Serious
     - The lock run holds vctrl and vc1 through switches, measures the ring after its own settle
       test from 200 ns, corrects the held voltage until a window lies within 0.02 mV of lock, and
       releases; its settle drift is the row lock_run_settled, at most 5 ps at every corner. The
       residual was 0.0066, 0.0013 and 0.0033 mV after one correction at typ, slow and fast.
     - Row lock_run_settled: 0.61, 2.29 and 2.58 ps, held error 15.2, 10.9 and 16.7 ps
       (``signoff sim`` of the loop bench on commit fc891cd).
   * - W3
     - The lock run at ss, 1.14 V, -40 C ended 101.1 ps off, blamed on static error without a
       run.
     - Serious
     - The crossing is rerun with the new start and the drift printed, and recorded in
       ``doc/crossings.md`` against the row, or listed with its figure.
     - Hand run of the loop bench at the crossing (``signoff/pending``,
       crossing_blocks_fast_hot).
   * - X3
     - A settle-drift row on a 26-cycle run started 80 ps from the zero fails a correct circuit
       below about 1.8 MHz of bandwidth.
     - Serious
     - The first reference edge is placed 40 ps early of the static error that the model gives
       on the same run's parameters (shoclk-model static-error, with tests), or 35 ps early where
       that is later, so that the first correction has a clear sign and the reference's edge is
       never written into the run's past (failure note "Lock run's first reference edge placed in
       the past").
     - Rows lock_run_settled and loop_first_correction at every corner.
   * - X4
     - A probe from 80 to 140 ns read the ring about 280 ppm fast, because it still settled.
     - Serious
     - The probe measures only after two windows of 24 cycles agree within 1e-5, from 200 ns
       on; at typ they agreed at 240 ns.
     - Lock run's probe_tests and preset_residual_mv at every corner.
   * - W8
     - The settling run's oscillator is the model's own curve, so model_error_pct tested only the
       detector, pump and filter, and from a pure 1 ns step both runs peaked at the first edge by
       construction.
     - Moderate
     - The settling run starts from the controller's preset tap (V11), so model and transistors
       compare on a frequency and phase step: at typ the transistors' error peaks at 12.18 ns at
       141 ns and the model's at 15.63 ns at 181 ns; from the low tap the model's peak is 1.28 to
       1.34 times the transistors' at typ and slow, and from the middle tap at fast 1.09 times.
     - Row model_agreement: 28.5, 34.9 and 8.9 % at typ, slow and fast (``signoff sim`` of the
       loop bench on commit fc891cd), then 14.6, 2.7 and 8.3 % with the replica's current in the
       model (Q5; CI run of commit f1d3bf6).
   * - X6
     - At ff, 1.14 V, 125 C the dummy buffer's nmos pair was in triode at the high tap: -270 ps
       at trim 0.
     - Serious
     - Wide loads; half-size steering gates; hold and cancel gates for the release charge.
     - Rows static_phase_error_fast_hot and static_phase_error_fast_hot_high_supply.
   * - WM1
     - Moderate: the ring bench did not print the drift at the middle tap between -40 and 125 C
       that the controller's drift margin meets.
     - Moderate
     - Bench ring_drift runs every band at the middle tap at -40 and 125 C in one deck at the
       slow and fast corners' supplies, and prints each band's drift and the largest, a stretch
       row. At slow, 1.14 V, the bands move by 20.7, 12.7, 6.8 and 2.9 %, at fast, 1.26 V, by
       15.6, 11.2, 6.1 and 2.6 % (hand runs with ``signoff sim`` of commit 9d46a14), well beyond
       the margin of 5.08 %. The margin alone does not hold a band over the whole range: the loop
       takes the drift up within the window between the taps, and a drift beyond it ends in a
       new search (firmware test drift_beyond_band).
     - Row middle_drift, printed; measurement test temperature_drift.
   * - WM2
     - Moderate: the README gave 437 transistors for Magic's unmerged netlist, which has 737.
     - Minor
     - The layout manual gives 737 fingers and 135 capacitors (773.8 fF) for the present cell, as
       ``make extracted`` reports them, and says that its comparison table is of an earlier cell
       with 437 fingers.
     - ``make extracted`` at commit 9d46a14.
   * - WM3
     - Moderate: the ring's one running mode at low current was shown on schematic runs only.
     - Moderate
     - ``make ring-ramp`` ramps the current into the extracted ring's nsum up and down in 20 us
       each way at ss, 1.14 V, -40 C from 12 uA and at ff, 1.14 V, 125 C from 20 uA, to band 0's
       current at the low tap. ring3 swings rail to rail in every cycle, the two ways agree
       within 1.04 and 0.50 %, a lag that halves on a ramp half as fast, and no step from one
       cycle to the next exceeds 3.6 %.
     - ``make ring-ramp`` with the files of commit 7b7440a, a recorded run outside CI
       (``doc/design.md``).
