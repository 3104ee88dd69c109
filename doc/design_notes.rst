Design notes
============

Each design failure met while building AURTX is kept here with its cause and its fix. Figures are schematic unless a note says otherwise, and each names the bench that showed it.

Kit and tools
-------------

``mult=`` on a kit device does not multiply its current
   In the kit's ngspice models ``mult`` only scales the mismatch term, so a ``pfet_01v8`` with ``mult=3`` conducts as one device. The first buffer amplifier had its cascodes starved this way and its output stuck 170 mV low at 1.3 V, and the first output buffer rose in 484 ps. Every block now repeats instances or draws one wide device, and none uses ``mult=``.

Currents 2 to 4 % low on the sign-off models
   The reference resistors were first trimmed on the kit's plain ``sky130.lib.spice``, while the benches run on the combined continuous models. The lengths were trimmed again on the benches' own headers.

Trap ringing in ammeter currents
   Plain trapezoidal integration left a slow 1.2 % ringing in branch currents while every node voltage was constant, and the ``iref`` bench read the currents as not settled. The bench sets ``xmu=0.495``, which damps the trapezoidal ringing.

Detector
--------

Contention in the mirrored pass AND
   The first dummy AND that balances the flip-flop loads shared its output node with the real AND. The DN pass device then tied fb's flip-flop output to a node held low by the pull-down, that output stuck at 0.87 V, and DN never rose. The dummy now drives its own node with its own dummy reset input.

Reset pulse of 560 to 600 ps
   The reset first cleared the flip-flops through their own latches behind three inverters, and the AND only reached the reset threshold once the heavily loaded outputs were near the rail. The outputs are now cleared directly through an AOI gate, the output splitter sits behind an isolating inverter, and the pass devices and the reset input's pull-down are low-threshold devices. The ``pfd`` bench reads 222 ps at tt.

Detector gain of 1.65 near zero error
   A 20 ps error gave a 33 ps width difference, because the late flip-flop's output saw the AND node through a pass device that the early side had already turned on. A separate copy of each output now drives the AND, so the output that sets the timing sees a fixed load.

Detector gain at ff with fb leading
   At ff the 161 ps reset arrives before the late side's output has settled, so UP falls about 3 ps early and fb leading by 20 ps reads as -25.7 ps (29 % high) in the ``pfd`` bench. A stronger output pull-up gave -23.1 ps but stretched the reset at the ss, -40 C crossing to 392 ps, so it was not kept. The specification's gain row is judged at ss and -40 C, where the bench reads 18.9 and -19.1 ps. This case is still open.

Pump and filter
---------------

Charge shared by unequal steering paths
   The hold switch first sat only in the vctrl path, so the summing node of the PMOS source moved 50 mV each time it was steered, and a 1 ns error delivered 33.7 fC instead of 40 fC in a short transient. Always-on copies of the series switches now sit in the off paths, which gives 39.7 fC and -0.4 fC at zero error.

Off-side node drooping
   The buffer amplifier cannot source the whole pump current, so the off-side node drooped from 0.875 to 0.56 V during a 1 ns UP-only pulse (11 % charge lost). About 2 pF of MIM on the off-side node holds the droop to 20 mV.

Preset switch leaking at ff and 125 C
   The first preset switch was a transmission gate. With the divider off its midpoint floated to VDD and the PMOS leaked 82 to 87 nA into the C1 node. An NMOS-only switch with the midpoint parked at VDD leaks 0.13 nA.

Preset too slow at ss
   The continuous resistor model reads higher than hand values, so the preset divider's Thevenin resistance came out at 4.6 kOhm and the C1 node settled in 1.27 us at ss. The divider was recalibrated from a simulated resistor to about 2.5 kOhm, and settles in 864 ns at ss.

Oscillator
----------

Converter stuck in triode
   A standard ``pfet_01v8`` has a threshold near 1 V here, so a PMOS diode master left the follower's drain at 0.6 V and the tuning vanished (Kvco/f about 0.01 /V). The master is a low-threshold device with a resistive level shift from drain to gate.

