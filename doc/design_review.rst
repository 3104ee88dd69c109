Design review
=============

The plan was reviewed before design work by reading it against the specification, and later cases came from readings of the design. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. A figure comes from the CI sign-off run of commit ce51489 (``signoff run signoff/aurtx.toml`` from ``.ci/run`` in a clean clone, with the extracted pfdcp cell) unless the cell names another run. A row that is missed there stands on the pending list.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The loss-of-reference monitor sampled ref on fb_clk. In lock both clocks have coincident rising edges, so the sample was constant and loss of reference was flagged a few fb cycles after every lock.
     - serious
     - A toggle flop in the ref domain marked each reference edge (since replaced by a Gray count of reference edges, E4). Every crossing is launched on the falling edge of its source clock and synchronised, and the flow constrains these as half-cycle paths.
     - ``logic`` bench, case ``locked_fb_skew`` with fb at -0.5, 0 and +0.5 ns from ref and no false loss. Met: ``logic_failures`` reads 0 over 96 scenario runs, every scenario around the fits at tt, ss and ff (RTL, CI run of 21f689e). The flow's SDC times the crossings launched on a falling edge as half-cycle paths against ref_clk and declares every other crossing through its synchroniser. The ``flow`` bench reads 0 route violations and setup and hold slacks of 0.426 and 0.174 ns at the slow corner and 2.458 and 0.131 ns at the fast corner with a 5 % derate (the flow, OpenSTA on the routed netlist with extracted parasitics, CI run of 21f689e), rows ``flow_violations``, ``flow_setup_*`` and ``flow_hold_*``, all met.
   * - R2
     - ``pfd`` buffered ref but not fb. The loop aligns the flip-flop clocks, so fb lagged at the detector ports by one buffer delay (about 110 ps at tt, 200 ps at ss) against the 150 ps limit.
     - serious
     - Identical input buffers with identical loads on ref and fb inside ``pfd``.
     - ``pfd`` bench prints ``delay_match_ps`` at tt, ss and ff, held to ±20 ps by the project's row ``pfd_delay_match``. Missed on the first drawing with 41.1, 25.0 and 54.0 ps (extracted), against 3.3, -3.0 and 4.6 ps on the schematic (run by hand). Met on the cell drawn again for its kink at ff and 125 C with 7.90, -4.67 and 14.33 ps (CI run of c78f8ca). The ``loop_static_phase`` row reads the error at the detector inputs and is met with 37.0, 54.8 and 35.7 ps (transistor run, schematic with the extracted pfdcp).
   * - R3
     - The static phase budget assumed a 400 ps reset while the plan allowed 600 ps, and the goal counted the pump's systematic offset twice.
     - serious
     - Reset pulse 150 to 400 ps at every corner including ss at -40 C, systematic up/down mismatch at most 8 %, and the goal taken as the nominal loop error plus three sigma of the pump bench.
     - ``pfd`` bench prints the narrower and the wider pulse at tt, ss and ff, held by the project's rows ``pfd_reset_pulse_min`` and ``pfd_reset_pulse_max``. The lower bound is met and the upper missed, with 587 and 594 ps at tt, 785 and 808 ps at ss and 418 and 446 ps at ff (extracted), and pending. ``cp_mismatch_lock_range`` is met with 0.75, 0.52 and 0.96 %. ``pump_offset_sigma`` is missed with 67.3, 87.5 and 50.3 ps at tt, ss and ff over 20 samples (extracted, against 29.5, 39.4 and 21.4 ps on the schematic by hand), and the static phase goal with 317.1 ps at ss. Both are pending. The ss and -40 C crossing is run outside CI (``make crossings``), and its figures are in the record Corner crossings.
   * - R4
     - With the converter's slope allowed to vary by 25 %, Kvco/f fell to 0.26 /V at ff, N = 12 and vctrl near 1.3 V, and the phase margin to 52 degrees.
     - serious
     - Kvco/f budgeted at 0.32 to 0.53 /V in every band over 0.45 to 1.3 V at every corner.
     - ``vco`` bench prints ``kvco_f_min`` and ``kvco_f_max`` at tt, ss and ff, held by the project's rows ``vco_gain_low`` and ``vco_gain_high``. Both are missed with 0.22 to 0.79, 0.14 to 0.65 and 0.26 to 0.85 /V (schematic), and recorded as out of reach of this ring with three attempts and an analysis in the design notes. Over that spread ``phase_margin`` is met with 56.8, 60.0 and 56.0 degrees and ``bandwidth_min`` and ``bandwidth_max`` with 0.88 to 2.43, 0.79 to 1.77 and 1.21 to 2.95 MHz at tt, ss and ff (model).
   * - R5
     - Only the first entry to search went through preset, so a later search ran with the loop closed or from a stale vctrl and could end in cal_fail.
     - serious
     - Every entry to search passes through preset with clk_en low, hold and preset high.
     - ``logic`` bench, cases ``acquire_timeout``, ``nsel_change_locked`` and ``restart_locked``, each checking that search is entered through preset. Met: ``logic_failures`` reads 0 over 96 scenario runs, every scenario around the fits at tt, ss and ff (RTL, CI run of 21f689e).
   * - R6
     - Band and override reached the ring at once while clk_en still needed two ring-clock flops, giving 260 ps phases for a few cycles.
     - serious
     - nsel, band and override are shadow fields applied in preset, one reference cycle after clk_en has fallen. Clearing enable leaves run through clk_en low.
     - ``gate`` bench, band write event, held by ``gate_min_phase`` at tt, ss and ff, and ``logic`` bench cases ``write_band_in_acquire`` and ``write_override_in_run``. Met: the shortest phase over every gate event is 47.38, 47.34 and 47.32 % (schematic with the extracted pfdcp), and ``logic_failures`` reads 0 (RTL).
   * - R7
     - Without a loop the ring sits off 800 MHz, so the gate bench's logic never reached run and clk_en never rose.
     - serious
     - The co-simulation wrapper starts the sequencer in run with lock set, and the bench runs only its events.
     - ``gate`` bench, which starts the controller in run with lock set and runs enable, disable, band write and reference stop as separate short runs. Met at tt, ss and ff (``gate_min_phase``, as for R6). The bench took 4.0, 3.2 and 4.4 minutes of CPU at tt, ss and ff, and the datasheet gives its wall time.
   * - R8
     - The jitter sub-budgets integrated the ring's noise as 1/fc instead of 2.1/fc and left I_fix and the reference unfiltered (15.6 ps in all).
     - serious with an unfiltered reference, minor otherwise
     - Ring L(1 MHz) at most -97 dBc/Hz at 600 MHz and the I_fix mirror gate filtered below 50 kHz.
     - The jitter estimate of the ``model`` bench (ISF and .noise) counts the mirror and converter noise at every N and the narrowest loop. ``jitter`` is met with 8.62, 9.49 and 8.49 ps at tt, ss and ff (model). The noise by source is plotted from the model bench's run folder at tt of the same run.
   * - R9
     - When the reference stops, DN stays on and the ring slows until the monitor gates the clock. The phases grow longer, not shorter.
     - minor
     - Loss of reference after 4 fb cycles, and the droop stated in the datasheet.
     - ``gate`` bench, reference stop event, which prints the lowest output frequency before the gate closes (``lowest_mhz_before_gate``) and the fall of vctrl. Its shortest phase is held by ``gate_min_phase``, met at every corner as for R6. The datasheet states the droop with the figures of the run it reports.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The 50 kHz filter on the I_fix mirror gate is still settling when the band search decides, so every trial reads slow and the search picks a band that is too fast.
     - serious
     - ``vco`` has a ``fast`` input that bypasses the filter resistor. The controller holds it high through bias and preset.
     - ``vco`` bench prints ``ifix_error_pct``, the ring's frequency error 4.5 us after power-up with the bypass driven as the controller drives it, held to ±0.5 % by the project's row ``ifix_settling``. Met with -0.006, -0.008 and 0.024 % at tt, ss and ff and 0.006 % at the ``ss_cold`` crossing, which read -1.497 % until the bypass PMOS got an n-well of its own (schematic).
   * - C2
     - With the reference stopped, the status register runs on ref_clk and never sees the loss flag, so status keeps lock high while the reference is absent.
     - serious
     - The loss flag leaves the controller as its own pin from the fb_clk domain and forces the lock output low. The logic bench must check both pins while the reference is still stopped.
     - ``logic`` bench, case ``reference_stop``, with the loss pin high and the lock pin low while the reference is still stopped. Met: ``logic_failures`` reads 0 over 96 scenario runs, every scenario around the fits at tt, ss and ff (RTL, CI run of 21f689e).
   * - C3
     - A steady frequency error of up to 3 % never drops lock, because each 32-cycle window is off by at most one count.
     - serious
     - In run, a cumulative count of fb minus ref edges is kept, and lock drops when it moves by two from its value at lock.
     - ``logic`` bench, case ``frequency_error_drops_lock`` with a steady 2 % error after lock. Met: ``logic_failures`` reads 0 (RTL).
   * - C4
     - A write to nsel during search or acquire is lost, and lock is reported at the old frequency.
     - serious
     - The shadow fields are compared with the applied values as a level, and any difference returns the sequencer to preset and keeps the gate closed.
     - ``logic`` bench, cases ``write_nsel_in_search``, ``write_band_in_acquire`` and ``write_override_in_run``. Met: ``logic_failures`` reads 0 (RTL).
   * - C5
     - Static phase error is read at one vctrl, while pump mismatch is worst at the ends of the lock range, so a pump that fails at 1.15 V can pass at mid-range.
     - serious
     - The ``cp`` bench sweeps up/down mismatch over 0.6 to 1.15 V at N = 12 and 16, and prints the worst point. Presetting the static-phase loop run at that point is still open.
     - ``cp`` bench prints ``mismatch_pct_inner`` at tt, ss and ff, held to 8 % by the project's row ``cp_mismatch_lock_range``. Met with 0.75, 0.52 and 0.96 % (schematic). The transistor step run at the worst pump point (``make loop-worst``) read 13.3, 9.2 and 7.5 ps of static phase at tt, ss and ff (schematic, run once by hand). It is not run in CI and stands on the pending list as ``loop_worst_point``.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - With a bank bit off, the MIM coupled about 90 % of the ring swing onto its open node, which swung 0.83 to 2.37 V at ss and 1.08 to 2.79 V at ff.
     - serious
     - Each bank capacitor hangs from its ring node through a transmission gate, so an open node follows no ring swing.
     - ``vco`` bench prints ``excursion_mv``, held to 200 mV at every corner by the project's row ``vco_excursion``. Met with 56.9, 54.9 and 54.6 mV at tt, ss and ff (schematic).
   * - D2
     - With the plan's filter and the measured Kvco/f of 0.15 to 0.80 /V, fc fell to 0.64 MHz at ss and the margin to 54.8 degrees at ff.
     - serious
     - R1 and C1 were re-derived from the measured gain spread (11.8 kOhm, 18 C1 units), and later for the drawn cell's gain (8.43 kOhm, 28 C1 units).
     - ``model`` bench, which prints the margin and bandwidth at every N and every band that can lock. Met: the margin is at least 56.0 degrees and the bandwidth 0.79 to 2.95 MHz over the three corners (model).
   * - D3
     - The loop bench started within 7 mV of its own lock estimate, in a band of its own search.
     - moderate
     - The settling run starts from the filter's own preset, in the band from the controller's cold start around the model.
     - ``loop`` bench, settling run, held by ``loop_start_error`` and ``lock_corners``. Met with a start error of 1004, 1041 and 1033 ps and a final wander of 1.45, 0.76 and 2.00 ps at tt, ss and ff (extracted pfdcp, filter and references on transistors, ring and dividers fitted). The static phase comes from the transistor run, which starts at the transistor ring's own lock.
   * - D4
     - The detector's delay match was zero by construction.
     - moderate
     - ref through 200 Ohm, fb from the divider's output stage, the pump's switches as load.
     - ``pfd`` bench, ``pfd_delay_match``. It read 3.3, -3.0 and 4.6 ps at tt, ss and ff on the schematic (run by hand) and 41.1, 25.0 and 54.0 ps on the first drawing (extracted). It is met with 7.90, -4.67 and 14.33 ps (CI run of c78f8ca).
   * - D5
     - The reset lower bound was held by the larger width, and the AND margin had no row.
     - minor
     - Both widths printed, the narrower held to 150 ps, the wider to 400 ps, and the AND margin to 150 mV. The reset driver's pull-up was narrowed so the ff pulse holds 155 ps.
     - ``pfd`` bench, rows ``pfd_reset_pulse_min``, ``pfd_reset_pulse_max`` and ``pfd_and_margin``. The narrower pulse is met with 587, 785 and 418 ps (extracted) and the AND margin with 659, 620 and 755 mV (schematic DC run) at tt, ss and ff. The wider pulse is missed with 594, 808 and 446 ps (extracted), and pending.
   * - D6
     - The divider counters did not correct themselves, and band 0 at ff reaches 1.2 to 2.0 GHz.
     - moderate
     - The divm counter corrects itself through its second flop, and the controller pulses the dividers' reset in preset.
     - ``div`` bench counts every modulus at 2.6 GHz and recovers from an upset (run by hand). The logic bench checks the reset pulse. The ``div`` bench's power-up and held-release cases, held by the project's rows ``divider_powerup`` and ``divider_held_release``, found that a release with the counter clock high loaded ones into every flop. The masters now clear through a NAND on the reset's complement. Met: the modulus, 1.4 GHz, 200 MHz, power-up and held-release rows read as required at tt, ss and ff (schematic), and ``logic_failures`` reads 0 (RTL).
   * - D7
     - The buffer offset was measured with no load current.
     - minor
     - The offset is taken inside the pump with its own Iup - Idn, and the buffer is among the mismatched devices of the ``pump`` bench.
     - ``cp`` bench, rows ``buffer_offset_low`` and ``buffer_offset_high``. Met with 1.3 and -5.1 mV at tt, 2.3 and -5.5 mV at ss and 1.0 and -5.2 mV at ff (schematic), after the buffer's mend at the crossings, and the project's row ``buffer_offset_high_hot_low`` holds -7.6 mV at ff, 1.71 V and 125 C. In the ``pump`` bench the buffer's mismatch alone gives a sigma of 7.3 ps at ss (16 draws, run by hand on the schematic).
   * - D8
     - Untrue comments in ``pfd`` and ``vco``.
     - minor
     - Corrected.
     - Reading of the two files, with no run. In the current files ``xm25`` is as wide as the set device it is in series with, ``xm31`` is narrowed on purpose so the pass AND is drain-limited at every error (design notes, Detector drawn for its wiring), the ``vco`` clamp went with the bank's transmission gates, and the comment on ``xrfilter`` gives its value and pole.

