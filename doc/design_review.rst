Design review
=============

The plan was reviewed before design work by reading it against the specification, and a second set of cases came from a later reading. Each finding below has its failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not run yet" means that no test of the project covers the finding today, and the finding is then on the pending list.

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
     - A toggle flop in the ref domain marks each reference edge. Every crossing is launched on the falling edge of its source clock and synchronised, and the flow constrains these as half-cycle paths.
     - ``logic`` bench, case ``locked_fb_skew`` with fb at -0.5, 0 and +0.5 ns from ref and no false loss (passes, sign-off run). The flow's half-cycle slack is not built yet (pending ``flow``).
   * - R2
     - ``pfd`` buffered ref but not fb. The loop aligns the flip-flop clocks, so fb lagged at the detector ports by one buffer delay (about 110 ps at tt, 200 ps at ss) against the 150 ps limit.
     - serious
     - Identical input buffers with identical loads on ref and fb inside ``pfd``.
     - ``pfd`` bench prints ``delay_match_ps`` at tt, ss and ff, held to ±20 ps by the project's row ``pfd_delay_match``. The ``loop_static_phase`` row reads the error at the detector inputs.
   * - R3
     - The static phase budget assumed a 400 ps reset while the plan allowed 600 ps, and the goal counted the pump's systematic offset twice.
     - serious
     - Reset pulse 150 to 400 ps at every corner including ss at -40 C, systematic up/down mismatch at most 8 %, and the goal taken as the nominal loop error plus three sigma of the pump bench.
     - ``pfd`` bench prints the narrower and the wider pulse at tt, ss and ff, held by the project's rows ``pfd_reset_pulse_min`` and ``pfd_reset_pulse_max``. The ``pump`` bench gives a sigma of 29.5, 39.4 and 21.4 ps over its 20 samples at tt, ss and ff (schematic). With the loop's static phase from its hand runs the goal reads 147 ps at tt and 208 ps at ss, and is on the pending list.
   * - R4
     - With the converter's slope allowed to vary by 25 %, Kvco/f fell to 0.26 /V at ff, N = 12 and vctrl near 1.3 V, and the phase margin to 52 degrees.
     - serious
     - Kvco/f budgeted at 0.32 to 0.53 /V in every band over 0.45 to 1.3 V at every corner.
     - ``vco`` bench prints ``kvco_f_min`` and ``kvco_f_max`` at tt, ss and ff, held by the project's rows ``vco_gain_low`` and ``vco_gain_high``. Both are missed (0.14 to 0.84 /V over the three corners, CI sign-off run of commit 4375c1f) and stand on the pending list. Over that spread the ``model`` bench reads a smallest phase margin of 56.8, 60.0 and 56.0 degrees at tt, ss and ff (same run, model).
   * - R5
     - Only the first entry to search went through preset, so a later search ran with the loop closed or from a stale vctrl and could end in cal_fail.
     - serious
     - Every entry to search passes through preset with clk_en low, hold and preset high.
     - ``logic`` bench, cases ``acquire_timeout``, ``nsel_change_locked`` and ``restart_locked``, each checking that search is entered through preset (passes, sign-off run).
   * - R6
     - Band and override reached the ring at once while clk_en still needed two ring-clock flops, giving 260 ps phases for a few cycles.
     - serious
     - nsel, band and override are shadow fields applied in preset, one reference cycle after clk_en has fallen. Clearing enable leaves run through clk_en low.
     - ``gate`` bench, band write event, ``gate_min_phase`` at tt, ss and ff, and ``logic`` bench cases ``write_band_in_acquire`` and ``write_override_in_run`` (pass, sign-off run).
   * - R7
     - Without a loop the ring sits off 800 MHz, so the gate bench's logic never reached run and clk_en never rose.
     - serious
     - The co-simulation wrapper starts the sequencer in run with lock set, and the bench runs only its events.
     - ``gate`` bench, which starts the controller in run with lock set and runs enable, disable, band write and reference stop as separate short runs (sign-off run).
   * - R8
     - The jitter sub-budgets integrated the ring's noise as 1/fc instead of 2.1/fc and left I_fix and the reference unfiltered (15.6 ps in all).
     - serious with an unfiltered reference, minor otherwise
     - Ring L(1 MHz) at most -97 dBc/Hz at 600 MHz and the I_fix mirror gate filtered below 50 kHz.
     - The jitter estimate of the ``model`` bench (ISF and .noise) counts the mirror and converter noise. It misses the row (pending ``jitter``, see the design notes).
   * - R9
     - When the reference stops, DN stays on and the ring slows until the monitor gates the clock. The phases grow longer, not shorter.
     - minor
     - Loss of reference after 4 fb cycles, and the droop stated in the datasheet.
     - ``gate`` bench, reference stop event, which prints the lowest output frequency before the gate closes beside ``min_phase_pct`` (sign-off run).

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
     - ``vco`` bench prints ``ifix_error_pct``, the ring's frequency error 4.5 us after power-up with the bypass driven as the controller drives it, held by the project's row ``ifix_settling``.
   * - C2
     - With the reference stopped, the status register runs on ref_clk and never sees the loss flag, so status keeps lock high while the reference is absent.
     - serious
     - The loss flag leaves the controller as its own pin from the fb_clk domain and forces the lock output low. The logic bench must check both pins while the reference is still stopped.
     - ``logic`` bench, case ``reference_stop``, with the loss pin high and the lock pin low while the reference is still stopped (passes, sign-off run).
   * - C3
     - A steady frequency error of up to 3 % never drops lock, because each 32-cycle window is off by at most one count.
     - serious
     - In run, a cumulative count of fb minus ref edges is kept, and lock drops when it moves by two from its value at lock.
     - ``logic`` bench, case ``frequency_error_drops_lock`` with a steady 2 % error after lock (passes, sign-off run).
   * - C4
     - A write to nsel during search or acquire is lost, and lock is reported at the old frequency.
     - serious
     - The shadow fields are compared with the applied values as a level, and any difference returns the sequencer to preset and keeps the gate closed.
     - ``logic`` bench, cases ``write_nsel_in_search``, ``write_band_in_acquire`` and ``write_override_in_run`` (pass, sign-off run).
   * - C5
     - Static phase error is read at one vctrl, while pump mismatch is worst at the ends of the lock range, so a pump that fails at 1.15 V can pass at mid-range.
     - serious
     - The ``cp`` bench sweeps up/down mismatch over 0.6 to 1.15 V at N = 12 and 16, and prints the worst point. Presetting the static-phase loop run at that point is still open.
     - ``cp`` bench prints ``mismatch_pct_inner`` at tt, ss and ff, held to 8 % by the project's row ``cp_mismatch_lock_range``. The transistor step run at the worst pump point (``make loop-worst``) read 13.3, 9.2 and 7.5 ps of static phase at tt, ss and ff (schematic, run once by hand). It is outside CI and on the pending list as ``loop_worst_point``.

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
     - ``vco`` bench prints ``excursion_mv``, held to 200 mV at every corner by the project's row ``vco_excursion``. It reads 56.9, 54.9 and 54.6 mV at tt, ss and ff (CI sign-off run of commit 4375c1f, schematic).
   * - D2
     - With the plan's filter and the measured Kvco/f of 0.15 to 0.80 /V, fc fell to 0.64 MHz at ss and the margin to 54.8 degrees at ff.
     - serious
     - R1 and C1 were re-derived from the measured gain spread (11.8 kOhm, 18 C1 units).
     - ``model`` bench, which prints the margin and bandwidth at every N and every band that can lock. In the CI sign-off run of commit 4375c1f the margin is at least 56.0 degrees and the bandwidth 0.79 to 2.95 MHz over the three corners (model).
   * - D3
     - The loop bench started within 7 mV of its own lock estimate, in a band of its own search.
     - moderate
     - The settling run starts from the filter's own preset, in the band from the controller's cold start around the model.
     - ``loop`` bench, settling run, with a start error of 1004, 1039 and 1031 ps and a final wander of 1.75, 0.66 and 4.17 ps at tt, ss and ff (CI sign-off run of commit 4375c1f, schematic). The static phase comes from the transistor run, which starts at the transistor ring's own lock.
   * - D4
     - The detector's delay match was zero by construction.
     - moderate
     - ref through 200 Ohm, fb from the divider's output stage, the pump's switches as load.
     - ``pfd`` bench, ``pfd_delay_match`` (3.3, -3.0 and 4.6 ps at tt, ss, ff, run by hand).
   * - D5
     - The reset lower bound was held by the larger width, and the AND margin had no row.
     - minor
     - Both widths printed, the narrower held to 150 ps, the wider to 400 ps, and the AND margin to 150 mV. The reset driver's pull-up was narrowed so the ff pulse holds 155 ps.
     - ``pfd`` bench, rows ``pfd_reset_pulse_min``, ``pfd_reset_pulse_max`` and ``pfd_and_margin``.
   * - D6
     - The divider counters did not correct themselves, and band 0 at ff reaches 1.2 to 2.0 GHz.
     - moderate
     - The divm counter corrects itself through its second flop, and the controller pulses the dividers' reset in preset.
     - ``div`` bench counts every modulus at 2.6 GHz and recovers from an upset (run by hand). The logic bench checks the reset pulse. The ``div`` bench's power-up and held-release cases, held by the project's rows ``divider_powerup`` and ``divider_held_release``, found that a release with the counter clock high loaded ones into every flop. The masters now clear through a NAND on the reset's complement, and both rows read 1 at tt, ss and ff (``signoff sim``, schematic).
   * - D7
     - The buffer offset was measured with no load current.
     - minor
     - The offset is taken inside the pump with its own Iup - Idn, and the buffer is among the mismatched devices of the ``pump`` bench.
     - ``cp`` bench, rows ``buffer_offset_low`` and ``buffer_offset_high``. In the ``pump`` bench the buffer's mismatch alone gives a sigma of 7.3 ps at ss (16 draws, run by hand).
   * - D8
     - Untrue comments in ``pfd`` and ``vco``.
     - minor
     - Corrected.
     - Reading of the two files.