Follower V_GS of 0.46 V at 1.3 V
   Body effect at a 0.84 V source raised the native follower's V_GS with a width of 10 um. A width of 30 um keeps it at or below 0.354 V at every corner.

Ring resting on its DC point
   The ring's operating point is its metastable midpoint, so the first measurement windows had no edges. Benches kick one ring node with an initial condition.

Open bank nodes drifting for a microsecond
   With its switch off, a bank capacitor's lower node is held only by leakage. The ring swing drove the switch junction below ground on each cycle, which pumped the node up from 0.44 to 0.53 V over about 0.5 us at ss and moved the ring by 0.7 % in the first microsecond after a band change. The loop bench saw it as a 13 to 27 mV gap between the open-loop lock estimate and the closed-loop lock point, and as a slow tail in the phase error. A 0.42 by 20 um PMOS pull-up was tried first and has no valid model bin at ss. At 0.42 by 8 um its channel capacitance loaded the open node and band 1 at ss fell from 812 to 547 MHz. The fix is a minimum PMOS diode behind a minimum PMOS switch on each bank node, which holds an open node near 1.63 V so the junction never conducts. A transient at ss then read 822.84 MHz at 60 ns and 822.88 MHz at 450 ns, and band 1 rose by 1.3 %.

Tuning range against gain
   The ring's frequency rises only as about current to the power 0.6 near 1 GHz, because much of each stage's delay is the inverter's own. Reaching a tuning ratio near 1.4 needed the I_fix share to fall to 21 to 43 %, and Kvco/f then spans 0.23 to 0.75 /V within a band at tt. Shorter and longer inverters, low-threshold inverters, starve ratios of 0.5 to 3 and wider starve devices were tried without success. The plan's Kvco/f budget of 0.32 to 0.53 /V is missed and stays on the pending list.

Bypass switch starved at the degenerated I_fix input
   With source resistors under the I_fix mirror its input sits near 1.0 V, so at ss the NMOS bypass had about 0.7 V of gate drive with its source high above its body and barely conducted. The filter had not settled when fast fell, and the ring was 1.7 % slow 4.5 us after power-up (``ifix_settling``, vco bench at ss). A PMOS in parallel, driven from an inverter on fast, makes the bypass a transmission gate, and the error is -0.036 % at ss.

Dividers and output gate
------------------------

First divider edge one cycle late
   The first divider bench released reset right at a ring rising edge, which was missed, and read 8 cycles to the first fb edge. fb rises on the seventh ring rising edge that comes more than about 50 ps after reset falls (35 ps at ss). The bench now releases reset a quarter period after an edge.

Gate reset stored a one in the synchroniser
   Both flip-flops of the ``clkout`` synchroniser cleared their masters with the same NOR as their slaves, so the master held a one while its slave was held at zero, and a reset released while the ring clock was high opened the gate for one to two cycles with clk_en low (8 of 16 release phases at tt). Each master is now a NAND on the reset's complement, and the same sweep keeps the gate closed at every phase.

Reset reaching the gate latch as it closed
   The reset also cleared the second slave directly, so its change reached the gate latch at any phase of the ring clock. With the reset raised at 25 phases of an 800 MHz clock at tt one high phase was cut to 5.1 % of the period. The second slave no longer has a clear, and the same sweep reads 47.6 % at its worst. A synchroniser that powers up set while the ring is stopped through reset now passes the ring's first high phase, and that case has not been simulated.

Buffer amplifier
----------------

Offset of 9 mV at the ends of the range
   The bottom mirror of the folded cascode was in triode and the top sources at their saturation voltage at 0.45 and 1.3 V. Weaker cascode-bias diodes, wider cascodes and 8 um PMOS units bring the offset within 3.3 mV at every corner.

Phase margin of 40 degrees at 0.1 pF
   The mirror and folding poles sat too low. A shorter, smaller mirror and shorter cascodes raised the margin to about 63 degrees at 0.1 pF and 75 to 84 degrees at 0.2 pF (AC loop gain on an earlier bias).

Closed loop
-----------