Review of the controller, the model and the drawn cell
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The model and the loop analysis took the drawn detector as an ideal gain, while the extracted cell delivers 1.2 to 1.5 times Icp times the error at small errors.
     - serious
     - The characterisation measures the cell's charge per cycle against error, both signs, from 20 ps to 1 ns, the edge model takes each pulse pair's charge from it and the loop analysis uses its small-error slope. With that gain ``phase_margin`` and ``bandwidth_max`` missed at tt and ff, so the loop was designed again, first with Icp 0.65 times, R1 1.1 times and C2 0.7 times, and then, since the lower Icp doubled the pump's offset sigma in time, with the 5 uA units and the filter's impedance scaled by 0.65 instead: R1 8.43 kOhm, C1 51.0 pF and C2 1.48 pF (design notes, Loop designed again for the drawn cell's gain).
     - ``model`` bench prints ``detector_gain`` and takes its margin and bandwidth rows from the fitted transfer; ``tests/test_model.py`` gives the analysis a transfer of gain 1.2 and checks the crossover against the loop equation. In the CI run of 123babf (spec stage, extracted cell) the bench reads a detector gain of 1.357, 1.316 and 1.310, a least margin of 59.78, 62.78 and 58.61 degrees and bandwidths of 0.853 to 2.413, 0.752 to 1.707 and 1.147 to 2.820 MHz at tt, ss and ff, so both rows are met, and ``model_agreement`` reads 5.8, 6.4 and 3.1 %.
   * - E2
     - The transistor half of the two-run lock proof gated nothing.
     - serious
     - The locked rows ``loop_count_low``, ``loop_count_high``, ``loop_fb_per_ref_low``, ``loop_fb_per_ref_high``, ``loop_correction_sign`` and ``loop_cycle_slips`` hold the loop bench's counts at every corner. The slips are counted as the edges that an ideal three-state detector loses over the settling run, or the cycles gained or lost net between its first and last pairs if that is more (design notes, Cycle slips counted at half a period).
     - ``loop`` bench at tt, ss and ff; ``tests/test_loop_measure.py`` fails a correction of the wrong sign and a miscounted cycle. In the CI run of 123babf (spec stage, loop bench with the extracted cell) every corner reads 16 ring cycles in every fb cycle, one fb edge at each reference edge, a correction of the right sign (-4.05, -5.11 and -3.81 mV at tt, ss and ff) and no cycle slip, so the six rows are met. ``tests/test_loop_measure.py`` also holds an error that passes half a period and returns, which the settling run at tt shows, as no slip.
   * - E3
     - The logic bench ran every scenario around one committed typical fit made before the cell was drawn, with 236 ps pulses against the drawn cell's 587 to 594 ps, so ss and ff were never closed around the logic.
     - serious
     - ``make fits`` characterises the blocks with the pfdcp cell extracted at tt, ss and ff into ``tests/cases/fit_tt.json``, ``fit_ss.json`` and ``fit_ff.json``, each carrying its command and a digest of the netlists, the layout script and the characterisation code. The logic bench runs every scenario around each fit, and ``logic_failures`` counts the failures over all of them. Two scenarios met the new fits: ``acquire_timeout`` locked at tt because the harness scaled the pump but not the transfer's charge, and ``locked_fb_skew`` failed at ss on the model's static phase of -69 ps (design notes, Pump scaled without its detector charge, and Static phase taken as zero in the skew scenario).
     - ``logic`` bench around the three fits; ``tests/test_fit_cases.py`` fails when a committed fit's digest no longer matches its sources, and tests a changed, renamed and missing source. In the CI run of 21f689e (spec stage, RTL) the bench ran its 32 scenarios around each of the three fits, 96 runs, with ``logic_failures`` 0 and ``logic_reset_unknowns`` 0, so the rows are met; the planted fault ``logic_ref_level`` failed ``logic_failures`` in the fault stage, and the model bench's cold starts locked in 12.33, 11.69 and 12.33 us at tt, ss and ff around each corner's own fit (model with the RTL).
   * - E4
     - The monitor was armed only in acquire and run, so a reference lost in bias, preset, search or fail raised no flag, and a stop in search spoiled the trial's count.
     - serious
     - A 6-bit Gray count of reference edges sampled on ``fb_clk`` flags after five quiet samples; it cannot alias while fb runs above 0.81 MHz, and the slowest fb that the controller selects is 16.6 MHz (band 15 at the preset voltage at ss over N = 16, fit made by ``make fits``). The filter is preset from bias on, so the monitor runs in every state from bias on, and ``pd`` clears it. The search restarts its trial while the flag is set and takes each count a cycle after the count ends. A stop in the four ``div_rst`` cycles at the start of preset stops fb and raises no flag (datasheet, Loss of reference).
     - ``logic`` scenarios ``reference_stop_in_bias``, ``reference_stop_in_preset``, ``reference_stop_in_search`` (eight stop points, among them each cycle around the end of the first trial's count) and ``reference_stop_in_fail``, each checking the flag within 1 us, the state and band standing still, and then the band found, no time-out and no ``cal_fail``; ``reset_during_search``; ``fb_duty_cycle`` at 40 and 60 %. On the RTL before the change the stops in search and fail raised no flag within 1 us, and the scenarios that stop in bias and preset failed before their stop, on band 0 where band 15 is asked for (logic scenarios run by hand at tt). In the CI run of 21f689e every one of these scenarios passed around the fits at tt, ss and ff. The gate bench, which stops the reference in run on the analog top, read the flag 191, 184 and 194 ns after the last reference edge and a shortest output phase of 47.38, 47.34 and 47.32 % at tt, ss and ff (extracted pfdcp), against 164, 161 and 166 ns with the four-cycle toggle monitor in the CI run of 123babf; the routed controller meets its setup and hold at both corners (slow 0.426 and 0.174 ns, fast 2.458 and 0.131 ns, the flow).
   * - E5
     - At the edge into acquire ``hold`` fell while the band pins still held the last trial, so the loop closed on a rejected band for one reference cycle.
     - moderate
     - The found band reaches the pins when the search finishes, and the sequencer leaves search a cycle later, so ``hold`` falls with the found band already on the pins. The band pins, the found band and the override band reset to band 15, the slowest, and a refused nsel = 3 write changes no field.
     - Harness rule in every scenario: a change of ``band`` or ``nsel`` with ``hold`` low before or after it fails. On the RTL before the change it failed ``restart_locked`` and ``write_band_in_acquire`` (band 5 to 4 with hold low, logic scenarios run by hand at tt). ``reset_during_search`` checks band 15 on the pins and in the band register after reset, and ``nsel_three_refused`` checks that two refused writes leave the control register as it was. In the CI run of 21f689e no scenario broke the rule around any of the three fits.


Review of the redrawn detector and the loop designed again
----------------------------------------------------------

The findings F1 to F5 of this review are built. Where a row is still missed, its item stands on the pending list, and this table says so. Figures come from the CI run of 09f0e09 (``signoff run signoff/aurtx.toml`` from ``.ci/run`` in a clean clone, which ended in SIGNOFF OPEN): model figures from its model bench and loop figures from its loop bench at each corner, schematic with the extracted pfdcp cell, unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - C2 is C1/34, where the specification states C1/24.
     - serious
     - C1 is 24 units of 2.37 pF, and C2 is drawn at 2.24 pF so that with the vctrl wire and the pump's and ring's loads it makes C1/24. R1 is 9.31 kOhm, derived with the loop's gain calibrated, and the zero stays at 0.30 MHz.
     - Project row ``filter_c_ratio`` (23 to 25) on the fitted C1/C2, 24.02, 24.11 and 23.94 at tt, ss and ff, and 23.76 to 24.27 at the four crossings (``make crossings`` on c89b280).
   * - F2
     - Margin and bandwidth used the transfer's chord from -20 to +20 ps, a gain that no loop runs at.
     - serious
     - The loop analysis reads each lock point at the transfer's local slope over 5 ps on each side of its settled static phase. The controller measures the ring's gain in the found band from fb counts at two preset levels and trims the pump current, so the loop's gain holds near one value, and the model evaluates every lock point at the code that the calibration chooses there.
     - ``model`` bench: least margin 60.13, 57.49 and 59.19 degrees and bandwidth 0.910 to 1.874, 0.982 to 1.925 and 1.047 to 1.819 MHz at tt, ss and ff. At the search points 1.250 to 1.588, 1.343 to 1.604 and 1.342 to 1.533 MHz with 61.64, 60.33 and 60.82 degrees, held by the project rows ``bandwidth_search_min``, ``bandwidth_search_max`` and ``phase_margin_search``. ``tests/test_model_rows.py`` checks a kinked transfer on each side. The planted fault ``iref_trim_reversed`` reverses the trim and failed ``bandwidth_max`` in the fault stage. At the crossings the search rows are missed at ss and -40 C and at ff, 1.71 V and 125 C, and ``bandwidth_min`` and ``phase_margin`` at two ss crossings (pending item ``model_crossings``).
   * - F3
     - The model's transfer is characterised with kit inverters driving fb at N = 16 and 0.875 V, not the loop's divm stage at each N's lock voltage.
     - serious
     - The characterisation drives fb through a copy of the ``divm`` output stage and measures one transfer for each N at the lock voltage of the band that the search finds, with errors of 0, 5, 10, 20, 50, 100 and 200 ps and 1 ns of each sign. The model and the loop analysis take each N's own transfer.
     - ``loop`` bench, project row ``model_static_phase`` (within 10 ps): 4.30, -18.59 and -4.49 ps at tt, ss and ff with the closed runs at 10 ps. At ss the closed runs at the transfer's tolerances, run by hand, held at -22.5 and -22.2 ps with a 25 and a 10 ps step, so the model stood about 22 ps from the transistors there once the simulator's own error was taken out (design notes, The static phase moves with the time step). With the lock run started at the transistors' own lock and the detector drawn again for its kink, the row is met with 4.58, -3.17 and 1.58 ps (CI run of c78f8ca).
   * - F4
     - ``loop_static_phase`` and the static phase goal read a pull-in transient.
     - serious
     - The transistor run starts at the vctrl where the held transistor ring runs at N times the reference and at the model's static phase, and the static phase is read only once ten cycles hold within 2 ps; the bench fails otherwise.
     - ``loop`` bench and the project row ``loop_static_settled`` (the ten cycles within 2 ps), with the step now at cycle 24: the ten cycles spread 3.64, 1.61 and 1.03 ps at tt, ss and ff and read -20.32, -26.04 and -6.51 ps. At tt the error still fell by 0.4 ps a cycle, so the row is missed there and pending. ``tests/test_loop_measure.py`` gives the reading a settled and a drifting sequence.
   * - F5
     - The loop is released at an arbitrary phase.
     - moderate
     - At every edge into acquire the divider and the pump are held for one reference cycle and released just after a reference edge, and the divider's reset state 1110 puts its first fb edge on the first ring edge after the release.
     - ``model`` bench over 24 release phases in every band that the search can end on and every N: 10.52, 8.33 and 2.90 ns at tt, ss and ff (19.31, 18.60 and 15.94 ns with the divider free), and 5.02 to 8.03 ns at the crossings. The project row ``pull_in_error`` (10 ns) was missed at tt by 0.52 ns, with three attempts in the design notes (Loop released at an arbitrary phase), and with the detector's kink mended and the calibration's target at 540 it is met with 9.48, 7.45 and 2.64 ns (CI run of c78f8ca); what is left is the pull-in from the searched band's frequency error. The ``div`` bench's ``divider_held_release`` row and the logic bench's scenario ``divider_restart_into_acquire`` check the first edge and the restart.

Of the minor points, the model's preset resistance is now the filter divider's with the pass device's resistance, the gate bench takes its C2 from the filter's netlist, the README's paragraph on the drawn cell's pulses gives the redrawn cell's widths, the filter fit carries the vctrl wire and the pump's and ring's loads, and the pump bench's nominal run reads a second cycle that the row ``pump_offset_repeat`` holds within 1 ps of the first (0.056 ps at tt in the CI run of 09f0e09). The kink near zero error at ff, 1.71 V and 125 C was traced to the reset's rise, which clears the later output before it reaches the rail (design notes, Kink in the detector transfer at ff and 125 C). The model bench has been run at that crossing (the crossings page), but the loop bench's transistor rows have not (pending item ``review_minor_points``).

Review of the calibrated loop
-----------------------------

G4 to G6 of this review are built. G1 to G3, which ask the count to bracket the lock point, to start at a known fb phase and to take the trim off the ring's current, are not built yet and stand on the pending list as ``review_calibrated_loop``. No CI run of this state has ended green: the CI run of 700ea81 took 118.8 minutes and ended in SIGNOFF FAIL, since its model benches were stopped at their time-out (pending item ``ci_time``), so the figures below come from the runs that each cell names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The calibration counts every band between the preset and the lower tap, while a band can lock anywhere from 0.45 to 1.3 V.
     - serious
     - Not built yet.
     - Pending item ``review_calibrated_loop``.
   * - G2
     - Each count reads the floor or the floor plus one by the phase of its window, and the calibration takes 8.9 of the 20.63 us lock time.
     - moderate
     - Not built yet.
     - Pending item ``review_calibrated_loop``.
   * - G3
     - Each trim bit is switched at gates that share ``vmirror`` with I_fix, and a trim write takes effect at once.
     - serious
     - Not built yet.
     - Pending item ``review_calibrated_loop``.
   * - G4
     - The loop and model benches read one another's characterisation from a store in ``build/fits``.
     - serious
     - The store is gone. Each of the two benches characterises its corner in its own run folder from the sign-off's header and netlist, and the planted filter fault characterises its own copy. The committed fits of ``make fits`` stay for the logic bench, with their test that fails when one is stale.
     - ``tests/test_fit_cases.py`` on the fits of ``make fits``. The loop benches run by hand at tt, ss and ff each characterised in their own folder. No fault stage has run since the store went.
   * - G5
     - The sign-off took 93.0 and 109.9 minutes against the specification's aim of 30, and the transistor run read 24 cycles and a step.
     - serious
     - Each bench prints the processor time of each of its runs. The transistor runs take the specification's two-run form, found by held and short closed runs at the transistors' own lock. The characterisation, the ``pfdcp`` transfer, the block benches and the jitter runs are shorter, and the fault that reverses the trim is aimed at ``iref_trim_monotonic``.
     - Not met, and pending as ``ci_time`` and ``make_loop_time``. The characterisation took 2377 to 2708 s of processor time a corner in ``make fits`` under load, about 17 minutes on a quiet machine, against the 8 aimed at, and the whole run holds about 690 processor-minutes by the bench times measured in this work. The lock run's ten cycles spread 0.36, 2.58 and 0.91 ps at tt, ss and ff in the CI run of 700ea81 (``loop_static_settled``, pending), and that run took 118.8 minutes with the loop benches at 93 to 96 minutes of wall time. On a copy with the trim fault's patch the ``iref`` bench at tt read ``trim_monotonic`` 0 and a ratio of 0.206 (``signoff sim signoff/aurtx.toml iref --corner tt`` by hand, schematic), so the fault now fails ``iref_trim_monotonic``; the fault stage of the CI run of 90c96e7 did not start.
   * - G6
     - At ff, 1.89 V and 125 C the reset cut the later output while it rose, so the margin fell to 47.8 degrees.
     - serious
     - Wider q set stack and drivers.
     - ``phase_margin_hot_high`` 57.95 degrees, ``bandwidth_max_hot_high`` 2.399 MHz (CI run of c78f8ca).