The loop was first closed on the behavioural stand-ins in ``benches/behavioural`` (``python3 -m benches.loop --behavioural ...``), then with one group of blocks at a time on transistors and the rest behavioural, at tt for 2 us, and then on transistors throughout. Every step locked. The peak-to-peak wander of the mixed runs is dominated by the behavioural detector's and dividers' event timing, which moves by up to a time step.

.. list-table::
   :header-rows: 1

   * - transistor blocks
     - start error (ps)
     - static phase (ps)
     - wander (ps)
     - CPU (s)
   * - none
     - 991
     - 0.2
     - 27 (3 us)
     - 66
   * - pfd
     - 948
     - 29.0
     - 5.6
     - 244
   * - bias, iref, ota, cp, lpf
     - 949
     - 7.7
     - 7.7
     - 282
   * - div2, divm
     - 955
     - -3.0
     - 0.9
     - 292
   * - clkout
     - 939
     - -3.0
     - 10.1
     - 180

Numerical jitter of the divider at a 25 ps step
   At ff the fb period varied by 5.6 ps rms from cycle to cycle with a 25 ps step limit, while 16 ring periods varied by 1.7 ps, so the divider's simulated delay moved with the time grid. In a 450 ns run at ff a 10 ps limit gave 1.3 ps at 1.74 times the CPU time, ``trtol=1`` gave 1.4 ps at 1.9 times and ``reltol=1e-4`` gave 1.6 ps at 2.4 times. The closed-loop run uses a 10 ps limit.

Slow phase tail from the start voltage
   The first closed-loop runs started 13 mV (tt) and 27 mV (ss) away from the lock point, because the open bank nodes were still drifting in the short open-loop runs that estimate it, and the error then decayed with the filter's slow pole for several microseconds. The bank keeper removes the drift.

Controller
----------

Gate open for a cycle after lock dropped
   The sequencer leaves run on the cycle after lock falls, so clk_en stayed high for one reference cycle with lock low, and the logic bench's frequency-error case flagged it. clk_en is now also gated by the lock flag. Both inputs change on ref_clk and clk_en rises only while lock is steady, so the gate cannot open on a glitch.

Search repeated forever after a false loss of reference
   The monitor samples the reference toggle on fb_clk. Below about 0.57 of the reference the sampled toggle aliases and can stand still for 4 fb cycles. The first sequencer returned to preset on the flag in search, and with band 0 at 0.6 of the target the logic bench's ``search_far_too_slow`` case never reached cal_fail (state preset after 20 us). Search no longer acts on the flag.

False loss of reference during bias
   With the characterised tt fit and vctrl at 0 V in bias, the model ring ran slow enough that the monitor flagged loss of reference from 0.52 to 2.96 us after reset release, and the three ``locked_fb_skew`` cases failed. The monitor is now armed only in acquire and run, where fb is near the reference. The arm level is launched on the falling edge of ref_clk and synchronised by two fb flops.

Status register bits overlapping
   The plan placed write_error at status bit 4 and the found band at bits 7:4. write_error keeps bit 4, and the found band is read in bits 7:4 of the band register.

Loop dynamics
-------------

Bandwidth spread over the vctrl window
   With the plan's 12.4 kOhm and 40 pF and the keeper bank, the model's bandwidth over every band and N ran from 0.645 MHz (ss, N = 14, band 4 at 1.27 V) to 2.99 MHz (ff, N = 16 at 0.52 V), a spread of 4.6 against the 4.3 that the rows allow, and no R1 and C1 met every row. After the bank moved to transmission gates the spread fell to 4.1, and R1 of 11.8 kOhm with C1 of 32.8 pF gives margins of 57.0, 59.0 and 56.4 degrees and 0.72 to 2.91 MHz at tt, ss and ff. These are model figures on fitted stand-ins run by hand, not from a sign-off run. The C1 node settles from preset in 707 ns at ss (cp bench).

Closed transistor loop over the CI time
   The whole transistor loop took 5.8 ms a step at a 10 ps limit, over 30 minutes a corner. The bench now settles from the filter's preset with the ring and dividers fitted to the corner, and runs about 32 reference cycles on transistors from lock with a 600 ps reference step. The whole run from preset is ``python3 -m benches.loop --run full``. The two-run bench still took 61 minutes of CPU at ss, most of it in the settling run, whose transistor detector, pump and clkout need about 45 time points a nanosecond.

Cycle slip in the settling run at ff
   In the first CI run of the two-run bench the ff settling run stopped with a reference edge that had no fb edge within half a period. At release from preset vctrl fell from 0.916 to about 0.56 V within 25 ns, the fb period grew from 19.6 to 24 ns and the loop slipped one cycle before it locked (last ten errors within 1.9 ps). Acquisition from preset may slip cycles, so the settling run now keeps an error for every reference edge, marks a slipped edge as missing, prints ``cycle_slips``, and fails only when the first edge or one of the last eleven has no fb edge. The cause of the drop at release was not traced.

Model static phase offset
   The model's static phase differs from the transistors' by about 110 ps at tt, while the step responses agree in shape. model_error_pct is 19.1 % at tt and 33.5 % at ss (loop bench, run by hand).

Bias-line noise sets the jitter
   The estimate from the ISF and .noise first gave 16.2 (tt), 17.7 (ss) and 15.8 ps (ff) at N = 12 against the 15 ps row (model). About 11 ps came from the converter and 10 to 12.5 ps from the I_fix mirror, against 2 to 4 ps from the ring's own devices. The noise of the mirror outputs xshift and xfixed and the flicker of the nbias diode reach the ring unfiltered, since the filter sits before them. The jitter bench (``python3 -m benches.jitter``, run by hand as a command bench under ``signoff sim``) measured each change below on the fit of the unchanged blocks at its corner.

   1. xdiode, xfixed and xshift went from 4 by 1 um to 8 by 2 um, each with half an iref unit resistor in its source. The I_fix share fell from 12.5 to 3.2 ps at ss, and the estimate to 13.0 (ss) and 12.2 ps (ff). A whole unit was tried first and left the iref outputs at the edge of saturation at ss, with 6 % less current.
   2. The nbias diode, 4 by 0.5 um, became two stacks of two such units, four times the gate area at the same W/L and at the starve devices' length. The converter share fell from 11.2 to 6.6 ps at ss, and the estimate to 8.9 (tt) and 9.2 ps (ss). A single 8 by 1 um diode lowered nbias by 55 mV at ss, where the stacks raise it by 17 mV.

   With both changes and the blocks characterised again, the bench reads 8.74 (tt), 9.24 (ss) and 8.19 ps (ff) at N = 12, the worst of its points, and 8.33, 7.88 and 7.29 ps at the narrowest loop, where the model bench takes its figure. The converter (6.6 to 6.9 ps at N = 12, mostly the master and the nbias stacks) and the ring's own devices (4.3 to 5.2 ps) now lead. The vco bench rows that were met stay met at every corner. Kvco/f spans 0.217 to 0.783, 0.141 to 0.641 and 0.262 to 0.841 /V at tt, ss and ff against 0.226 to 0.791, 0.147 to 0.656 and 0.270 to 0.845 before, so its lowest value falls by 3 to 4 %, and the largest band step is 12.67, 13.56 and 12.12 % against 12.69, 13.58 and 12.12 %. In the fitted loop (model) the narrowest bandwidth moved from 0.891, 0.716 and 1.277 MHz to 0.895, 0.775 and 1.231 MHz at tt, ss and ff, the widest stays at 2.95 MHz (ff), and the smallest phase margin moved from 57.0, 58.9 and 56.6 to 57.1, 59.8 and 56.1 degrees.

Measurement code
----------------

Duty cycle summed the wrong spans
   The first ``duty`` subtracted edge spans where it had to add the high time of each period. It now sums the time from each rising edge to the next falling edge over whole periods, and its test uses a 0.3 duty pulse and its complement.

cocotb runner exiting under pytest
   Under pytest the cocotb runner exits on any failed test instead of returning its results file, so a failing scenario looked like a crashed simulator. The bench reads the results file whenever it exists and counts an exit as a crash only when the file holds no failure.
