Design notes
============

Each design failure met while building AURTX is kept here with its cause and its fix. Figures are schematic unless a note says otherwise, and each names the bench that showed it.

Kit and tools
-------------

``mult=`` on a kit device does not multiply its current
   In the kit's ngspice models ``mult`` only scales the mismatch term, so a ``pfet_01v8`` with ``mult=3`` conducts as one device. The first buffer amplifier had its cascodes starved this way and its output stuck 170 mV low at 1.3 V, and the first output buffer rose in 484 ps. Every block now repeats instances or draws one wide device, and none uses ``mult=``.

Currents 2 to 4 % low on the sign-off models
   The reference resistors were first trimmed on the kit's plain ``sky130.lib.spice``, while the benches run on the combined continuous models. The lengths were trimmed again on the benches' own headers.

Plain ngspice runs read the kit differently
   The sign-off runs ngspice in HSPICE compatibility mode (``ngbehavior=hsa``), which the kit's models expect. The same decks run without it moved band 8 of the ring at ss by 0.04 to 0.2 % and the detector's zero-error charge at ss from 0.38 fC to -18.1 fC. A hand run outside ``signoff sim`` takes the sign-off's settings through ``SPICE_USERINIT_DIR``.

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

Delay match read zero on identical drivers
   The first ``pfd`` bench drove ref and fb from identical ideal edges and loaded up, upb, dn and dnb with identical inverters, so the delay match was zero by construction. The bench now drives ref through a 200 Ohm source and fb from the divider's own output stage, and loads the outputs with the pump's switches. The match then reads 3.3, -3.0 and 4.6 ps at tt, ss and ff (``pfd`` bench, run by hand).

Narrower pulse below 150 ps at ff
   Once both widths were printed, the narrower coincident pulse at ff read under the 150 ps lower bound while the wider one was the figure that had been held. The reset driver's pull-up (xm122) was narrowed from 4.0 to 3.5 um, which slows the reset's rise at every corner. The ``pfd`` bench then reads 155 ps for the narrower pulse at ff and 312 ps for the wider at ss.

Kink in the detector transfer at ff and 125 C
   Seen first at the ff, 1.71 V and 125 C crossing, where the ``pfdcp`` bench read a gain error of 173.66 % and slopes of 1.70 and 2.39 Icp beside zero error (``signoff sim benches/crossings.toml pfdcp --corner ff_hot_low`` on 97d8bc4, extracted). At ff, 1.89 V and 125 C, which no sign-off run held, the calibrated loop missed the specification's margin and bandwidth: the ``margin`` bench read 47.81 degrees and 3.862 MHz at N = 14, band 8, where the transfer's local slope was 2.105 and 2.428 Icp on either side of the static phase (``signoff sim signoff/aurtx.toml margin --corner ff --at temp=125`` on 95578e7, model on the extracted cell). The calibration counts the ring's gain and cannot see the detector's, so the loop ran at more than twice its intended gain. The rows ``phase_margin_hot_high`` and ``bandwidth_max_hot_high`` now hold that case.

   Cause. Two things together, both extracted and read at ff, 1.89 V and 125 C in a transfer deck at N = 16 and 0.63 V with errors from -100 to +100 ps. The q nodes rose slowly against their load (q crossed mid-supply about 100 ps after setb and peaked at 1.73 to 1.76 V), and the reset cleared them before they reached the rail, so both outputs were cut while still rising and peaked at 1.82 V. Then the AND is drain-limited on ref's slowed copy, so with ref leading by up to about 50 ps the reset follows ref, the earlier edge, and the later DN pulse shrank from 154 to 70 ps at mid-supply between zero and +50 ps, peaking at 1.18 V. The charge of such a cut pulse falls faster than its width, and the slope read 2.24 to 4.91 Icp within 20 ps of zero error. At ss the q nodes reach the rail before the reset, and the ``pump`` bench's zero-error charge over its offset gives 1.43 Icp there.

   Attempts, each on the redrawn cell (slopes over Icp at ff, 1.89 V and 125 C; pulses and delay match from the ``pfd`` bench at ss):

   * fb's copy slowed like ref's, so the AND follows the later edge on both sides: slopes 0.94 to 1.74, but the wider pulse at ss 536 ps against 400.
   * ref's copy as fast as fb's with two inverters of delay after the AND: slopes 0.87 to 1.20, pulses at ss 562 to 1754 ps.
   * ref's copy as fast as fb's alone: the reset came before the later q rose, and fb leading by 10 to 30 ps left UP without a pulse.
   * the output splitter and drivers twice as wide: slopes 1.39 to 4.23 within 40 ps of zero error, with q still cleared at 1.72 V.
   * the same with the q set stack 1.5 times as wide: slopes 1.03 to 1.38 and 375 ps at ss, but the delay match at ss went from -20.39 to -21.09 ps and the pump's zero-error offset from 19.8 to 22.1 ps.
   * the set stack twice as wide: slopes 0.95 to 1.15, but 412.8 ps at ss.

   Fix. The q set stack is 9 um (was 6), so q reaches the rail before the reset. The output splitter and drivers are twice as wide (qi 1.5 times), so the outputs have a flat top. fb's clock driver is 1.5 by 3 um against ref's 1 by 2 um, which brings DN's rise in line with UP's on the drawn cell. With these the transfer deck reads 0.99 to 1.34 Icp from -100 to +100 ps, and the ``margin`` bench at ff, 1.89 V and 125 C reads 59.71 degrees and 2.067 MHz at the same point, with local slopes of 1.179 and 1.214 Icp (model on the extracted cell). The ``pfd`` bench reads pulses of 351.5 and 369.9 ps and a delay match of -4.67 ps at ss, and a delay match of 7.90 and 14.33 ps at tt and ff. The ``pump`` bench reads a sigma of 29.86 ps over its 20 samples at ss, and a zero-error offset of 8.59 ps against 19.8 before. The ``pfdcp`` bench at ss and -40 C reads a gain error of 14.86 %, monotonic. All by hand with ``signoff sim`` on the working tree of this change, extracted. The cell is redrawn from the schematic by the same script, at the same size, and passes DRC and LVS. The detector's gain near zero error fell at tt, ss and ff as well, so the calibration's target moved from 464 to 540 (Target set on the remade fits), and at 540 the same fit at ff, 1.89 V and 125 C gives 57.95 degrees and 2.399 MHz (the model twin and the loop analysis by hand).

Pump and filter
---------------

Charge shared by unequal steering paths
   The hold switch first sat only in the vctrl path, so the summing node of the PMOS source moved 50 mV each time it was steered, and a 1 ns error delivered 33.7 fC instead of 40 fC in a short transient. Always-on copies of the series switches now sit in the off paths, which gives 39.7 fC and -0.4 fC at zero error.

Off-side node drooping
   The buffer amplifier cannot source the whole pump current, so the off-side node drooped from 0.875 to 0.56 V during a 1 ns UP-only pulse (11 % charge lost). About 2 pF of MIM on the off-side node holds the droop to 20 mV.

Buffer offset taken without its load
   The buffer's offset was first measured in the ``iref`` bench with no load current, while in the pump it carries Iup - Idn and shares charge with the summing nodes, at about 4 ps of static phase per mV. It is now taken inside the pump by the ``cp`` bench at 0.45 and 1.3 V with the pump's own currents, which gives 2.29 and -6.44 mV at the worst corner (CI sign-off run of commit fdf2280). The buffer's devices are among the mismatched devices of the ``pump`` bench.

Preset switch leaking at ff and 125 C
   The first preset switch was a transmission gate. With the divider off its midpoint floated to VDD and the PMOS leaked 82 to 87 nA into the C1 node. An NMOS-only switch with the midpoint parked at VDD leaks 0.13 nA.

Preset too slow at ss
   The continuous resistor model reads higher than hand values, so the preset divider's Thevenin resistance came out at 4.6 kOhm and the C1 node settled in 1.27 us at ss. The divider was recalibrated from a simulated resistor to about 2.5 kOhm, and settles in 864 ns at ss.

Pump offset over mismatch samples
   The ``pump`` bench runs the detector, the pump with its buffer and the filter at zero phase error, driven as in the ``pfd`` bench, at the worst point of a nominal up/down current sweep over vctrl and N. That point is N = 16 at 1.15 V at every corner. Over the row's 20 samples the sigma of the offset is 29.5 ps at tt, 39.4 ps at ss and 21.4 ps at ff (``signoff sim signoff/aurtx.toml pump --corner X``, schematic), within the 50 ps limit. A sample takes 14 to 19 s of CPU, about 8 s of it in the nominal current sweep, 1 s in the driver alignment and 5 s in the transient. With the point moved by hand, the same 20 samples at ss give 39.0 ps at 0.6 V (N = 16) and 41.0 ps at N = 12 (1.15 V), so the choice of point moves the figure by less than 2 ps.

   With the loop's static phase on nominal devices as the loop bench first read it (58.5 ps at tt, 89.7 ps at ss, run by hand), the static phase goal came to 147 ps at tt and 208 ps at ss. Those readings were taken while the loop was still pulling in, as the note on the loop's static phase below shows. To find where the spread comes from, 16 draws at ss were run with the kit's mismatch switched on in one group of devices alone (a local mismatch switch in a wrapper around each device of the group, run by hand on the schematic):

   .. list-table::
      :header-rows: 1

      * - devices with mismatch
        - sigma at ss (ps)
      * - steering switches of the pump
        - 14.5
      * - detector
        - 13.9
      * - PMOS reference mirror and its NMOS feed (two units each)
        - 12.6
      * - buffer amplifier of the off side
        - 7.3
      * - hold series switches and their off-side copies
        - 5.3
      * - source and sink output units
        - 5.3
      * - bias, iref and the bench's drivers
        - 0.7
      * - detector, pump and buffer together
        - 27.8

   The groups in the table add as powers to 25.9 ps, against 27.8 ps for the detector, pump and buffer together, while the row's 20 samples at ss give 39.4 ps. The row is met, so the pump was not changed. Four times the gate area of the steering switches and of the reference mirror would halve their terms and bring the sum of the groups to about 20 ps. With the loop's static phase read at its own lock the goal is met without them, so this was not done.

Static phase budget
   The specification's goal adds the loop's static phase on nominal devices to three sigmas of the pump's offset and holds the sum to 150 ps. The systematic part is set by the cell's zero-error charge over its small-error slope, which the ``pfdcp`` bench prints as ``offset_ps``. On the first drawing it read -68.1 ps at tt and -97.8 ps at ss and -40 C (-3.152 fC over 32.24 uA), which with three sigmas of the pump's offset leaves nothing under 150 ps at the slow, cold crossing. The budget gives 50 ps to the systematic part and 100 ps to three sigmas, so the project rows ``pfdcp_offset`` and ``pfdcp_offset_cold`` hold the offset within 50 ps at every corner and at ss and -40 C, and the sigma that the goal can carry is 33 ps, tighter than the 50 ps of the row ``pump_offset_sigma``. A positive zero-error charge raises vctrl, so the loop settles with fb ahead of ref by the offset.

Offset sigma split between the detector and the pump on the drawn cell
   The ``pump`` bench takes ``--mismatch detector`` or ``--mismatch pump``, which keeps the sample's draw on the devices of one block of the extracted cell and holds every other kit device at nominal (``mult=1e12``, which in this kit divides only the mismatch term). Sample by sample the two parts add to the offset with every device drawn, with a correlation of 0.998 to 0.999, so the split is sound. The runs below are the pump bench with 20 samples on the extracted cell (``signoff sim`` by hand, the part runs through copies of the configuration that differ only in the bench's command; the first drawing of the detector as in CI of ce51489).

   .. list-table::
      :header-rows: 1

      * - pump
        - devices with mismatch
        - sigma at tt (ps)
        - sigma at ss (ps)
        - sigma at ff (ps)
      * - units w=2 l=1 (n), w=6 l=1 (p), switches w=2
        - all
        - 67.3
        - 87.5
        - 50.3 (CI)
      * - 
        - detector alone
        - 41.7
        - 53.4
        - not run
      * - 
        - pump alone
        - 46.3
        - 60.3
        - not run
      * - units w=4 l=2 (n), w=12 l=2 (p), switches w=4, hold switches doubled (a763701)
        - all
        - 49.1
        - 66.3
        - 34.6
      * - 
        - detector alone
        - 36.8
        - 46.6
        - 27.3
      * - 
        - pump alone
        - 30.3
        - 41.8
        - 21.3

   On the first drawing the pump's part was the larger, mostly from the current units' bottom devices of 2 and 6 um\ :sup:`2`, which set each unit's current. Four times their area at the same W/L, with wider steering and hold switches, halved the pump's part in charge at tt (1.86 to 0.95 fC). The worst point moved from N = 16 to N = 12, where Icp is three quarters as large, so in picoseconds the pump's part fell by a third. The wider switches moved the pulse widths by under 1 ps, and the cell grew from 23,351 to 27,800 um\ :sup:`2`. After the resize the detector is the larger part at every corner, and the two are within the 12 % uncertainty of a 20-sample sigma of each other. The resized extraction has more devices in another order, so each device takes another draw for the same seed, and the detector's part moved from 41.7 to 36.8 ps at tt with no change to the detector. The cp rows still hold (``cp`` bench at tt, ss and ff).

   With the redrawn detector (27085b5) and the resized pump the sigma at ss fell to 31.2 ps. The loop designed again for the drawn cell's gain (c9cebb4) then took the units from 5 to 3.25 uA, and the sigma rose to 60.4 ps at ss while ff read 27.3 ps (``signoff sim`` by hand). The part of the offset charge that the detector's edges and the switches set does not scale with Icp, so in picoseconds it grows as Icp falls. At tt 2 of the 20 samples stopped with UP asserted at the start of the run, so that corner has no figure. Why the nodeset no longer holds those two draws was not found. The row and the static phase goal stay on the pending list, with the three drawings of the cell, the pump resize and this redrawing as their attempts. The units then went back to 5 uA with the filter's impedance scaled by 0.65 (see Loop designed again for the drawn cell's gain), and with the bench's lead-in (see Detector starting with DN asserted) the sigma over the 20 samples read 20.08, 31.47 and 13.83 ps at tt, ss and ff (``signoff sim signoff/aurtx.toml pump --corner X`` by hand on d7f0978, extracted cell). With the loop's static phase of -17.47, -15.19 and -7.73 ps from the loop bench of the same commit, the static phase goal comes to 17.47 + 3 x 31.47 = 111.9 ps against 150, and both left the pending list.

Detector starting with DN asserted
   The detector's flip-flops can settle either way at the operating point. In one of the group draws above DN started asserted, the off-side node sat near 1.6 V, and the buffer was still slewing it back 20 ns later, so that draw read 609 ps. The transient now guides up, upb, dn and dnb to their reset levels by a nodeset, and the bench fails when UP or DN starts asserted. The same draw then read 2.5 ps, and the 60 samples at tt, ss and ff were unchanged.

   On the drawn cell with the loop designed for its gain, 2 of the 20 samples at tt still started with UP asserted, since a nodeset only guides the operating point and those draws settled with a flip-flop set. The bench now runs a short lead-in first: one ref and fb edge pair reaches the detector with the pump on hold, as in the controller's preset, and the zero-error run starts from the levels that this edge leaves on every inner net of the detector, set by ``.ic``. The bench fails when UP or DN is still set at the end of the lead-in, at the start of the run or where a measured cycle begins. All 20 samples at tt then ran, with a sigma of 20.08 ps (``signoff sim signoff/aurtx.toml pump --corner tt`` by hand, extracted cell, 5 uA units).

Offset moved by the detector's output wiring
   The benches now simulate the pfdcp cell wherever the detector drives the pump, and its schematic carries no wiring on up, upb, dn and dnb, where 5 fF estimates stood before. The nominal offset at tt then moved from -8.3 to -15.9 ps and the pulse widths by under 1.3 ps, while the sigma over the 20 samples went from 29.5 to 29.3 ps (``pump`` bench, schematic, ``signoff sim`` at tt by hand). The same deck with the four 5 fF loads put back read -8.3 ps again, so the shift comes from those loads alone. The offset is therefore sensitive to the wiring of the detector's outputs, which the extracted cell will carry. The ``loop`` bench at tt moved with it, static phase from 16.78 to 20.51 ps, lock wander from 1.75 to 0.91 ps and model agreement from 2.3 to 1.5 %, while the ``model`` bench read the same phase margin, bandwidths and jitter and the ``gate`` bench the same shortest phase as before (schematic, ``signoff sim`` at tt by hand, before and after the cell).

Transfer of the detector and pump
   The ``pfdcp`` bench drives the pfdcp cell through its pins as the ``pfd`` bench drives the detector, with ref through its 200 Ohm source and fb from a copy of the divider's output stage, and loads it with the filter. It holds each error of 0, ±20, 30, 40, 50, 70, 100, 150, 200, 300, 500, 700 and 1000 ps for four reference cycles in one transient, each size with both signs in turn, so C1 moves by at most 12 mV from its start (8.2 mV at ss and -40 C on the extracted cell). The charge into the filter is integrated over each of the last two cycles of a point (the first drawing needed two settling cycles at ff, where one left 2 % between the measured cycles), which must agree within 0.02 fC and 2 % of Icp times the error, and the error is read at the cell's pins. Icp is the mean of the cell's source and sink currents at the same point, each read at the end of a long hold with one output on. The point is N = 12 at 0.6 V, the worst of six points tried at ss and -40 C with the sign-off's headers (runs by hand, schematic). It read 18.18 % there, and 11.91 and 11.96 % at N = 12 and 0.875 and 1.15 V, and 15.89, 12.08 and 13.29 % at N = 16 and 0.6, 0.875 and 1.15 V. ``signoff sim`` reads on the schematic, with one settling cycle before the two measured (``signoff/pfdcp.toml`` at ss and tt, ``signoff/aurtx.toml`` at ff, where both run the same cell at -40 C):

   .. list-table::
      :header-rows: 1

      * - corner
        - gain error (%)
        - worst error (ps)
        - monotonic
        - zero-error charge (fC)
        - Icp (uA)
      * - ss, -40 C
        - 18.18
        - -20
        - 1
        - -0.159
        - 25.79
      * - ss, 125 C
        - 10.96
        - -20
        - 1
        - 0.192
        - 23.92
      * - tt, -40 C
        - 10.71
        - 20
        - 1
        - -0.275
        - 30.57
      * - tt, 27 C
        - 9.17
        - 1000
        - 1
        - -0.046
        - 29.84
      * - ff, -40 C
        - 11.20
        - -50
        - 1
        - -0.390
        - 37.19

   On the extracted cell the same bench reads 31.92 % at ss and -40 C (worst at -100 ps), 27.52 % at tt and -40 C, 29.94 % at tt and 45.49 % at ff (worst at -300 ps), monotonic at each, with zero-error charges of -3.28, -3.05, -2.62 and -3.17 fC (``signoff sim signoff/pfdcp.toml pfdcp`` by hand on a6a0ccb, extracted). Between 20 and 1000 ps the extracted transfer's gain is about 0.89 of Icp at the largest errors and up to 1.3 near -100 to -150 ps, where the drawn detector's pulses of 600 to 800 ps and its unequal up and dn paths shape the charge. The row stands on the pending list with the note on the wider pulses below.

   At ss and -40 C, where the specification states the row, the charge with fb 20 ps ahead falls 18 % short of Icp times the error. The point is the worst at that corner only. At ff and -40 C the same bench at N = 16 and 0.875 V read 16.27 %, with the charge 16 % high with fb 50 ps ahead, on the side that the note on the detector's gain at ff describes. The bench took 2.3 to 2.8 minutes of CPU a run.

Held pump currents read too early
   Icp was first read 10 to 18 ns after a lone ref or fb edge, where the currents were still moving by 1 to 2 %. With one output held on, the idle side's whole current runs into the off-side node, which the buffer cannot hold, so that node runs to a rail (0.04 V with UP on and 1.72 V with DN on at tt and -40 C) and the currents recover over hundreds of nanoseconds. An operating point with the outputs guided up by a nodeset settled with both outputs low, so it could not stand in. The bench now holds each output for about 500 ns, 1 us for UP because at ss and 125 C the source current settles only after some 700 ns, and reads the last 150 ns, whose two halves must agree within 0.1 %.

Charge at small errors moved with the step limit
   With ngspice's default truncation tolerance the transfer at tt and -40 C read a gain error of 16.2 % with a 20 ps step limit and 4.9 % with 10 ps, and with 50 ps the pin errors were up to 5 ps off their settings. With ``trtol=1`` the step limits of 100, 50 and 20 ps read 6.8, 6.7 and 6.3 %, and the pin errors stayed within 0.5 ps (runs by hand without the sign-off's compatibility mode, schematic). The bench runs at 100 ps with ``trtol=1``.

Pump bench read after one settling cycle with no repeat
   Each mismatch sample of the ``pump`` bench reads its zero-error charge on the cycle after a single settling cycle, and nothing showed that one cycle was enough (design review, Review of the redrawn detector and the loop designed again, minor points). The nominal run now reads two cycles after the settling cycle, and the project row ``pump_offset_repeat`` holds the second cycle's offset within 1 ps of the first's at tt, ss and ff. At tt the two stood 0.057 ps apart (``signoff sim signoff/aurtx.toml pump --corner tt --samples 0``, extracted pfdcp). The samples keep their single measured cycle, since a second one would add about 55 s of processor time to each of the 60 samples of a sign-off.

Trim of the pump unit current
-----------------------------

The pump unit current now comes from a 5-bit trim in ``iref``, iunit = 5 uA x (8 + t) / 16 for codes t = 0 to 31. The 10 uA master and the four I_fix units are unchanged. The single w=4 l=4 output unit is replaced by a fixed part and five binary bits, all built from one quarter unit, an lvt pmos of w=2 l=8 at 1.25 uA on the master's gate line. The fixed part is two quarter units, trim4 four and trim3 two in parallel, trim2 one, and trim1 and trim0 two and four quarter units in series. Each bit is switched at its gates, with a transmission gate from the mirror line and a pmos that parks the gates at vdd, so no switch sits in the current path and the output keeps the mirror's compliance. The pump mirrors iunit through its own self-cascode reference, so the trim scales every pump unit at once and leaves nsel's N units as they were.

A first draft used a quarter unit of w=1 l=4. Its narrow width gave 5.45 uA at code 8 at tt, 9 % above the unit it replaced (4.996 uA from the drawn w=4 l=4 device), so the quarter unit keeps a width of 2 um and takes its ratio from length. At w=2 l=8 code 8 reads 4.93 uA at tt. The series stacks give a little less than their share through body effect, which sets the largest step error below.

The iref bench measures iunit at every code into its diode load (``trim_deck``):

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (uA)
     - code 8 (uA)
     - code 31 (uA)
     - code 31 / code 0
     - largest step error (LSB)
     - monotonic
   * - tt
     - 2.466
     - 4.929
     - 11.970
     - 4.854
     - 0.114
     - yes
   * - ss
     - 1.936
     - 3.870
     - 9.389
     - 4.849
     - 0.142
     - yes
   * - ff
     - 3.144
     - 6.285
     - 15.266
     - 4.856
     - 0.108
     - yes

The ideal ratio is 39/8 = 4.875. The project rows ``iref_trim_monotonic``, ``iref_trim_ratio`` (4.63 to 5.12) and ``iref_trim_step`` (at most 0.5 LSB) hold these figures.

The pump at the ends of the trim
   The cp bench at tt with the trim at code 0 and at code 31 (``benches.cp --trim``, run on the tt header and netlist of the signoff run) reads the up/down mismatch at N = 12 and 16 as 0.714 % over 0.6 to 1.15 V and 0.790 % over 0.45 to 1.3 V at code 0, and 0.967 % and 1.210 % at code 31, against 0.814 % and 0.912 % at code 8. The pump at nsel 2 carries 19.7 uA at code 0 and 94.9 uA at code 31.

   At code 31 the off-side buffer's offset at 1.3 V reads -12.24 mV and misses the ``buffer_offset_high`` row of 10 mV, against -5.03 mV at code 8. The buffer carries the pump's own Iup - Idn while both currents are steered to the off side, and that difference grows with the pump current. The ratio of the offsets, 2.43, is the ratio of the pump currents, 94.9 over 39.3 uA. The pump's cell was not changed. The code matters only where the calibration chooses it, so the offset should be read at the highest code that the calibration reaches at each corner once the committed fits hold the trim table.

Filter at C1/24
---------------

C1 is 24 units of one MIM device, and C2 with the loads on vctrl makes C1/24 (the last note of this section). R1 and C1 were derived with the project's loop analysis, ``model.rows.search_points`` on the committed tt fit with r1, c1 and c2 replaced and the pump at trim code 8. The zero stays at 0.30 MHz, so C1 = 1 / (2 pi R1 0.3 MHz). With C2 at C1/24 the pole lies 25 times above the zero, at 7.5 MHz, and the margin peaks where the crossover is 5 times the zero, near 1.5 MHz. At a fixed code the search points spread by Kvco over N, so R1 was set where the geometric centre of their bandwidths is 1.5 MHz:

.. list-table::
   :header-rows: 1

   * - R1 (kOhm)
     - C1 (pF)
     - search points' bandwidth (MHz)
     - least margin (deg)
   * - 8.00
     - 66.3
     - 1.075 to 1.590
     - 61.6
   * - 9.00
     - 58.9
     - 1.198 to 1.773
     - 60.7
   * - 9.31 (drawn)
     - 57.0
     - 1.237 to 1.830
     - 60.4
   * - 10.0
     - 53.1
     - 1.321 to 1.954
     - 59.6
   * - 11.0
     - 48.2
     - 1.443 to 2.133
     - 58.4

The drawn values are:

.. list-table::
   :header-rows: 1

   * - element
     - device
     - value at typical
   * - R1
     - res_high_po, w=1.41 l=39.28
     - 9.31 kOhm
   * - C1
     - 24 units of cap_mim_m3_1, w=34.3 l=34.3
     - 57.0 pF
   * - C2
     - cap_mim_m3_1, w=33.3 l=33.3
     - 2.24 pF

The four search points at tt are N = 12 in band 7 (1.237 MHz, 62.5 deg), N = 14 in band 5 (1.446 MHz, 62.2 deg), and N = 16 in bands 3 (1.830 MHz, 60.4 deg) and 4 (1.446 MHz, 62.2 deg). The calibration brings these together, so the centre at code 8 is the figure that sets R1.

Second preset level
-------------------

The preset divider has a third resistor, with a tap at 0.30 VDD below the 0.486 VDD tap, and a pass nmos from each tap to the C1 node. Level selects the pass device through two nor gates of the inverted preset and level, so only one tap passes while preset is high and neither passes between presets. The divider stays switched at both ends, so it draws its 286 uA only during preset, and between presets both taps are pulled to vdd through the parked divider, so each pass device has its gate at vss and its drain at vdd. The lower pass device is half the width of the upper, since its gate overdrive is about twice as large at the lower tap.

.. list-table::
   :header-rows: 1

   * - corner
     - preset at level low (V)
     - preset at level high (V)
     - settling to 5 mV, level low (ns)
     - settling to 5 mV, level high (ns)
   * - tt
     - 0.8748 (0.4860 VDD)
     - 0.5397 (0.2999 VDD)
     - 552
     - 412
   * - tt, 1.71 V, 125 C
     - 0.8305
     - 0.5143
     - 587
     - 444
   * - ss (1.71 V, 125 C)
     - 0.8302 (0.4855 VDD)
     - 0.5141 (0.3006 VDD)
     - 759
     - 563
   * - ff (1.89 V, -40 C)
     - 0.9184 (0.4859 VDD)
     - 0.5643 (0.2986 VDD)
     - 391
     - 297
   * - ff, 1.71 V, 125 C
     - 0.8319
     - 0.5156
     - 450
     - 345

The settling times are from an empty C1 in the cp bench (signoff sim, schematic, each corner with its crossing) and stay within the ``lpf_preset_settling`` row of 1000 ns as C1 grows from 51.0 to 57.0 pF.

Fitted C1/C2 with the loads on vctrl
------------------------------------

The characterisation's filter run now drives vctrl with the 30 fF wire, the idle pump (the cp cell at nsel 2 with its references) and the ring's input (the vco cell in band 0) on it, as the review asked. At tt this fits R1 = 9.34 kOhm, C1 = 56.98 pF and C2 = 2.508 pF, so C1/C2 = 22.72 and misses the ``filter_c_ratio`` row of 23 to 25. The drawn C2 is 2.374 pF. The other 134 fF are the wire and the gates and junctions of the pump's output switches and the ring's input follower, which sit on vctrl in parallel with C2 and so count as C2 in the loop.

The same decks at ss and ff, on the signoff headers of those corners, fit the loads as 139 fF and 126 fF:

.. list-table::
   :header-rows: 1

   * - corner
     - R1 (kOhm)
     - C1 (pF)
     - C2 (pF)
     - C1/C2
     - C2 drawn (pF)
   * - tt
     - 9.34
     - 56.98
     - 2.508
     - 22.72
     - 2.374
   * - ss (1.71 V, 125 C)
     - 11.18
     - 63.88
     - 2.801
     - 22.81
     - 2.662
   * - ff (1.89 V, -40 C)
     - 7.80
     - 50.43
     - 2.227
     - 22.64
     - 2.101

C2 is therefore drawn smaller by the load, so that C2 and the loads together make C1/24. At tt that is 2.240 pF, one cap_mim_m3_1 of w=33.3 l=33.3. The loop analysis above ran with one C1 unit as C2 and was not run again for this note. The filter and trim decks of this note ran alone at each corner on the schematic blocks; the fitted ratio with the smaller C2 is the ``filter_c_ratio`` row's figure in the sign-off.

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

   The keeper did not survive the design review. The MIM still coupled about 90 % of the ring swing onto the open node, which then rode above VDD at ss and ff. Each capacitor now hangs from its ring node through a transmission gate, so an open capacitor follows no swing, and the ``vco`` bench holds the largest excursion beyond a rail to 200 mV (row ``vco_excursion``).

Tuning range against gain
   The ring's frequency rises only as about current to the power 0.6 near 1 GHz, because much of each stage's delay is the inverter's own. Reaching a tuning ratio near 1.4 needed the I_fix share to fall to 21 to 43 %, and Kvco/f then spans 0.23 to 0.75 /V within a band at tt. Shorter and longer inverters, low-threshold inverters, starve ratios of 0.5 to 3 and wider starve devices were tried first, with no figures kept. The attempts below were each run with the ``vco`` bench and recorded.

Kvco/f and the band step against the plan's budgets
   Kvco/f is the product of the ring's local exponent, alpha = d ln f / d ln I, and the converter's beta = d ln I / d vctrl, with I the master current that the starve devices copy. Over the window's ends (0.375 to 0.475 V and 1.275 to 1.375 V) alpha falls with current at every corner, from 0.546 to 0.367 in band 0 and from 0.648 to 0.456 in band 15 at tt, from 0.461 to 0.298 and 0.566 to 0.374 at ss, and from 0.580 to 0.421 and 0.674 to 0.524 at ff. Half or more of each stage's delay is not set by the starve current. The converter gives 84 to 200 uA over the window at tt, with beta falling from 1.24 to 0.59 /V, and at ss the top of the window is compressed where the follower runs out of drain headroom at 1.71 V. Inside one band this gives a ratio of largest to smallest Kvco/f of 1.49 times 2.10, or 3.13, as the bench reads (0.675 against 0.216 /V in band 0 at tt), against the budget's 0.53/0.32 = 1.66. No affine converter can meet the budget. With I = I0 + (vctrl - V_GS)/R, beta is 1/(vctrl + v0), and holding alpha·beta inside 0.32 to 0.53 /V from 0.45 to 1.3 V needs v0 of at least 0.85 V and a flat alpha of at least 0.68, while the ring gives 0.30 to 0.68. A shaped converter can cancel alpha's fall inside one band, but not alpha's spread at the same vctrl across bands and corners, because beta at a given vctrl is shared by every band and is set by resistors. That spread is 0.374 (ss, band 0) to 0.618 (ff, band 15) near 0.9 V, a ratio of 1.65, and 1.76 at the top of the window, which alone fills the budget.

   For the band step, with the period in band k taken as T0·(1 + k·x) for a binary bank, the largest step is x, the smallest x/(1 + 14x) and the ratio of band 0 to band 15 is 1 + 15x. The plan's ratio of 2.4 needs x of at least 9.33 %, which leaves 0.17 points under 9.5 % while the largest step grows by 7 % from tt to ss. The rows themselves need less: the cover rows hold with the ratio of band 1 to band 14 at 1.70 or more, so x between about 7.2 % (5 % margin on each cover row) and 8.9 % at tt meets the step rows at every corner. Today x is 12.7 % at tt, so the bank's share of each stage's delay must fall to about 0.6 of today's, and the smallest MIM that the rules allow (1 by 1 um) with its switch sets the unit, which needs a heavier fixed stage or a unit smaller than a MIM.

   Each attempt was a change to ``blocks/vco.spice`` alone, run with ``signoff sim signoff/aurtx.toml vco --corner X`` by hand (schematic) on a branch of a31a005 that was not merged:

   .. list-table::
      :header-rows: 1

      * - attempt
        - corner
        - Kvco/f (/V)
        - band step (%)
        - cover (MHz)
        - power (mW)
      * - none
        - tt, ss, ff
        - 0.217 to 0.782, 0.141 to 0.641, 0.262 to 0.842
        - 5.18 to 12.67, 5.36 to 13.56, 4.92 to 12.13
        - 302 to 1255, 229 to 918, 420 to 1756
        - 1.03, 0.88, 1.76
      * - G1: a square-law branch beside the follower, a second I_fix copy and a 14 kOhm converter resistor
        - tt
        - 0.329 to 0.493
        - 5.21 to 13.32
        - 287 to 1163
        - 0.92
      * - G2: the affine converter with a 10 kOhm resistor, so I_fix is a larger share
        - tt
        - 0.256 to 0.629
        - 5.18 to 13.61
        - 257 to 1066
        - 1.03
      * - G3: G1 with inverters three times wider and starve devices 4.4 times the master
        - tt
        - 0.329 to 0.537
        - 3.79 to 6.33
        - 516 to 1450
        - 2.09
      * - S1: a 2 by 3 um fixed load on each stage, starve devices 3.5 times the master
        - tt
        - 0.122 to 0.582
        - 4.37 to 8.63
        - 411 to 1180
        - 1.10
      * - S2: inverters and fixed load 1.8 times larger, starve devices 2.75 times the master, bank unchanged
        - tt
        - 0.272 to 0.815
        - 4.45 to 8.37
        - 378 to 1301
        - 1.19
      * - S3: bit 0 as an nmos gate capacitor, bits 1 to 3 and their switches at 0.6 of their size, starve devices 1.75 times the master
        - tt
        - 0.240 to 0.804
        - 4.09 to 8.58
        - 400 to 1353
        - 1.18
      * - C: the G1 converter with the S2 ring, starve devices 3 times the master
        - tt, ss, ff
        - 0.342 to 0.521, 0.261 to 0.450, 0.362 to 0.568
        - 4.44 to 8.68, 4.68 to 9.46, 4.21 to 8.29
        - 391 to 1278, 299 to 963, 535 to 1737
        - 1.24, 0.99, 1.88

   Duty, excursion and the I_fix settling stayed within their rows in every attempt. Only C met the gain and step rows together at tt, and at ss and ff it misses Kvco/f (0.261 and 0.568 /V), a spread of 2.18 across the corners, as the analysis says. The model bench at tt (``signoff sim signoff/aurtx.toml model --corner tt`` by hand, model) read 14.31 ps of jitter with C, 11.97 ps of it from the converter, against 8.68 ps today, and that figure leaves out the noise of the two new branches, which the jitter bench's device groups do not name. The Kvco/f rows are therefore out of reach of a five-stage starved ring that must also reach 800 MHz at ss, where its unstarved top is 1061 MHz in band 0, and they stand on the pending list as such. G1, G2 and C are the three attempts that the rows name as out of reach, and each has a record with its diff under ``doc/attempts``. The band step rows are within reach with the S2 ring, at about 15 % more ring power and 0.4 ps more jitter at tt (9.04 ps, model). S2 also raises the largest Kvco/f, and the model at tt read the widest bandwidth at 2.75 MHz against 2.43 MHz today, so at ff, where the widest bandwidth is 2.95 MHz against the 3 MHz limit, it would need the loop to be designed again. It was not merged, and the step row stays on the pending list until the loop is designed for the drawn detector's transfer.

Bypass switch starved at the degenerated I_fix input
   With source resistors under the I_fix mirror its input sits near 1.0 V, so at ss the NMOS bypass had about 0.7 V of gate drive with its source high above its body and barely conducted. The filter had not settled when fast fell, and the ring was 1.7 % slow 4.5 us after power-up (``ifix_settling``, vco bench at ss). A PMOS in parallel, driven from an inverter on fast, makes the bypass a transmission gate, and the error is -0.036 % at ss.

Bypass still starved at the slow, cold crossing
   At ss, 1.71 V and -40 C with R and C high (crossing ``ss_cold``) the ring was 1.497 % slow 4.5 us after power-up. The bench's settling run, repeated by hand with the internal nodes saved, has nbias, the iref mirror and its amplifier at their final values within 0.5 us of pd falling, so the filter was the slow part. fixgate stood 28.8 mV below its settled 1.087 V when fast fell at 3 us. From there the filter's own time constant of 5.8 us left 22.2 mV at 4.5 us, which is the 1.5 %. At that level the bypass NMOS is off, and the PMOS, with its body on VDD, is close to its threshold at -40 C. With 10 mV across it at the settled point it measured 27 kOhm, against 7 to 8 kOhm at tt, ss and ff, and further from that point it passed only about 1.3 uA into the 10.9 pF capacitor.

   The PMOS now has an n-well of its own on ifix and twice the width, which gives 5.4 kOhm at the same point, and a transient of the filter with bias and iref (by hand) leaves fixgate 0.3 mV short at 3 us. The crossing reads 0.006 %, and tt, ss and ff read -0.006, -0.008 and 0.024 % against 0.041, -0.040 and -0.050 % before (vco bench, schematic). The same circuit with the PMOS's terminals in the other order read -0.025 % at ff, which shows the bench's own scatter. Of the bench's other figures only the band 15 frequency at tt and ff and the band 0 frequency at ss moved, by 0.1 MHz, the smallest band step at tt and ff, by 0.01 and 0.02 points, and the largest Kvco/f at ff, from 0.8476 to 0.847 /V. The filter's pole is unchanged at 26.9 kHz at the crossing and 42.2 kHz at ff (AC run by hand). The device is written with ifix, the terminal its well is tied to, as its source. With the terminals in the other order the sweep at ss once stopped in band 6 with a time step too small, which the note on the sweep's staircase below traces to the vctrl source, not to this device.

Sweep levels too short for the slowest band
   At the slow, cold crossing the ``vco`` bench stopped, because band 15 runs near 174 MHz at 0.375 V and its 9 ns window after settling held only one rising edge. Each vctrl level is now held for 20 ns, which leaves 15 ns after settling, two periods down to 133 MHz.

Sweep stopped at a staircase corner
   With the 20 ns levels the sweep stopped in band 6 at 47.9 ns with a time step of 2e-23 s at two crossings at 125 C (ff at 1.71 V, and ss with the kit's low resistors), on the corner of the pwl vctrl source where the second level ends. Moving every corner by 37 ps moved the stop with it, and a larger print step cured one crossing but not the other. The source is now a behavioural sum of tanh edges, which sets no breakpoints. In band 6 at ff with the high resistors, where both run, it reads the pwl source's frequencies to within 0.002 % at every level (runs by hand).

Bench time on the sign-off's critical path
   The ``vco`` bench ran its 16 band sweeps in one ngspice run and the 4.5 us settling run after them, so at ss and -40 C it ended the sign-off's spec stage. Every step of the sweep sits at its step limit, and the settling run alone takes about a third of the processor time. The bench now starts its 19 runs side by side, at most four at once with one thread each and the settling run first, and every run uses the KLU solver. On a machine shared with other benches (load 8 to 11 on 8 cores), ``signoff sim signoff/aurtx.toml vco --corner tt`` on the schematic took 2640 s with the runs one after another on fd5f135, and 1060 s from start to end with 2470 s of processor time side by side. At ss and -40 C (``--corner ss --at temp=-40``) it took 634 s from start to end, with 1805 s of processor time and 587 s in the settling run, which now sets the bench's time. Every figure was the same to its printed digit at tt and against the crossings record at ss_cold, except ``ifix_error_pct``, which moved from -0.006 to -0.030 % at tt and from 0.006 to -0.011 % at ss and -40 C. In the fixed current runs the truncation error control sets the steps, not the step limit (the settled run at tt takes back 176 of its 1683 steps), and the solver's rounding alone changes its choice of steps. The settled run moved by 0.003 % at tt.

Dividers and output gate
------------------------

First divider edge one cycle late
   The first divider bench released reset right at a ring rising edge, which was missed, and read 8 cycles to the first fb edge. fb rises on the seventh ring rising edge that comes more than about 50 ps after reset falls (35 ps at ss). The bench now releases reset a quarter period after an edge.

Gate reset stored a one in the synchroniser
   Both flip-flops of the ``clkout`` synchroniser cleared their masters with the same NOR as their slaves, so the master held a one while its slave was held at zero, and a reset released while the ring clock was high opened the gate for one to two cycles with clk_en low (8 of 16 release phases at tt). Each master is now a NAND on the reset's complement, and the same sweep keeps the gate closed at every phase.

Reset reaching the gate latch as it closed
   The reset also cleared the second slave directly, so its change reached the gate latch at any phase of the ring clock. With the reset raised at 25 phases of an 800 MHz clock at tt one high phase was cut to 5.1 % of the period. The second slave no longer has a clear, and the same sweep reads 47.6 % at its worst.

Synchroniser powering up set
   Without a clear of its own, the second slave of the ``clkout`` synchroniser kept its power-up state for as long as the ring was stopped low in reset. In the ``powerup`` run of the ``div`` bench (supply ramped from 0 in 1 us with rst asserted and clk_en low, ring started 20 ns later) it came up set at tt and ss, the gate latch passed it, and clk_out rose to 101.6 % of VDD on the ring's first high phase. At ff it came up clear.

   A timer now clears that slave when rst is high and the ring clock has stayed low for several nanoseconds. It is a 50 kOhm poly resistor and a 0.2 pF MIM capacitor, and with rst raised on a stopped ring it fired after 10.5, 16.0 and 7.2 ns at tt, ss and ff (short transient, run by hand). A running ring empties the timer in every high phase, so the clear never acts near a clock edge. With a 200 MHz ring and rst held high the timer node peaked at 0.26, 0.19 and 0.36 V, well below its inverter's threshold. The ``powerup`` run now keeps clk_out below 2.7 % of VDD at every corner, and fb counts its modulus from the release. The ``gate`` bench reads min_phase_pct of 47.38, 47.34 and 47.32 % at tt, ss and ff with no edge through a closed gate (its phase sweep, run alone before the change, read 47.5, 47.3 and 47.2 %), and gate_min_phase_pct of the ``div`` bench moved from 49.39 to 49.32 % at tt. The controller holds pd and rst for at least two reference cycles (40 ns) after its own reset input is released, which is longer than the timer needs. A ring stopped high in reset is not covered by the timer, because the gate latch is then closed and could hold a power-up one. A power-up run with the ring stopped high (tt, run by hand) found the latch clear and clk_out below 2 % of VDD, but nothing in the design sets that state.

Counter reset stored a one in every flop
   The ``divm`` flip-flops cleared their masters with the same NOR as their slaves, as the ``clkout`` synchroniser once did. div2's second stage is dynamic, so a ring stopped high in reset can leave div2's output high, which holds the counter's slaves open. In the ``held`` run of the ``div`` bench (ring stopped high, div2's dynamic node starting low, rst released before the ring starts) div2's output sat at 1.23 V, rst falling loaded a one into all four flops, and fb rose 0.26 ns after the release, before any ring edge (tt). Each master is now a NAND on the reset's complement. In the same run fb first rises on the eighth ring edge after the ring starts. fb_delay_ps fell by 2 ps at tt and the other figures of the bench held within 0.1 %.

Counter reset one clock before fb rises
   The counter's reset state was q0 to q3 all low, so fb first rose on the fourth counter clock, the seventh ring edge after the release. The loop is released in phase only if that first edge follows the reference edge that the detector already holds by no more than the divider's delay (see Loop released at an arbitrary phase). Flops 0 to 2 now set in reset: each master is a NOR with rst and each slave a NAND on the reset's complement, so a slave held open by a stopped counter clock still agrees with its master, as the note above requires. Flop 3 still clears. The state 1110 lies in every modulus's count one clock before q3 rises, so fb first rises on the first counter clock after the release. In the ``div`` bench fb first rose on the first ring edge after the release at tt, ss and ff, and in the ``held`` run, where the ring's first edge takes div2's output low, on the second; every modulus, speed, power-up and recovery row held, and fb_delay_ps read 621.31, 831.11 and 484.17 ps (``signoff sim signoff/aurtx.toml div --corner X`` by hand, schematic).

Buffer amplifier
----------------

Offset of 9 mV at the ends of the range
   The bottom mirror of the folded cascode was in triode and the top sources at their saturation voltage at 0.45 and 1.3 V. Weaker cascode-bias diodes, wider cascodes and 8 um PMOS units bring the offset within 3.3 mV at every corner.

Phase margin of 40 degrees at 0.1 pF
   The mirror and folding poles sat too low. A shorter, smaller mirror and shorter cascodes raised the margin to about 63 degrees at 0.1 pF and 75 to 84 degrees at 0.2 pF (AC loop gain on an earlier bias).

Offset past 10 mV at the hot crossings at low supply
   At the crossings of 1.71 V and 125 C with the kit's low resistors (ff and ss), the ``cp`` bench read the buffer's offset at 1.3 V as -10.06 and -10.78 mV, against -6.4 mV at the sign-off's ss corner, whose resistors are high (``make crossings``, schematic). The amplifier's bias rises with low resistance and heat (its n tail carried 15.3 uA against 10 uA nominal), and the output cascode xmpc2 then had 72 mV across it where it needs about 225 mV, while the top sources kept 0.34 V and need about 0.21 V. The offset at 1.3 V has two parts of about the same size: the amplifier's own, which rose to -5.4 mV as its loop gain fell to about 27 dB, and the pump's Iup - Idn of about 0.6 uA through the n pair's transconductance. An operating point with pcas from an ideal source at its best value still left -9.3 mV at ss with low resistors, even with cascodes twice as wide, and took headroom from the top sources at -40 C.

   .. list-table::
      :header-rows: 1

      * - change
        - offset at 0.45 / 1.3 V (mV), tt
        - ss
        - ff
        - ss, -40 C
        - ff, 1.71 V, 125 C
        - ss, 125 C, low R and C
      * - none
        - 1.2 / -5.3
        - 2.3 / -6.4
        - 0.9 / -5.3
        - -3.07 / -8.80
        - 2.48 / -10.06
        - 3.67 / -10.78
      * - cascodes xmpc1 and xmpc2 from 16 to 32 um, pcas diode xmpcb from 1 to 1.75 um
        - 1.41 / -5.58
        - 2.47 / -5.99
        - 1.08 / -5.58
        - -2.84 / -9.27
        - 2.60 / -8.26
        - 3.89 / -9.35
      * - the same and the n input pair from 4 to 6 um (kept)
        - 1.31 / -5.09
        - 2.28 / -5.48
        - 1.02 / -5.15
        - -2.77 / -8.52
        - 2.39 / -7.55
        - 3.62 / -8.40

   Each figure comes from ``signoff sim`` of the ``cp`` bench at that corner or crossing, run by hand on the schematic. The first change alone left under 1 mV of margin at two crossings, and the wider n pair, which sets the offset from the pump's current above 1 V, leaves at least 1.5 mV everywhere. Over tt and the three crossings the buffer's phase margin at unity gain into 0.1 pF fell from between 62.4 and 64.6 degrees to between 57.7 and 60.0 degrees (AC loop gain by hand, input at 0.875 V), and at 2 pF, near the off-side node's real load, it stays near 88 degrees. The drawn cell grew by 2 um in height, its DRC and LVS still pass (``signoff run signoff/pfdcp.toml --only drc,lvs``), and the other ``cp`` rows moved by under 0.02 %. The pump's offset sigma over its 20 samples, which the drawn detector already puts above its limit, moved from 62.4, 81.5 and 44.8 ps at tt, ss and ff before the change (CI run of 3637c42 at tt, ``signoff sim`` by hand at ss and ff) to 67.3, 87.5 and 50.3 ps (CI run of ce51489, extracted pfdcp), and the cause of that rise was not isolated. The project's row ``buffer_offset_high_hot_low`` now holds the offset at ff, 1.71 V and 125 C, where it reads -7.55 mV. The ss crossing with low resistors cannot be set by the sign-off's corner parameters, so it stays in the crossings record.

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

Static phase read during pull-in
   The loop bench's transistor run read a static phase of 58.5 ps at tt and 89.7 ps at ss in its first hand runs, and 58.4, 88.5 and 104.3 ps at tt, ss and ff in later hand runs whose decks are used below. That is far above the detector and pump's own nominal offset. The run starts from the lock voltage of the settling run, which holds the fitted ring, and the transistor ring needs 1.5 mV (tt), 3.1 mV (ss) and 3.2 mV (ff) more than that to run at 800 MHz. The ten cycles before the step therefore fall in the loop's pull-in, and at ss the error climbs from 7 ps at release to 110 ps at the step. The same decks were rerun by hand with zero-volt ammeters in the pump's, the filter's and the ring's vctrl pins. Over those ten cycles the pump delivered up to 2.1 (tt), 3.7 (ss) and 5.3 fC (ff) a cycle, and C1 was still rising by up to 0.06, 0.09 and 0.17 mV a cycle. The ring's vctrl input took under 0.03 fC a cycle, and the filter's leakage was too small to read, so the pump's charge alone sets the lock. The error at which the pump's charge per cycle crosses zero was fitted over the 25 to 35 cycles of each run within 200 ps of zero error, with the ring's charge taken off.

   The loop was then started by hand at the transistor ring's own lock voltage, found from the fb period against the cycle's mean vctrl in the same runs, with the reference leading by the zero-charge phase. The error settled within 10 to 14 cycles and was read over the last ten of 22 cycles. At ss two starts 0.4 mV apart bracket the zero-charge phase and still drift slowly towards it, and the ff run carries the divider's numerical jitter at a 25 ps step.

   .. list-table::
      :header-rows: 1

      * - corner
        - bench reading (ps)
        - start below lock (mV)
        - zero-charge phase (ps)
        - from lock (ps)
        - pump deck at the lock voltage (ps)
        - goal with three pump sigmas (ps)
      * - tt
        - 58.4
        - 1.5
        - 18.9
        - 17.9 (0.7036 V)
        - 13.6
        - 107.4
      * - ss
        - 88.5
        - 3.1
        - 4.5
        - -10.2 (0.8072 V), 11.1 (0.8068 V)
        - 0.7
        - 129.3
      * - ff
        - 104.3
        - 3.2
        - 19.5
        - 12.9 (0.8822 V)
        - 9.7
        - 83.7

   The pump deck column is the pump bench's zero-error run on nominal devices at the loop's lock voltage and N = 16, read as the loop's error. There DN is 6.1 ps wider than UP at tt and 4.4 ps at ff, and the offset is 8.3 ps at 1.15 V against 13.6 ps at 0.70 V at tt. The rest of the loop's figure is 4 to 10 ps, and about 2 ps of it at tt and 5 ps at ff is the loop's 25 ps time step. At a 10 ps limit the zero-charge phase of the same decks is 16.9 ps at tt and 14.5 ps at ff, 3 to 5 ps above the pump deck, which itself moves by 1 ps between a 20 and a 5 ps step. The time step also moves the transistor ring's lock voltage, to 0.6990 V at tt and 0.8785 V at ff at a 10 ps limit, 4.7 and 3.7 mV below the 25 ps figures. A run from 0.7036 V at tt with a 10 ps limit pulled in to -155 ps, so the start voltage has to be found at the run's own step. The goal column takes the larger of the zero-charge phase and the run from lock, plus three times the pump sigma (29.5, 39.4 and 21.4 ps). No block was changed. The loop bench's own figure is right only once its run starts at the transistor ring's lock and at the zero-charge phase, or reads the error after the pull-in has ended.

The transistor run read a pull-in transient
   The loop bench's transistor run started beside the settling run, at the fit's lock voltage and the model's static phase, and ``loop_static_phase`` averaged its first ten cycles after release. Over those cycles the error moved from -43.4 to -19.8 ps at tt, -74.0 to -29.9 ps at ss and -34.8 to -7.9 ps at ff (loop bench, CI run of 21f689e), so the row and the static phase goal read a transient (design review, Review of the redrawn detector and the loop designed again, F4). The static phase is now the mean of the last ten cycles before the phase step, taken only once those ten hold within 2 ps peak to peak, and a run whose ten cycles spread wider fails the bench. The step now comes at cycle 16 instead of 12, which leaves six cycles for the start. The start state went through the versions of the next three notes.

Settling state carried to the fitted ring's frequency
   The first version moved the settling run's vctrl and C1 node along the fit's ring gain by the vctrl at which the transistor ring runs as fast as the fitted curve reads at the settling run's mean vctrl. At tt the settling run locked at 0.8867 V, where the fitted curve reads 244 ppm above 800 MHz (the fit's own lock is 0.8861 V), so the transistor run started at 0.8897 V, about 0.5 mV and 216 ppm above the transistor ring's lock. Its error ran from -7.6 ps through -29.6 ps at cycle 5 to -39.8 ps at cycle 10 and then crept back by 0.13 ps a cycle, and the bench failed on a spread of 4.92 ps over the ten cycles before the step (loop bench at tt on the committed blocks, trim code 8). The locked ring's mean frequency is N times the reference whatever the fitted curve reads at its mean vctrl, so both filter nodes now move by the vctrl at which the held transistor ring runs at N times the reference, and the held ring's fb edges are stretched to that frequency about its first ring edge.

   A creep of 0.13 ps a cycle stays inside 2 ps over ten cycles while the loop is still 20 ps or more from its static phase, so the rule alone cannot tell a slow return from a settled loop. The start state has to be right for the figure to mean anything.

The transistor loop does not hold the settling run's static phase
   With the start state moved to the transistor ring's own lock (0.8891 V, the held ring 18 ppm off 800 MHz), the transistor run at tt still did not settle before the step at cycle 16. Its error went -7.6, -10.8, -12.3 ps over the first three cycles, held between -11.3 and -12.7 ps for seven, and then fell to -22.3 ps by cycle 15, a spread of 10.72 ps over the last ten (loop bench at tt on the committed blocks, trim code 8). Over the same cycles the C1 node rose steadily from 889.19 to 889.38 mV, so the pump delivered net charge every cycle and the loop was still moving towards a static phase of its own. The settling run drives fb from the fitted behavioural divider and locks at -4.12 ps, while the transistor loop drives fb from the ``divm`` output stage, whose edge sets a different zero of the detector's transfer (design review, F3). Carrying the settling run's state over therefore starts the transistor loop 15 ps or more from its own static phase, and the integral path takes several hundred nanoseconds to remove that. The fix still open is to settle with the loop's own fb driver, that is with ``divm`` on transistors in the settling run, or to start from the model's static phase once the model's transfer is characterised with that driver.

Transistor run started at the model's static phase
   With the detector's transfer characterised with the ``divm`` stage driving fb at each N's lock voltage, the model's static phase is the transistor loop's own to within a few picoseconds at tt, and the transistor run now starts from it. It runs beside the settling run again, at the vctrl where the held transistor ring runs at N times the reference (found from the held ring at the fit's lock and one move along the fit's gain), with both filter nodes there, and at the model's static phase at the calibrated trim. At tt (N = 16, band 4, trim code 6) the model settled at -16.02 ps. The transistor error ran -20.7, -24.9 and -23.4 ps over the first three cycles and stood within 1.47 ps from cycle 5, so ``loop_static_phase`` read -18.03 ps settled and ``model_static_phase`` 2.01 ps. The settling run took 922 s of processor time, the held ring 79 s and the transistor run 572 s, 2190 s for the bench (``signoff sim signoff/aurtx.toml loop --corner tt``, schematic with the extracted pfdcp cell, on the working tree that became f2d5c8d). The settling run with the fitted divider still settles at its own -2.71 ps, and it serves the cycle-slip, lock and start-error rows only.

   At ss (N = 16, band 1, code 10) the model settled at -44.60 ps. The transistor error ran from -49.3 to -52.9 ps over the first three cycles, then rose to -34.2 ps and held within 0.3 ps from cycle 10, so the last ten cycles spread 2.89 ps and the model stood 10.1 ps from the transistor loop. At ff (N = 16, band 8) the model settled at -11.01 ps and the transistor error wandered between -4.5 and -21.3 ps over the 16 cycles, 8.34 ps over the last ten, with no trend. The ss run would settle with a few more cycles, or with a model closer to the transistors at ss; the wander at ff was not traced. Both runs were made on their own on the working tree that became f2d5c8d. A run that has not settled first failed the whole bench, so that every loop row at that corner went unmeasured. The bench now prints the mean of the ten cycles whatever their spread, and the project row ``loop_static_settled`` holds the spread within 2 ps, so it is that row which fails, and it stands on the pending list with ``model_static_phase`` at ss.

Step at cycle 24 and a 10 ps limit in the closed runs
   The ss and ff runs were made again on the committed fits of ``make fits`` (trim code 10 at ss and 5 at ff, N = 16), with the phase step at cycle 24 instead of 16 (``signoff sim`` of the loop bench with the fit read from the committed file, run by hand on the working tree of this change, schematic with the extracted pfdcp cell). At ss with a 25 ps limit the error ran -45.18, -47.29 and -46.29 ps over the first three cycles, rose to -34.12 ps by cycle 8 and then held within 0.16 ps from cycle 5 of the last ten, so ``loop_static_phase`` read -34.32 ps settled; the model settled at -44.64 ps, 10.32 ps away, against the 10 ps of ``model_static_phase``. At ff with a 25 ps limit the last ten cycles spread 6.08 ps between -5.69 and -11.77 ps with no trend, the divider's numerical jitter of the note above. With a 10 ps limit the same ff run fell smoothly from -19.58 ps to -6.22 ps and held within 1.03 ps from cycle 9, reading -6.51 ps against the model's -11.01 ps, 4.49 ps apart. The 10 ps run took 1009 s of processor time for the closed run and 156 s for the held ring, against 642 and 99 s at 25 ps, and the bench 1181 s of wall time against 757 s without its characterisation. The loop bench now steps at cycle 24 and runs its held ring and its closed run at 10 ps; the settling run keeps 100 ps. At ss the model still stands 10.32 ps from the transistor loop, and ``model_static_phase`` stays on the pending list there; its attempts are the start state moved to the fitted ring's frequency, the settling run's state carried over, the transfer characterised with the ``divm`` stage at each N's lock voltage and the start at the model's static phase (the notes above).

The static phase moves with the time step
   In the CI run of 09f0e09, with the closed runs at 10 ps, the loop bench read (schematic with the extracted pfdcp cell):

   .. list-table::
      :header-rows: 1

      * - corner
        - last ten cycles before the step (ps)
        - spread (ps)
        - ``loop_static_phase`` (ps)
        - model (ps)
        - ``model_static_phase`` (ps)
      * - tt (band 4, code 6)
        - -18.10 falling steadily to -22.21
        - 3.64
        - -20.32
        - -16.02
        - 4.30
      * - ss (band 1, code 10)
        - -25.11 to -26.77
        - 1.61
        - -26.04
        - -44.64
        - -18.59
      * - ff (band 8, code 5)
        - -6.22 to -7.26
        - 1.03
        - -6.51
        - -11.01
        - -4.49

   At ss the same start read -34.32 ps with a 25 ps step (the note above), so the transistor loop's static phase at ss moves by 8.3 ps between a 25 and a 10 ps step, about the width of the ``model_static_phase`` row; the characterisation's transfer runs at a 100 ps limit with ``trtol=1``. At tt and ss the error was still moving by 0.2 to 0.4 ps a cycle at the step, so the start found from the held ring at 10 ps does not sit on the loop's own lock either; at tt the 25 ps run of the note Transistor run started at the model's static phase held within 1.47 ps. The 10 ps step met ``loop_static_settled`` only at ff, where the 25 ps step missed it, and cost 1672, 1631 and 1602 s of processor time in the closed runs and 430, 414 and 438 s in the held rings at tt, ss and ff, with the loop bench taking 66.5, 63.0 and 66.4 minutes of wall time. Neither step meets both static rows at every corner. Both rows stay on the pending list.

   The characterisation at ss was then run with the transfer's step limit at 25 and at 10 ps instead of 100 ps, everything else as committed (``signoff sim`` of the characterisation bench with that limit patched in, by hand on 09f0e09's blocks, schematic with the extracted pfdcp cell). With the calibrated codes the model's static phase at N = 12, 14 and 16 read -39.79, -43.54 and -44.64 ps at 100 ps, -39.77, -43.60 and -44.61 ps at 25 ps and -39.50, -43.24 and -44.33 ps at 10 ps, and the local gains moved by at most 0.013. The model's figure therefore holds within 0.3 ps over the transfer's step, while the transistor loop's moves by 8.3 ps between a 25 and a 10 ps step, so the model and the transistors do not differ by a shared numerical offset of the transfer. The transfer runs at ``reltol=1e-4`` and ``trtol=1`` and the closed runs at the kit's default tolerances, so the closed run's own integration error was the next suspect.

   The ss loop bench was then run at the transfer's tolerances, ``reltol=1e-4`` and ``trtol=1`` added to every deck's options, on the committed fits (band 1, code 10, step at cycle 24; ``signoff sim`` of the loop bench with those options patched in, by hand on 09f0e09's blocks, schematic with the extracted pfdcp cell). With a 25 ps step the error rose from -48.59 ps to -22.02 ps by cycle 15 and the last ten cycles held within 1.37 ps at -22.5 ps; with a 10 ps step they held within 1.50 ps at -22.2 ps. The two steps now agree within 0.3 ps, where at the default tolerances they read -34.32 and -26.04 ps, so the transistor loop's static phase at ss is about -22.5 ps, and the default tolerances put 4 to 12 ps of integration error into it. The model, at -44.64 ps, stands 22.2 to 22.4 ps from it (``model_static_error_ps`` -22.17 and -22.42), so the miss of ``model_static_phase`` at ss is the model's and not the simulator's: the earlier 10.32 ps was the sum of that difference and the closed run's own error. The tighter tolerances cost 1882 and 1768 s of processor time in the closed runs, 2.9 and 1.1 times those at the default tolerances. The difference between the characterised transfer and the loop's own charge at ss is still not traced; what the transfer deck does not have is the loop's vctrl ripple and the real ring driving ``divm``.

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

Reference lost outside acquire and run, and the loop closed on a trial band
   Armed only in acquire and run, the monitor raised no flag for a reference that stopped in bias, preset, search or fail, and a stop in search left the trial counting fb edges against a stopped reference. At the edge into acquire ``hold`` fell on the same edge that still put the last trial on the band pins. The new logic scenarios show both on the old RTL: around the fit at tt (``make fits``, model with the extracted cell) 15 of the 32 scenarios failed: the stops in search and fail raised no flag within 1 us, the stops in bias and preset failed before the stop on band 0 where band 15 is asked for, ``restart_locked`` and ``write_band_in_acquire`` broke the rule that the band moves only with ``hold`` high (band 5 to 4 with hold low), the band pins came out of reset on band 0 and a refused nsel = 3 write set enable and override (RTL, logic scenarios run by hand on the RTL of f42c5c9 with the harness of this change).

   The monitor now counts reference edges in a 6-bit Gray code on the falling edge of ref_clk and samples the count on fb_clk. The filter is preset from bias on, so the ring runs near its preset frequency in every state after reset, and the monitor runs from bias on; ``pd`` clears it through its own reset synchroniser. A first version flagged after four quiet fb samples, which allows fb up to three times the reference, while the fits made by ``make fits`` put band 0 at the preset voltage at ff over N = 12 at 2.88 times. A second waited for eight quiet samples and decoded the count, took the difference of two samples and summed the returned edges. Its path from the synchroniser through the decoder, the subtraction and the sum ran about 11 ns against fb_clk's 5.6 ns, a setup slack of -5.431 ns at the slow corner (``make flow``, routed netlist), and at tt the gate bench read the flag 275 ns after the last reference edge with vctrl 472 mV down and the output at 555 MHz before the gate closed, against 164 ns, 392 mV and 601 MHz in the CI run of 123babf (``signoff sim signoff/aurtx.toml gate --corner tt`` by hand, extracted pfdcp). The monitor now compares the synchronised Gray codes directly, flags after five quiet samples, which allows fb up to four times the reference and so covers band 0 with vctrl at the supply (3.6 times), and clears after 32 samples that saw the count move. The search restarts its trial while the flag is set and takes each trial's count a cycle after the count ends, since the flag reaches the reference domain two edges after the reference returns and the count read at the second of them already holds the fb edges of the stop. The found band reaches the pins a cycle before ``hold`` falls. The band pins, the found band and the override band reset to band 15, and a refused control write changes no field. With these the 32 scenarios pass around the fits at tt, ss and ff (RTL, logic bench by hand).

   A reference that stops in the four cycles of ``div_rst`` at the start of preset stops fb as well, so the monitor has no clock and raises no flag; the controller waits in preset with ``preset`` and ``hold`` high. No scenario stops the reference in that window.

Pump scaled without its detector charge
   With the fits made by ``make fits`` the ``acquire_timeout`` scenario locked at tt instead of timing out twice: its pump, scaled a million times weaker, still moved vctrl by 35 mV/us. The fits now carry the extracted cell's measured transfer, the charge per cycle against error, and the harness's ``scaled_fit`` scaled the pump tables but not that charge, so the model took the transfer's full charge over a millionth of the current as a huge equivalent error. ``scaled_fit`` now scales the zero-error charge and the transfer with the pump, and a test holds it.

Flag cleared later at the slowest fb
   Once the monitor counted samples that saw the count move in place of returned edges, ``reference_stop_in_bias`` failed around the fit at ss: the flag had not cleared 2 us after the reference returned. In bias the ring runs band 15 at the preset voltage, 265 MHz at ss, so fb runs at 16.6 MHz and 32 such samples take 1.9 us, each holding about three returned edges. The behaviour is the intended one, since the flag clears after 32 returned edges or more, and the scenarios now allow 4 us for the flag to clear (RTL, logic bench by hand).

Reference stop counted one edge early
   The harness schedules each reference edge one period ahead, so a stop asked for just after an edge still delivers the next one. ``reference_stop_in_search`` stopped at 75 cycles into the search then failed on the band pins moving from 8 to 4 during the stop, at that last edge. The stop helper now waits for that edge before it takes the state and band that must stand still.

Static phase taken as zero in the skew scenario
   Around the fit at ss the three ``locked_fb_skew`` cases failed with every fb edge 69 ps before the reference, against a bound of 50 ps on the skew alone. That is the model's settled static phase at ss on the extracted cell's transfer, not a fault of the crossing. The scenario now holds the fb edges steady within 20 ps and within 100 ps of the skew.

Loop released at an arbitrary phase
   The divider ran free through the search, so the loop was released at whatever phase fb had against the reference. The project's edge model, started from the preset voltage in every band the search can end on and at every N, released at 24 phases spread over the reference period and read from the third reference edge on, reaches 17.87, 19.04 and 14.51 ns of phase error at tt, ss and ff on the committed fits at trim code 8 (``model.rows.pull_in_error`` with ``restart=False``). An edge is lost at 20 ns. The worst start at tt is N = 16 in band 3, which runs 10.2 % fast at the preset voltage.

   The controller now holds the divider and the pump for one reference cycle at every edge into acquire and releases both just after the next reference edge. This covers the path from the calibration and the return to acquire after a lost reference. The transistor divider's first fb edge after its reset comes on the seventh ring edge (the div bench's ``first_edge_cycles``), and the reference edge that came while fb was stopped has already set UP. The first pair is therefore always a lag of seven ring periods plus the divider's delay. With the same model over 24 phases of the ring's next edge, the pull-in error is 11.65, 12.19 and 11.52 ns at tt, ss and ff at code 8, and 11.59, 11.38 and 11.49 ns with the code that ``model.calibration.trim_code`` chooses from a stand-in trim table (the iref's ideal law, since the committed fits hold no trim table yet). In every case but ss at code 8 the worst pair is the first one, at N = 12, where seven ring periods are 10.4 to 12.4 ns. On the model bench's own tt fit of the redrawn filter the figures are 18.90 ns free and 11.79 ns restarted at code 8. The margin to a lost edge grows from under 1 ns to about 8 ns, but the ``pull_in_error`` row's 10 ns is not met. The cycle with fb stopped spoils the lock detector's first window, so the cold start of the controller around the model on that fit locks after 21.27 us at N = 16, against 20.63 us with the divider free (limit 25 us).

   Two ways of moving that first lag were tried in the model and rejected. A divider released on the reference's falling edge, or one whose first edge comes after a whole count of N, lands the first fb edge near the next reference edge but on either side of it. When it lands early, it clears the UP left by the reference edge while fb was stopped, and the next reference edge then pairs with the fb edge a period later. The whole-count divider read 19.26, 19.70 and 19.04 ns this way. The first fb edge must land after the reference edge that the detector already holds.

   The remaining fix lies in the divider's reset state. A ``divm`` reset state one counter clock before q3 rises would put the first fb edge on the first or second ring edge after the release. In the model this gives 9.86, 7.48 and 2.72 ns (first ring edge) and 9.93, 7.58 and 3.78 ns (second) at tt, ss and ff with the calibrated trim. The worst is then the pull-in from the frequency error of the searched band (N = 16, band 3 at tt, 10.2 % fast). The figure at tt stands 0.1 ns from the limit, so a search that ends on the band nearest the target would also be needed for margin.

   That reset state is now built (see Counter reset one clock before fb rises), and the model's first fb edge comes on the first ring edge after the release, as the ``div`` bench reads. On the fits of ``make fits`` with the calibrated trim, ``model.rows.pull_in_error`` reads 10.52, 8.33 and 2.90 ns at tt, ss and ff (run by hand, model), and an edge is lost at 20 ns. The worst start at tt is N = 16 in band 3 at phase 0, whose error peaks at cycle 14 in the pull-in from the band's 10.2 % at the preset voltage; at ss it is N = 12 in band 3 and at ff N = 14 in band 10. The row's 10 ns is missed at tt by 0.52 ns after three attempts: the restart at the release (11.76 ns on those fits), the whole-count or falling-edge release (19.26 ns) and the reset state (10.52 ns). The frequency error of the searched band is what is left. A search that ends on the band nearest the target, rather than on the slowest band still at or above it, was tried in the model only, with ``model.rows.search_bands`` replaced by one that keeps the nearer of that band and the next slower one, and both where they lie within two counts of each other (a script of the model run by hand on the committed fits, not kept, model). It takes the pull-in error to 6.03, 4.91 and 4.31 ns at tt, ss and ff, but the slower bands lock above the preset voltage, up to 1.01 V, while the calibration counts between the preset and the second level below it, so the search points' narrowest bandwidth falls to 1.129 MHz at tt and 1.085 MHz at ss against the 1.2 MHz of ``bandwidth_search_min``, with the least margin 62.37, 61.28 and 60.73 degrees. It would also add one count window, about 1.5 us, to the lock time. It is not built: the bandwidth rows are met today and the pull-in row misses by 0.52 ns, and a calibration that counts on both sides of the preset would have to come with it. The row stays on the pending list.

   With the detector drawn again for its kink at ff and 125 C and the calibration's target at 540, the row is met with 9.48, 7.45 and 2.64 ns at tt, ss and ff (model bench, CI run of c78f8ca).

Lock window counted from the release rather than from the edge into acquire
   The logic bench's scenario ``divider_restart_into_acquire`` first held that no lock may come within four lock windows of the divider's release. Around the ss fit at N = 16 the lock came 2.54 us after the release, one reference cycle short of four windows. The lock detector is enabled from the first cycle of acquire, and the cycle in which the divider is held is that first cycle, so its first window opens one reference cycle before the release. The lock at 2.54 us is therefore four whole windows after the edge into acquire, each counting exactly 32 fb edges, and the scenario now counts its four windows from that edge.

Controller through the stock flow
---------------------------------

The controller goes through the kit's stock OpenROAD flow on sky130hd (``flow/run.sh``, ``flow/config.mk`` and ``flow/aurtx_ctrl.sdc``), and the ``flow`` bench times the routed netlist with its extracted parasitics at each corner alone, with a 5 % derate. ref_clk is timed at 20 ns and fb_clk at its fastest, with band 0 at ff and vctrl at the supply over the smallest N. In lock fb_clk runs at the reference frequency with its rising edge on that of ref_clk, so a second clock on the fb_clk port, fb_lock, times the crossings launched on a falling edge as half-cycle paths against ref_clk. The fast fb_clk is asynchronous to ref_clk, and the two fb clocks are physically exclusive.

Yosys's reader rejecting the Gray decoder
   The flow's default Verilog reader rejects the function in ``fb_counter.sv``. The flow reads the RTL through slang (``SYNTH_HDL_FRONTEND = slang``), as ``make rtl`` does.

Two clocks on one port stop the tree builder
   With fb_lock created beside fb_clk on the same port, clock tree synthesis stopped with CTS-0114. fb_lock is now created only once the tree is built, when the constraints are read again in ``flow/post_cts.tcl``.

Exclusive group lost on reading the constraints again
   Reading the constraints a second time over clocks that already existed left fb_clk and fb_lock timed against each other, and the flow reported paths of -3.1 ns between them. ``flow/post_cts.tcl`` deletes every clock before it reads the constraints again.

Slow Liberty colder than expected
   The slowest hd Liberty at a supply below the chip's 1.71 V was first taken to be ss at 1.60 V and 100 C. At that supply the cells are slower at -40 C, and the same routed netlist read 0.28 ns of setup slack with ss at 1.60 V and -40 C against 1.13 ns at 100 C. The flow's slow corner is ss at 1.60 V and -40 C, and the bench also prints the 100 C figures (``setup_slack_slow_hot_ns``), which no row holds.

fb_clk faster than the review's figure
   fb_clk was first timed at 6.0 ns, from a band 0 of up to 2.0 GHz at ff. The ``vco`` bench reads band 0 at ff with vctrl at the supply at 2132 MHz (``f_fastest_mhz``, ``signoff sim signoff/aurtx.toml vco --corner ff`` by hand, schematic), which gives 177.7 MHz at N = 12, so fb_clk is now timed at 5.6 ns. The slow corner's setup slack fell from 0.627 to 0.286 ns, on the Gray counter's increment (``signoff sim signoff/aurtx.toml flow`` by hand).

Loop dynamics
-------------

Bandwidth spread over the vctrl window
   With the plan's 12.4 kOhm and 40 pF and the keeper bank, the model's bandwidth over every band and N ran from 0.645 MHz (ss, N = 14, band 4 at 1.27 V) to 2.99 MHz (ff, N = 16 at 0.52 V), a spread of 4.6 against the 4.3 that the rows allow, and no R1 and C1 met every row. After the bank moved to transmission gates the spread fell to 4.1, and R1 of 11.8 kOhm with C1 of 32.8 pF gives margins of 57.2, 59.1 and 56.4 degrees and 0.73 to 2.96 MHz at tt, ss and ff (model figures of the model bench, ``signoff sim signoff/aurtx.toml model``). The C1 node settles from preset in 707 ns at ss (cp bench).

Loop designed again for the drawn cell's gain
   The characterisation now measures the extracted cell's charge per cycle against error, 0 and both signs of 20 ps to 1 ns, in one stepped transient at N = 16 and 0.875 V. The edge model takes each pulse pair's charge from that table, and the loop analysis uses its small-error slope in place of the mean pump current. With the first drawing the model bench then read a detector gain of 1.33, 1.33 and 1.18 at tt, ss and ff, the least phase margin 54.15, 57.37 and 54.59 degrees and the widest bandwidth 3.15, 2.30 and 3.43 MHz, so ``phase_margin`` and ``bandwidth_max`` missed at tt and ff. With the redrawn detector the gain read 1.35 at tt and 1.30 at ff, with 53.79 and 52.88 degrees and 3.21 and 3.77 MHz (``signoff sim signoff/aurtx.toml model``, extracted cell, by hand).

   Scaling the fitted pump tables, R1 and C2 of those fits in the loop analysis gave the choice. A lower Icp narrows every loop and moves the widest one away from the C2 pole and the reference delay, a longer R1 restores the narrow loops, and a smaller C2 adds margin at the widest. Icp times 0.65, R1 times 1.1 and C2 times 0.7 gave 59.5 and 58.3 degrees and 0.85 to 2.40 and 1.14 to 2.81 MHz at tt and ff. The pump's reference diode is now 1/0.65 of a unit, so each unit carries 3.25 uA from the 5 uA of iunit, R1 is 12.95 kohm (55.11 um) and C2 is 0.96 pF (21.7 um square). The model bench on the changed blocks reads:

   .. list-table::
      :header-rows: 1

      * - corner
        - detector gain
        - least phase margin (deg)
        - bandwidth (MHz)
        - jitter (ps)
      * - tt
        - 1.465
        - 59.84
        - 0.874 to 2.472
        - 8.40
      * - ss
        - 1.417
        - 62.84
        - 0.772 to 1.753
        - 9.32
      * - ff
        - 1.403
        - 58.55
        - 1.166 to 2.865
        - 8.57

   The gain rose with the lower current, since the part of the charge that the detector's edges set does not scale with Icp. The narrowest loop at ss, 0.772 MHz against 0.7, and the widest at ff, 2.865 MHz against 3, have the least room. The planted filter fault now halves the 55.11 um of R1.

   The lower Icp doubled the pump's offset sigma in picoseconds (60.4 ps at ss, see the offset split above), since the charge that the detector's edges set stays the same while the slope falls. The loop gain depends on Icp times the filter's impedance, so the units went back to 5 uA and the filter's impedance was scaled by 0.65 instead. R1 is 8.43 kOhm (35.44 um), C1 28 units (51.0 pF) and C2 1.48 pF (26.9 um square). The preset divider's legs are 0.62 of their former length and its switches wider in proportion, so the C1 node still settles from preset in 670 ns at ss (``cp`` bench at ss, schematic, by hand), against 1081 ns with the former divider. At 5 uA the detector gain falls to 1.36, 1.31 and 1.31 at tt, ss and ff, because the edge-set charge is a smaller share of the slope. The model bench read 61.21 degrees and 0.904 to 2.587 MHz at tt with R1 at 9.1 kOhm, and 63.45 and 59.42 degrees and 0.768 to 1.750 and 1.172 to 2.897 MHz at ss and ff with R1 at 8.7 kOhm, with jitter of 8.16, 9.29 and 8.50 ps (``signoff sim signoff/aurtx.toml model``, extracted cell, by hand). R1 was then set to 8.43 kOhm to centre the narrowest loop at ss and the widest at ff between their limits. The same fits with R1 scaled in the loop analysis give 59.8, 62.7 and 58.6 degrees and 0.854 to 2.416, 0.749 to 1.700 and 1.146 to 2.816 MHz (model, from the fits of those runs). The pump bench at ss then read a sigma of 31.46 ps over its 20 samples (``signoff sim signoff/aurtx.toml pump --corner ss``, extracted cell, by hand), against 60.4 ps with the 3.25 uA units. C1 grows by 10 units of 900 um\ :sup:`2`. The planted filter fault now halves the 35.44 um of R1. In the CI run of 123babf the model bench read 59.78, 62.78 and 58.61 degrees and 0.853 to 2.413, 0.752 to 1.707 and 1.147 to 2.820 MHz at tt, ss and ff (model, extracted cell), within 0.1 degree and 0.01 MHz of the scaled analysis.

Margin and bandwidth read at a gain that no loop runs at
   The loop analysis took the detector's gain as the transfer's chord through its smallest errors, about -20 to +20 ps (1.357, 1.316 and 1.310 at tt, ss and ff), while the model's loops settle at -37.2, -69.1 and -19.4 ps, where the transfer's slope over Icp is 1.173, 1.142 and 1.195 below the static phase and 1.173, 1.142 and 1.210 above it (design review, Review of the redrawn detector and the loop designed again, F2). The analysis now runs the edge model at each lock point for 3000 reference cycles, takes the mean error of the last 32 as that point's static phase, and reads the transfer's chord over 5 ps on each side of it: ``bandwidth_min`` comes from the lower slope, ``bandwidth_max`` from the higher, and ``phase_margin`` is the smaller margin of the two. The jitter estimate takes each of its points at the lower slope. A test gives the analysis a transfer of gain 1 on one side of zero and 2 on the other, in both orders, and checks each side's crossover against the loop equation.

   In the CI run of 8842dff (model, fits with the extracted pfdcp cell) the least margin moved from 59.78, 62.78 and 58.61 to 57.87, 61.19 and 57.52 degrees at tt, ss and ff, the bandwidth from 0.853 to 2.413, 0.752 to 1.707 and 1.147 to 2.820 MHz to 0.754 to 2.102, 0.664 to 1.493 and 1.061 to 2.616 MHz, and the jitter from 8.49, 9.40 and 8.64 to 9.32, 10.23 and 9.18 ps; the earlier figures are those of the CI run of 21f689e. The narrowest loop at ss, N = 16 in band 2 at 1.210 V, misses the 0.7 MHz of ``bandwidth_min`` and stands on the pending list. The fix asked for is the loop's gain calibrated, with C2 at C1/24 and the transfer characterised with the divm stage driving fb, and none of those is built yet. The model's preset resistance was also brought to the filter's divider, 1.74 kOhm in place of 2.8.

Sizing the loop-gain calibration
   Not built yet; these are the figures that size it (model, the loop analysis on the committed fits of ``make fits`` on bb1f6cf, at each point's lower local slope). The loop gain Icp times the detector's gain times Kvco over N spreads by 1.53, 1.09 and 1.31 over the bands that the search can end on at tt, ss and ff, by 2.46 over the three corners together, and by 2.42 to 3.09 within a corner over every band that reaches its N inside the vctrl window. Kvco/f at the search's bands is 0.43 to 0.56 /V at tt, 0.37 to 0.46 at ss and 0.51 to 0.53 at ff. A trim measured in the found band therefore needs a range of about 2.5, and the rows' 1.2 to 1.8 MHz, a ratio of 1.5, must hold the trim's step, the count's error and the difference between Kvco at the measured levels and at the lock point together. With C2 at C1/24 the filter's margin peaks at 67.4 degrees where the crossover stands at five times the zero; the detector's half-period delay takes 180 f/50 MHz degrees from it, which leaves 62.6, 62.0 and 60.5 degrees at 1.2, 1.5 and 1.8 MHz with the zero at 0.3 MHz. A 60 degree row on the search points leaves room only if the calibrated crossover stays within that band.

Closed transistor loop over the CI time
   The whole transistor loop took 5.8 ms a step at a 10 ps limit, over 30 minutes a corner. The bench now settles from the filter's preset with the ring and dividers fitted to the corner, and runs about 32 reference cycles on transistors from lock with a 600 ps reference step. The whole run from preset is ``make loop-full CORNER=tt``. The two-run bench first took 61 minutes of CPU at ss, with 15 in the characterisation and 38 in the settling run. With the faster characterisation and the two held runs that set the transistor run's start, it took 17.6, 17.0 and 16.5 minutes at tt, ss and ff (``bench_cpu_s`` of ``signoff sim signoff/aurtx.toml loop --corner tt``, run by hand on 8 shared cores), of which the characterisation took 4.9, 4.0 and 5.4, the settling run 8.9, 8.2 and 6.6, and the transistor run with its held runs 3.9, 4.5 and 4.8. The same tt settling run took 495 and 536 s in two runs of nearly the same steps, so these times move by about 10 % with the load. The settling run's transistor detector, pump and clkout need about 47 time points a nanosecond at the 25 ps limit. A 50 ps limit cut a 1.1 us stretch of the tt settling run from 52078 to 41692 points and from 226 to 173 s, and moved no phase error by more than 2.2 ps, so the error control and not the limit sets most of the steps. The limit stays at 25 ps, since the wander at lock has not been run at 50 ps.

   In the CI sign-off run of commit 4375c1f, on eight cores with every bench at every corner in parallel, the loop bench took 13.0, 18.2 and 15.6 minutes of CPU at tt, ss and ff, the model bench 10.6, 9.9 and 12.3, the gate bench 3.8, 3.3 and 4.3, and the vco bench 11, 9 and 16. The spec stage of that run took 1329 s and the fault stage, which reruns the model, cp and logic benches with each planted fault, 1310 s, so the whole of ``.ci/run`` took about 46 minutes against the 30-minute aim.

Characterisation in series in the loop bench
   With the extracted cell the loop bench at tt took 76.5 minutes of CPU on 8 loaded cores, of which the characterisation took 1783 s, the settling run 1341 s and the two held runs with the transistor run about 1430 s (``signoff sim signoff/aurtx.toml loop --corner tt`` by hand, extracted cell). The characterisation took 18.1 minutes of wall time. Its transfer run alone took 13.5 minutes after the skew and detector runs, and its 17 ring runs 11.5 minutes as one chain of bands. Each ring level is bounded by the same level of the band before it, so the low and the high levels now run as two lanes. The transfer runs in three parts beside the detector run once the skew is known, each part from its own two lead-in cycles at the middle level, and spice.run holds one semaphore of four runs for the whole bench. The characterisation then took 12.4 minutes of wall time and 1713 s of CPU, the same CPU within the load's spread. The ring curves and every other part of the fit came out identical, as did the five transfer points of the first part, which set the detector gain. The other eight points moved by at most 0.016 fC, 0.11 % at -100 ps, since their parts start at the middle level and not after the charge of the points before them. The settling, held and transistor decks were then identical, and so was every loop figure that they give.

   The settling run was not shortened. At tt its error still moved from -4.9 to -6.0 ps over its last ten cycles, so a shorter run would read the wander and the lock voltage earlier in that tail. The two held runs stay in series, since the second starts from the frequency that the first reads and the first from the settling run's lock voltage.

Sign-off over 60 minutes
   The CI run of e2d555c took 61.1 minutes on eight cores and 411 minutes of user CPU. Its ``aurtx`` spec stage took 3059 s and its fault stage 548 s, with ``signoff/pfdcp.toml`` beside it (spec stage 1291 s). The loop bench ended the spec stage after 49.1, 49.5 and 43.1 minutes of wall time at tt, ss and ff, since its characterisation (11 to 12 minutes), its settling run (19 to 27 minutes of CPU) and its held and transistor runs (11 to 14 minutes) ran one after another. The model bench characterised the same blocks at the same corner again, 5.6 to 6.1 minutes of wall time a corner. The transistor run now starts in lock at the fit's lock voltage and the model's static phase, so it runs beside the settling run, and the first of the two benches to ask for a corner's fit makes it while the other waits and reads it (see Characterisation). The tt loop bench then read the same settling figures, and in the transistor run a static phase of -16.96 ps against -17.47, a model error of 5.8 % against 3.5 and a correction of -4.05 mV against -4.07, with 16 ring cycles in every fb cycle (``signoff sim signoff/aurtx.toml loop --corner tt`` by hand on 123babf, extracted cell). The CI run of 123babf then took 54.5 minutes, its spec stage 2727 s and its fault stage 490 s, with the loop bench 35 to 39 minutes a corner and the model bench 2.4 to 2.7.

   The transistor run's new start cost the static phase reading its settling. The model's static phase at lock is -37.2, -69.1 and -19.4 ps at tt, ss and ff, far from the transistor loop's own, and the error still moved over the ten cycles before the step, from -44.5 to -1.5 ps at tt, -74.0 to -29.9 ps at ss and -34.8 to -7.9 ps at ff (CI run of 123babf). The row read -16.96, -44.73 and -16.18 ps and the goal 139.1 ps, against -17.47, -15.19 and -7.73 ps and 111.9 ps in the CI run of e2d555c, where the same run started from the settling run's lock and its error stood flat after the first cycle. The start is to come from a static phase that the fit gets right, or the run is to read the row only once its error has settled; a longer run before the step costs 19 to 26 s of CPU a cycle (CI run of 123babf). The item stands on the pending list.

   A first ``make -j8 crossings`` ran at the lowest priority beside the CI run of 123babf, and its vco and pfd runs reached the sign-off's time-outs of 45 and 30 minutes of wall time and printed no figures. The eight runs were made again at normal priority once that CI run had ended, and all 24 runs printed their figures (the crossings page, on a58e038). Crossing runs are not started beside a CI run.

CI run past its 60 minutes with three transfers and 10 ps closed runs
   The CI run of 09f0e09 took 93.0 minutes on eight cores: the ``aurtx`` spec stage 4074 s and its fault stage 1431 s, with ``signoff/pfdcp.toml`` beside them. The loop bench ended the spec stage after 66.5, 63.0 and 66.4 minutes of wall time at tt, ss and ff. Its characterisation took 1950, 1791 and 2098 s of processor time, 19 minutes of wall time of it in the three transfer runs, which wait for the ring runs and the detector's skew, and its closed runs at 10 ps 1672, 1631 and 1602 s, while the machine's load stood between 8 and 24. In the fault stage the planted faults ``lpf_r1_half_length`` and ``iref_trim_reversed`` change the netlist, so the model bench characterises each copy again at every corner. Cause: the three transfers that each N now needs, the 10 ps closed runs and the second model fault, on a machine already loaded beyond its cores. Not mended yet: the closed runs at 25 ps would save about a third of their processor time, and a characterisation that reuses the runs whose decks a fault leaves unchanged would shorten the fault stage; the item stands on the pending list as ``ci_time``.

Closed run made twice
   Each loop bench ran its transistor run twice: once beside the settling run and once more after it, with the same start, and printed the second. The second call was left behind when the run was moved beside the settling run (f2d5c8d). It cost about 12 minutes of wall time a corner at the end of the bench, on the spec stage's longest path, in the CI run of 06f3fc6, which took 116 minutes. The second call is removed, and the printed run is the one made beside the settling run.

Settling run with the fitted clocks held low
   In the CI run of 06f3fc6 the settling run took 1626, 2767 and 1698 s of processor time at tt, ss and ff, the largest share of the loop bench after its characterisation, and 922 s at tt when run alone (working tree of f2d5c8d). Its fitted divider reads the ring's phase, not its output, so the fitted ring's 800 MHz wave and div2's 400 MHz wave loaded only the gated output and div2's input stage, and they alone held the step to 25 ps. Both outputs are now held low, as the ring's are in the settling run with ``clk_en`` low, and the run takes a 100 ps limit, which follows the reference and pump edges. The tt settling deck of that CI run, rerun alone with the sign-off's ngspice settings, took 294 s and read a start error of 844.5 ps, a wander of 0.339 ps, a static phase of -4.40 ps, no slips and a lock voltage of 0.88668 V, against 845.3 ps, 0.087 ps, -2.71 ps, no slips and 0.88668 V in the CI run. With the waves kept and a 50 ps limit the same deck took 824 s. The settling run's static phase is not the transistor loop's and is held by no row; the lock rows hold its wander within 10 ps.

Ring frequency moved by the step limit
   The transistor ring at ff ran at 799.942 MHz at 0.87713 V with a 25 ps step limit and at 801.558 MHz with 10 ps (held run of the CI run of 06f3fc6, rerun with the sign-off's ngspice settings, which reproduce it exactly; a hand run without them read the ring 0.1 % faster). The trapezoidal rule slows the ring by about 0.2 % at 25 ps, that is about 3 mV of vctrl. The held runs that set the transistor run's start therefore take the same step limit as the transistor run.

pfdcp bench past its 30-minute time-out
   In the project CI run of 97d8bc4 every run of the ``pfdcp`` bench in ``signoff/pfdcp.toml`` passed the sign-off's default 30 minutes of wall time and gave no value, so that configuration ended in SIGNOFF FAIL, where its spec stage had taken 27.1 minutes in the CI run of 21f689e on this machine. Alone at tt the bench took 7.0 minutes of wall time and 13.7 of CPU for its two cases (tt and tt at -40 C), 6 minutes of it in the transfer run (``signoff sim signoff/pfdcp.toml pfdcp --corner tt`` by hand on 97d8bc4, extracted cell); in CI it shares the cores with the loop benches. Both configurations now give the bench 60 minutes a run. The transfer run was not cut, since its error steps and settling cycles set the cell's figures.

Detector paired fb with the next reference edge in the settling run
   At ff in the first CI run vctrl fell from 0.916 to about 0.56 V within 25 ns of the release from preset, and the loop slipped a cycle. A 110 ns rerun of the tt settling deck with the detector and pump nodes saved showed the cause. The fitted divider raised fb at its first count, 0.7 ns after time zero and before the first reference edge, so the detector paired each fb edge with the following reference edge and held DN for about 17 ns of every held cycle. At release the pump sank its full current until the next reference edge, and vctrl fell 110 mV in 5 ns at tt, although the bench had set the reference 1.15 ns ahead of fb. The transistor divider is still held by rst at that time, so this was a fault of the fitted stand-in. The detector's state when the controller releases hold after a search has not been examined. The fitted divider now holds fb low through its first two counts, and two reference edges reach the detector before the first fb edge, which clears any state that the detector took at the operating point. The same rerun then gave a 1 ns UP pulse at release and vctrl rose 20 mV. The ff settling run now rises 27 mV at release and slips no cycle.

Model static phase offset
   The model's static phase differed from the transistors' by 96.7 ps at tt, and model_error_pct read 18.8 % (loop bench at tt, run by hand). At ff the offset was 97.6 ps and the whole difference of the trajectories 18.7 %. Most of it came from the starts of the two trajectories. The transistor step run started at the settling run's lock voltage, found on the fitted tuning curve, where the transistor ring ran off frequency, so its ten cycles before the step drifted from 24 to 66 ps at tt and from 9 to 119 ps at ff. The model started from the same voltage, away from its own lock, and drifted the other way (to -47 ps at tt). The whole transistor run from preset settles to 14.1 ps at tt, against 0.7 ps of the model (1.2 ps at ss and 19.7 ps at ff, against -12.5 ps and 6.7 ps), and the detector bench's zero-error charge is 0.40 fC at 0.875 V and 0.39 fC at 1.13 V at ss over 20 cycles, so neither the charge nor its vctrl dependence accounts for a 100 ps offset. The remaining 13 ps at tt was not traced.
   Three changes were made. The transistor run now measures its ring's frequency in a held run and moves vctrl once along the fit's ring gain before it starts. The model first runs 400 reference cycles into its own lock. model_error_pct compares the two responses to the step, each less its own mean over the ten cycles before it, and the whole difference is printed as ``model_error_with_static_pct``. Before the vctrl correction, the step-only comparison read 5.8 % at tt (recomputed from that run's saved trajectories), 11.3 % at ss and 15.9 % at ff, and at ff most of it was the transistor run's drift before the step. With it, the transistor run starts at 0.7034 V at tt and 0.8821 V at ff, within 0.3 mV and 0.1 mV of the whole runs' lock, and its ring is 98, 97 and 79 ppm off at tt, ss and ff. model_error_pct then reads 2.2 % at tt, 2.5 % at ss and 3.4 % at ff, the whole difference 5.5 %, 6.9 % and 5.0 %, and the model's static phase lies 19.9 ps, 26.5 ps and 9.2 ps below the transistors' (``signoff sim signoff/aurtx.toml loop --corner tt``, schematic, run by hand).

Cycle slips counted at half a period
   With the loop designed again at 5 uA units the loop bench at tt read two cycle slips in its settling run from preset (``signoff sim signoff/aurtx.toml loop --corner tt`` by hand on d7f0978). The search keeps the slowest band still at or above the target count at the preset level, so the loop starts up to one band step fast. At tt band 3 locks at 0.678 V against the preset's 0.875 V, and fb ran from 1.0 ns late to about 10.1 ns early before the loop pulled it back. The count took each reference period with other than one fb edge within half a period as a slip, so an error past half a period read as one period with none and one with two. A three-state detector takes an error of up to a whole period, and an ideal detector run over the same edges loses none of them. The count now runs that detector over the edges from the first pair to the last, and takes the larger of the edges it loses and the cycles gained or lost between those two pairs, so a dropped or extra fb edge still counts. Its tests hold an error that passes half a period and returns (no slip), a cycle lost and regained (two) and a cycle lost and held (one), each in both directions. The same tt run then reads no slip, as do the ss and ff runs, whose errors peaked at 3.3 and 1.9 ns. The peak of 0.51 of a reference period at tt leaves about half of the detector's range for acquisition from preset. The lock plot drew the same pairing and showed the pull-in as a jump from -10 to +10 ns; it now moves each error by whole reference periods so that no step between neighbours passes half a period (``benches/plots.py``, with tests of an error past half a period in both directions and of a missing edge).

Step correction read after the pump had started
   The worst-point run at ff printed ``step_correct = 0`` with a correction of +2.59 mV. vctrl was read at the moved reference edge, after the DN pulse from the earlier fb edge had already pulled it down, and then recovered through R1. The correction is now taken from the edge before the step, which gives -6.1 mV on the same run.

Long transistor runs
   The whole transistor loop from preset (``make loop-full CORNER=...``, 6 us at a 25 ps limit, N = 16, 1 ns start error) and the step run at the worst pump point (``make loop-worst CORNER=...``) are make targets outside CI. Each was run once by hand on 8 shared cores. Both print only some of the loop rows, so ``signoff sim`` reports the others as not measured and make stops with an error after the figures.

   .. list-table::
      :header-rows: 1

      * - run
        - corner
        - result
      * - full
        - tt
        - band 3, locked at 0.7037 V, static phase 14.1 ps, wander 1.76 ps, within 10 ps after 2.09 us, 2.55 mW, 30.6 minutes of CPU
      * - full
        - ff
        - band 8, locked at 0.8822 V, static phase 19.7 ps, wander 8.81 ps, within 10 ps only after 5.65 us, 3.19 mW, 38.3 minutes of CPU
      * - full
        - ss
        - band 1, locked at 0.8085 V, static phase 1.2 ps, wander 0.01 ps, within 10 ps after 2.55 us, 2.25 mW, 24.5 minutes of CPU
      * - worst
        - tt
        - N = 16, band 5, started at 1.1485 V (2 ppm ring error), mismatch 0.75 % (fit), static phase 13.3 ps, undershoot 108 ps at cycle 21, correction -7.45 mV, model_error_pct 4.4 % (6.5 % with the static phases), 8.9 minutes of CPU
      * - worst
        - ss
        - N = 14, band 3, started at 1.1366 V (7 ppm ring error), mismatch 0.52 % (fit), static phase 9.2 ps, undershoot 123 ps at cycle 31, correction -7.20 mV, model_error_pct 3.0 % (6.9 % with the static phases), 8.3 minutes of CPU
      * - worst
        - ff
        - N = 14, band 12, started at 1.1222 V (8 ppm ring error), mismatch 0.96 % (fit), static phase 7.5 ps, undershoot 124 ps at cycle 16, correction -6.00 mV, model_error_pct 4.1 % (4.1 % with the static phases), 9.6 minutes of CPU. The first run, before the two fixes above, read step_correct 0.

   The ff full run was still settling at its end, and its wander of 8.81 ps is close to the 10 ps row. A longer run has not been made.

Bias-line noise sets the jitter
   The estimate from the ISF and .noise first gave 16.2 (tt), 17.7 (ss) and 15.8 ps (ff) at N = 12 against the 15 ps row (model). About 11 ps came from the converter and 10 to 12.5 ps from the I_fix mirror, against 2 to 4 ps from the ring's own devices. The noise of the mirror outputs xshift and xfixed and the flicker of the nbias diode reach the ring unfiltered, since the filter sits before them. The jitter bench (``python3 -m benches.jitter``, run by hand as a command bench under ``signoff sim``) measured each change below on the fit of the unchanged blocks at its corner.

   1. xdiode, xfixed and xshift went from 4 by 1 um to 8 by 2 um, each with half an iref unit resistor in its source. The I_fix share fell from 12.5 to 3.2 ps at ss, and the estimate to 13.0 (ss) and 12.2 ps (ff). A whole unit was tried first and left the iref outputs at the edge of saturation at ss, with 6 % less current.
   2. The nbias diode, 4 by 0.5 um, became two stacks of two such units, four times the gate area at the same W/L and at the starve devices' length. The converter share fell from 11.2 to 6.6 ps at ss, and the estimate to 8.9 (tt) and 9.2 ps (ss). A single 8 by 1 um diode lowered nbias by 55 mV at ss, where the stacks raise it by 17 mV.

   With both changes and the blocks characterised again, the bench reads 8.74 (tt), 9.24 (ss) and 8.19 ps (ff) at N = 12, the worst of its points, and 8.33, 7.88 and 7.29 ps at the narrowest loop. The model bench first took its figure at the narrowest loop alone, which is not the worst point, so it now estimates at the search's band for every N and at the narrowest loop and prints the largest (8.60 ps at N = 12, band 7 at tt, ``signoff sim signoff/aurtx.toml model --corner tt``, model). The converter (6.6 to 6.9 ps at N = 12, mostly the master and the nbias stacks) and the ring's own devices (4.3 to 5.2 ps) now lead. The vco bench rows that were met stay met at every corner. Kvco/f spans 0.217 to 0.783, 0.141 to 0.641 and 0.262 to 0.841 /V at tt, ss and ff against 0.226 to 0.791, 0.147 to 0.656 and 0.270 to 0.845 before, so its lowest value falls by 3 to 4 %, and the largest band step is 12.67, 13.56 and 12.12 % against 12.69, 13.58 and 12.12 %. In the fitted loop (model) the narrowest bandwidth moved from 0.891, 0.716 and 1.277 MHz to 0.895, 0.775 and 1.231 MHz at tt, ss and ff, the widest stays at 2.95 MHz (ff), and the smallest phase margin moved from 57.0, 58.9 and 56.6 to 57.1, 59.8 and 56.1 degrees.

Benches loaded ifix with the old ring input
   After the I_fix mirror was degenerated, the ring's input sits near 1.0 V instead of 0.75 V, while the ``iref``, ``cp``, ``pfd``, ``pump`` and characterisation decks still loaded ifix with a bare 4 by 1 um diode. The ``iref`` bench therefore saw 0.25 V more headroom on its ifix output than the chip gives it. Every deck now loads ifix with a copy of the ring's input (``deck.ring_fix_input``), whose sizes a test compares with ``blocks/vco.spice``. The ``iref`` bench then reads 15.86 uA on ifix at ss, and the ``cp`` rows at ss did not move (``signoff sim``, schematic).

Loop-gain calibration
---------------------

Window, settling and target of the gain count
   The controller counts fb edges over a window of 12 N reference cycles with the filter preset at 0.486 VDD, then at the second level of about 0.30 VDD, and takes the difference D. With the window proportional to N the count is 12 times the ring frequency over the reference, so D holds Kvco alone and the pump's N units are left to nsel. The first count starts four cycles after the search, since the filter already stands at the preset. The second waits 24 cycles, about 5 time constants of the preset divider's 1.55 kOhm into C1 of 57 pF, where the rest of the step adds less than 0.05 counts. The controller then returns to the first level for 34 cycles while it raises the code from 0 by repeated addition to the code nearest D (8 + t) = 504, and releases into acquire only after that return.

   The window was chosen on the model twin (``model/calibration.py``) and the loop analysis at each search point, on copies of the committed fits with R1 at 9.3 kOhm, C1 at 57 pF, C2 at C1/24, an ideal trim table and a second level of 0.30 VDD, each target set to the same centre. Over the three corners the search points spanned the same extremes at every window, because the count's quantisation of about one count in 20 to 38 is smaller than the errors below, while each window cycle of N costs 2 N reference cycles of lock time:

   .. list-table::
      :header-rows: 1

      * - window (reference cycles)
        - target
        - search points' bandwidth (MHz)
        - least margin (deg)
        - lock time at N = 16, tt (us)
      * - 16 N
        - 672
        - 1.160 to 1.946
        - 59.69
        - 23.19
      * - 12 N
        - 504
        - 1.160 to 1.889
        - 60.04
        - 21.27
      * - 10 N
        - 420
        - 1.160 to 1.956
        - 59.63
        - about 20.0
      * - 8 N
        - 336
        - 1.160 to 1.956
        - 59.63
        - about 18.7

   The lock times at 16 N and 12 N are those of the logic bench's cold starts on the same fits (the RTL around the edge model); the other two are the 12 N lock time less the shorter windows, 1.28 us for 10 N and 2.56 us for 8 N. At 12 N the cold starts locked after 19.35, 19.67 and 21.27 us at tt for N = 12, 14 and 16, 19.35, 20.31 and 21.27 us at ss, and 19.35, 20.31 and 21.27 us at ff, against 12.3 us before the calibration. Every figure in this note is a model figure from those copies of the fits, since the fits of ``make fits`` do not yet hold the trim table and the second level.

The count sees Kvco but not the pump current
   At the calibrated trim the search points' bandwidth runs from 1.160 MHz (ss, N = 16, band 1, code 11) to 1.889 MHz (ff, N = 16, band 8, code 6), a ratio of 1.63, so neither ``bandwidth_search_min`` (1.2 MHz) nor ``bandwidth_search_max`` (1.8 MHz) is met. The least margin is 60.04 degrees. Before the calibration, at code 8, the same points ran from 0.921 to 2.136 MHz with 58.43 degrees, and every lock point from 0.619 to 3.135 MHz with 50.58 degrees; at the calibrated trim every lock point runs from 0.879 to 2.253 MHz with 57.59 degrees, inside the specification's rows at every corner.

   The cause is the pump's unit current, which the count cannot see. At code 8 the pump of N = 16 gives 39.8 uA at tt, 31.9 uA at ss and 49.6 uA at ff in the committed fits, 20 % low and 25 % high. D over the search points' bandwidth at code 8 runs from 17.1 to 17.8 counts a MHz at ff, 19.2 to 22.3 at tt and 22.4 to 25.2 at ss, so the calibration, which holds D (8 + t) alone, leaves ss narrow and ff wide. With the pump of the ss and ff fits scaled to that of tt, the same calibration gives 1.360 to 1.865 MHz with 60.18 degrees, a ratio of 1.37, which a target 8 % lower centres at about 1.26 to 1.72 MHz, inside both rows. The rest of that spread is the difference between the chord of the ring's curve from 0.30 to 0.486 VDD and its slope at the lock point, with the count and the trim step.

   The fix is either a pump reference that holds its current over the corners within about 5 %, or a count that takes in the pump, such as the fb edges counted while the pump alone slews the filter for a fixed number of reference cycles. Neither is built; the rows stay on the pending list with these figures.

Target set on the remade fits
   The figures above held R1 at 9.3 kOhm at every corner. In the fits of ``make fits`` R1 follows the resistor corner (9.34, 11.18 and 7.80 kOhm at tt, ss and ff), as the pump's reference resistor does, so Icp R1 and with it the bandwidth hold far better over the corners than the pump current alone. On those fits with a target of 504 the search points ran from 1.328 to 1.770 MHz, inside both bandwidth rows, but the least margin at the search points was 58.90 degrees at ss, N = 12 and code 19, against the ``phase_margin_search`` row's 60. At ss the zero sits at 0.22 MHz, so 1.77 MHz lies eight times above it, past the margin's peak at five times. Targets of 480, 464, 450 and 440 gave 1.250 to 1.655 MHz with 59.90 degrees, 1.250 to 1.598 MHz with 60.37 degrees, 1.168 to 1.598 MHz and 1.168 to 1.528 MHz over the three corners (the model twin and the loop analysis on the committed fits, run by hand). The target was set to 464, and the model bench run on its own at tt then read 1.250 to 1.589 MHz and 61.64 degrees at the search points, and 0.909 to 1.878 MHz and 60.10 degrees over every lock point. The fix named above, a count that takes in the pump, was not needed and is not built.

   The detector's kink raised its gain near zero error, and the target of 464 assumed it. With the kink mended (Kink in the detector transfer at ff and 125 C) the gain between the smallest errors at N = 16 fell from 1.214, 1.322 and 1.218 to 1.010, 1.079 and 1.036 at tt, ss and ff, and at 464 the search points ran from 1.113 to 1.443 MHz, below ``bandwidth_search_min``. Targets of 520, 540, 560 and 580 gave 1.185 to 1.508 MHz with 60.75 degrees, 1.267 to 1.640 MHz with 60.68, 1.267 to 1.640 MHz with 60.29 and 1.336 to 1.705 MHz with 59.47 over the three corners (the model twin and the loop analysis on the fits of ``make fits`` of that change, by hand). The target is 540 in ``rtl/gain_cal.sv`` and ``model/calibration.py``.

The calibrated loop at the crossings
   The model bench, with its own characterisation, was run at the four crossings (``make -j8 crossings`` on c89b280, the crossings page, model with the extracted pfdcp cell). The lock time held within 22.77 us and the pull-in error within 8.03 ns at every crossing, and ``filter_c_ratio`` read 23.76 to 24.27. Three cases miss rows that tt, ss and ff meet:

   - At ss and -40 C and at ss with low resistors and 125 C, the lock points at the top of the control range, N = 16 in band 2 at 1.259 V and in band 4 at 1.262 V, read 0.661 and 0.664 MHz against the 0.7 MHz of ``bandwidth_min``, and the second 53.98 degrees against the 55 of ``phase_margin``. There the ring's gain falls, and the calibration, which counts in the band that the search finds between 0.30 VDD and the preset, chooses codes 6 and 14 for bands that the search does not end on from the preset. The search points themselves read 1.115 to 1.373 MHz and 62.42 degrees at ss and -40 C, so ``bandwidth_search_min`` misses there by 0.085 MHz, at N = 12 in band 3, where the detector's gain is 1.056 against 1.14 to 1.2 at the three corners.
   - At ff, 1.71 V and 125 C the detector's gain beside its static phase reads 1.55 to 2.06 times Icp, the kink of the note Kink in the detector transfer at ff and 125 C, since mended. The count holds Kvco and not the detector's gain, so the search points run from 1.813 to 2.782 MHz with 55.54 degrees at N = 14 in band 8, against the 1.8 MHz and 60 degrees of the project's search rows; the specification's 3 MHz and 55 degrees still hold.
   - The jitter meets its 15 ps at every crossing, and its 10 ps stretch is missed at ss and -40 C (13.48 ps) and at ff with high resistors and -40 C (12.97 ps).

   With the detector drawn again for its kink and the target at 540, the margin part of the model bench read 54.03 degrees and 0.6658 MHz at ss_rc_low, 1.190 MHz for the search points at ss_cold and 1.933 MHz for them at ff_hot_low (run by hand, model). These stand on the pending list as ``model_crossings``. A calibration that reads the gain on both sides of the preset would mend the first.

Characterisation
----------------

The model bench and the loop bench fit the edge-by-edge model to the blocks of one corner. ``benches/characterise.py`` measures the filter's R1, C1 and C2 from an AC sweep, the pump currents from DC sweeps of vctrl, the detector's pulse widths, delay and zero-error charge, the divider delays and the ring's tuning curve in every band at nine vctrl levels. Each ring level is a transient from its own operating point with one ring node kicked, at 50 or more time steps a ring cycle and trap integration. Each level's run is bounded by the same level of the band before it, so the five low and the four high levels run as two lanes side by side, and a level whose run holds too few periods or too few steps a period is run again with a longer stop and a finer step. The detector's charge against error runs after the ring curves, at each N's lock voltage, in a run of the errors up to 200 ps and a run of the 1 ns errors side by side, and no bench has more than four ngspice runs under way. The loop and model benches each characterise their corner in their own folder, the loop bench with the transfer at N = 16 alone.

Ring runs dominate the time
   In the model bench at tt the ngspice runs of the characterisation took 244 s of wall time, 178 s of it in the 17 ring runs (``signoff sim signoff/aurtx.toml model --corner tt`` on 8 loaded cores, schematic). A run of ``python3 -m benches.characterise`` at ss with the same ngspice settings took 254 s of processor time, 189 s of it in the ring runs. An operating point of the ring deck costs about 0.16 s of the roughly 10 s that each band takes, and starting ngspice about 2 s.

A vctrl staircase a band was slower and read low
   One transient a band with vctrl stepped through the nine levels was tried first. A step of 0.125 V moves the ring by 2 to 6 % in its first period and leaves a tail of about 0.2 % that the converter's level shift takes tens of nanoseconds to remove. With 5 ns of settling a level the staircase read up to 0.66 % below the per-level runs at tt (0.36 % on average) and its ring runs took 194 s against 178 s, since one step limit has to serve the band's fastest level. It was not kept.

Shorter per-level runs
   Since each level starts from an operating point where the converter has already settled, the runs now stop after 4.5 periods of the slowest bound instead of 5.5 and drop only the first rising edge. In the model bench the characterisation took 210 s of ngspice processor time at tt, 209 s at ss and 281 s at ff, the ring runs 152, 157 and 199 s (``signoff sim signoff/aurtx.toml model --corner X``, schematic). The same characterisation at tt took 241 s in a later run while more benches shared the cores, so these times move by about a sixth with the load. The whole bench took 6.0, 5.8 and 7.0 minutes of processor time. Against the earlier runs the tuning curves differ by 0.08 % rms at tt and 0.07 % at ss, and by at most 0.31 and 0.30 %, with one of the 144 points at each corner beyond 0.3 %. No level needed a second run at any corner. At 50 steps a cycle the trapezoidal rule alone lengthens the period of a linear oscillator by about 0.13 %, and that error moves with each run's step limit.

Transfer's zero-error point failing its repeat check at ss
   With the redrawn detector the model bench at ss stopped in its characterisation: the transfer's zero-error point read 2.672 and 2.698 fC in its two measured cycles, 0.026 fC apart against the 0.02 fC floor, since a share of Icp times a zero error allows nothing more. The six cycles of that point read 2.618, 2.665, 2.682, 2.694, 2.672 and 2.698 fC, so the spread is step noise of the 100 ps limit and not a drift. A point's measured cycles may now also differ by 2 % of their own mean charge, and the same bench then read a detector gain of 1.42 at ss (``signoff sim signoff/aurtx.toml model --corner ss`` by hand, and the CI run of 2cc8a6c).

Held sink current still settling at ss and -40 C
   With 3.25 uA pump units the ``pfdcp`` bench at ss and -40 C stopped because the held sink current moved from -17.68 to -17.70 uA (0.11 %) over the last 150 ns of its 500 ns hold, against 0.1 %. The lower current settles the units' mirrors more slowly. The sink current is now held for 700 ns and read over its last 150 ns, and the bench at ss and -40 C then read a gain error of 20.17 %, monotonic, with an offset of 28.25 ps (CI run of 2cc8a6c).

Pump sweeps under the sign-off's ngspice settings
   With the HSPICE compatibility mode that the sign-off sets for ngspice, every point of the pump's DC sweeps needed gmin stepping (150 against 18 without it), and the pump runs took 20 to 25 s instead of 4 s. This was not changed.

The model's static phase stood 20 to 54 ps from the transistor loop's
   The characterisation drove fb from two kit inverters through 1 kΩ and measured one transfer, at N = 16 and 0.875 V, which the model then scaled by each N's pump current. The loop drives fb from the ``divm`` output stage and locks at its own voltage at each N. The model settled at -37.2 ps at every N at tt, where the transistor loop stood at -17.3 ps (design review, Review of the redrawn detector and the loop designed again, F3). The characterisation now drives fb through a copy of the ``divm`` output stage, the same copy that the ``pfd`` bench uses, and measures one transfer for each N at the lock voltage of the band that the search finds from the preset. The ring curves of the same run give that band and voltage, so the transfer runs follow the ring runs. At tt the model now settles at -25.0, -22.0 and -15.9 ps at N = 12, 14 and 16 (``model`` bench at tt on a copy of the working tree), and the local gains are 1.136 and 1.139, 1.154 and 1.205, and 1.159 and 1.162 on either side of those phases. At ss the model settles at -39.7, -43.4 and -44.6 ps, where it stood at -69.1 ps before and the transistor loop at -15.2 ps, so about 29 ps remain unexplained at ss. The transistor figures come from the loop run of the design review, on the filter before it was derived again at C1/24, and no transistor loop has yet been run on the present blocks.

The detector's inputs stood 1.5 ps apart after the skew was taken off
   The skew run measures fb's pin edge against ref's with both sources switching together, and the detector run moves fb's source by that skew. With the ``divm`` stage driving fb the inputs of the detector run still stood -1.50 ps apart at tt, past the 1 ps that the zero-error figures allow. In the skew run fb's edge arrives about 196 ps after ref's has set the detector, so the inputs likely load their drivers otherwise than when the edges meet, though that cause was not isolated. A detector run whose inputs stand apart is now run again with fb moved by what is left, up to three runs. The second run at tt stood -0.21 ps apart, and the transfer runs take the same corrected lead, so their zero points lay within 0.3 ps of zero error. At ss the first run stood -0.58 ps apart and needed no second, and the transfers' zero points lay at -1.5 ps, inside the model's 2.5 ps zero band.

The characterisation takes longer
   Three transfers of 17 points each cost more than the one of 13 points. At tt the characterisation took 205 s of wall time and 664 s of ngspice processor time before, and 518 s and 1589 s with three parts for each N. Twelve parts, the longest first, fill three rounds of the bench's four ngspice workers, and the characterisation then took 371 s and 1339 s at tt and 541 s and 1761 s at ss, with other benches running beside it on the same machine.

One transfer run for each N, without the 500 ps point
   The transfer's lead-ins and its 500 ps point cost time but add nothing that the loop analysis reads. On the fits of the previous commit the charge at 500 ps lay within 1.79 % of the line from the 200 ps point to the 1 ns point at ff and within 0.81 % at tt and ss, while that line misses the 200 ps point by up to 16 % at ff, where the charge bends between 100 and 200 ps, so the 200 ps point stays. Each N's transfer now runs in one part, zero error and the small errors first, with errors of 5, 10, 20, 50, 100, 200 and 1000 ps of both signs, and still two settling cycles a point, since one settling cycle passed the repeat check but read the bandwidth at tt 1.4 % lower. ``make fits`` on this tree took 502 s of wall time at ss and 549 s at ff with the three corners side by side on the 8 cores. Against the fits of the previous commit the model bench's figures moved by at most 0.05 degrees of margin, 0.6 % of bandwidth and 0.2 ps of static phase at every corner (``model.rows`` on both sets of fits, run by hand, model):

   .. list-table::
      :header-rows: 1

      * - corner
        - least margin (deg)
        - bandwidth over every lock point (MHz)
        - search points' margin (deg)
        - search points' bandwidth (MHz)
      * - tt
        - 60.10, now 60.13
        - 0.9091 to 1.878, now 0.9098 to 1.8736
        - 61.64, now 61.64
        - 1.2501 to 1.5885, now 1.2500 to 1.5882
      * - ss
        - 57.52, now 57.49
        - 0.9798 to 1.9209, now 0.9820 to 1.9250
        - 60.37, now 60.33
        - 1.3404 to 1.5980, now 1.3433 to 1.6036
      * - ff
        - 59.22, now 59.19
        - 1.0506 to 1.8129, now 1.0470 to 1.8190
        - 60.80, now 60.82
        - 1.3341 to 1.5369, now 1.3417 to 1.5330

   The search points' static phases on the new fits are -25.1, -22.1 and -16.0 ps at tt, -39.8, -43.5 and -44.6 ps at ss and -15.2, -11.4 and -11.0 ps at ff for N = 12, 14 and 16.

1 ns points apart in the filter fault's copy
   In the CI run of c78f8ca the planted filter fault's model bench stopped at tt in its characterisation. The -1 ns point of N = 12 read pin errors of -993.1 and -1003.2 ps in its two measured cycles, 10.3 ps apart against the 9.98 ps that 1 % allows, so the fault's margin row gave no value at tt and the fault counted as not caught, though its margin read 49.02 and 39.14 degrees at ss and ff. At the default reltol each pin edge of those runs fell on one of two places about 10 ps apart, and the same point without the fault had read 8.8 ps apart. On the faulted deck reltol=1e-4 put every measured cycle within 0.4 ps of 1 ns for 41 s of processor time against 22 s, and a 100 ps limit at the default reltol within 3 ps. The 1 ns runs now take reltol=1e-4, and their charge at 1 ns moved by 0.7 % (the transfer deck of N = 12 at tt rerun by hand in that run's folder, extracted pfdcp).

Sign-off time
-------------

Each bench now prints the processor time of each of its ngspice runs by name, and its totals, after its figures. ``python3 -m benches.times build/signoff/aurtx build/signoff/pfdcp`` tabulates them by bench and corner from a sign-off run's folders. The figures below were taken on the eight cores of this machine while up to five benches ran beside each other, at a load of 20 to 30, so each processor time is about two to three times what the same run takes alone. Each before and after pair was run under the same load.

One fit a bench
   The loop and model benches read one fit a corner from a store in ``build/fits``, so one bench read results that another had made (design review, Review of the calibrated loop, G4 and G5), and a planted fault could read a fit made before the patch. Each bench now characterises its corner in its own folder, and the store is gone. The characterisation therefore runs twice a corner in the spec stage, once in the loop bench and once in the model bench, and again at every corner in the fault stage for the filter's fault.

Rows held twice, and a fault aimed at a short bench
   ``signoff/aurtx.toml`` held ``pfdcp_offset`` and ``pfdcp_offset_cold`` as well as ``signoff/pfdcp.toml``, so the ``pfdcp`` bench ran at every corner in both configurations. The two project rows now stand in ``signoff/pfdcp.toml`` alone, and the aurtx configuration runs the bench only at ss, 1.71 V and -40 C, for the specification's gain error and monotonic rows. The planted fault that reverses the trim named ``bandwidth_max``, which made the model bench characterise every corner again. It now names ``iref_trim_monotonic``, which the ``iref`` bench reads in seconds, and on a copy with the patch that bench read ``trim_monotonic`` 0 and a ratio of 0.206 at tt (``signoff sim signoff/aurtx.toml iref --corner tt`` by hand, schematic). The filter's fault keeps ``phase_margin``, the model row that one circuit fault must move.

A characterisation of 8 processor-minutes a corner was not reached
   The characterisation took about 1110 s of ngspice processor time at tt on a quiet machine, 810 s of it in the three transfer runs and 153 s in the 33 ring runs. Three cuts were made. The detector's skew and zero-error runs now take a 100 ps step limit with ``trtol=1``, as the transfer runs do, and two measured cycles instead of three, and at tt the detector then lined up on its first run, so its repeat run was left out. The 1 ns points of each transfer run in a run of their own beside the small ones, at a 250 ps limit, with their measured cycles allowed 1 % of the error apart. With 200 ps in that run as well, the measured cycles of -200 ps stood 9.8 ps apart at ss and the characterisation stopped, so 200 ps went back to the tight run. Adding ``klu`` to the decks saved nothing, since an 8-cycle transfer deck took 86.1 s with it and 86.7 s without, with the same time points. One settling cycle instead of two moved bandwidths by up to 1.3 % on the same tables, so two stay. Under the same load the characterisation at tt went from 2821 to 2593 s of processor time, about 1040 s on a quiet machine, against the 8 minutes aimed at (``signoff sim`` of the characterisation alone at tt, schematic with the extracted pfdcp). Against the committed fit at tt the model's figures moved by at most 0.93 %: the least margin from 60.13 to 60.17 degrees, the bandwidth from 0.9098 to 1.8736 MHz to 0.9131 to 1.8668 MHz, the search points' bandwidth from 1.2500 to 1.5882 MHz to 1.2561 to 1.6030 MHz, and the static phases at N = 12, 14 and 16 from -25.10, -22.12 and -16.02 ps to -25.18, -22.19 and -16.05 ps (model on both fits). A skew that moved by about 0.25 ps between two runs with the same settings alone moved the search points' widest bandwidth from -0.73 to +0.93 %, so the 1 % check sits at the fit's own repeatability. The ring runs and a lead-in of one cycle were not cut. The cut was checked at tt only before ``make fits`` made the fits of all three corners from it.

The pfdcp transfer in four runs
   The ``pfdcp`` bench measured its transfer in one run of 102 cycles, 1521 of its 1681 s of processor time at tt under load. It now runs the errors in four runs side by side with the held-current run: 0, 20 and 30 ps first, so that the zero point and the slope at 20 ps see the same history as before, then 40 to 70 ps, 100 to 200 ps, and 700 ps to 1 ns, in which 1 ns stays after 700 ps because after 500 ps its charge moved by 0.04 fC and the gain error at -40 C by 1.1 %. The straight points at 300 and 500 ps are left out, which leaves the ten a side that the transfer's fit needs. Every run keeps ``reltol=1e-4 trtol=1`` and its 100 ps limit. At tt the processor time fell from 1681 to 1054 s and at tt and -40 C from 1709 to 1129 s, with the gain error moving from 33.078 to 33.053 % and from 12.509 to 12.501 %, the offset from 21.293 to 21.341 ps and from 2.5546 to 2.5552 ps, and the slope by 0.23 % (``signoff sim signoff/pfdcp.toml pfdcp --corner tt`` before and after, extracted). The 3 processor-minutes aimed at a run were not reached, since ten points a side and two settling cycles at 1 ns set about 92 cycles.

Block benches
   The ``iref`` bench's step run now covers 5 to 45 ns at a 20 ps limit instead of 20 to 80 ns at 5 ps. The ``cp`` bench sweeps the pump from 0.3 to 1.35 V in 0.05 V steps with the ends of both mismatch windows as points of their own, and its leakage from 0.45 to 1.3 V in 0.17 V steps. The ``div`` bench runs its 13 runs side by side, its counting runs at 25 steps a period and its power-up at 10. The ``pfd`` bench reads one cycle of each case, since a second repeated the first within 0.001 ps. At tt the processor time fell from 30.7 to 17.5 s for ``iref``, from 364 to 91 s for ``cp`` (337 to 70 s at 125 C and 1.71 V), from 884 to 370 s for ``div`` and from 472 to 200 s for ``pfd`` (595 to 362 s at -40 C), with every figure the same within 0.02 % and 0.001 ps (``signoff sim signoff/aurtx.toml BENCH --corner tt`` before and after, extracted pfdcp in ``pfd``). These were not rerun at ss and ff before the CI run. A pump bench that ran the nominal sweep and alignment once for all its samples and copied them into each sample's folder was tried and not kept, since a bench reads only what it makes in its own folder.

The vco bench was not cut
   The vco bench's 4.5 us settling run at a 50 ps limit takes about 590 s a corner. A power-up with the ring held still at a 10 ns step, followed by the settled deck started from the filter's voltage at its end, took about 40 s and read the I_fix error at tt as +0.014 % against -0.030 %, but a ring held still is not the circuit's own start-up, so it was not taken. In the band runs a step limit of 1.5 times moved frequencies by -0.10 to -0.18 % and Kvco/f at single levels by up to -0.85 %, and twice the limit moved frequencies by up to -0.40 %, so the limit stays.

The ring's power-up is a bench of its own
   The vco bench ran its 16 band sweeps and its two fixed current runs at every case, so at ss, 1.71 V and -40 C, where only ``ifix_settling_cold`` is held, it ran the band sweeps as well, about 30 minutes of processor time under load for no row. The two fixed current runs are now the ``ifix`` bench, the same module with ``--part ifix``, and the band sweeps with the fastest run are the ``vco`` bench with ``--part bands``. The rows ``ifix_settling`` and ``ifix_settling_cold`` read ``ifix.error_pct``. On its own the ``ifix`` bench read -0.030 % at tt, as the vco bench did in the CI run of 09f0e09, and -0.006 % at tt and -40 C, in 595 and 644 s of processor time, 585 and 634 s of them in the power-up run (``signoff sim signoff/aurtx.toml ifix --corner tt``, schematic, at a load of about 5).

The small-error transfer runs on the loop's side
   Each N's small-error transfer run held 0, 5, 10, 20, 50, 100 and 200 ps of error on both sides, 54 reference cycles, and the three runs took 1534 of the 2396 s of processor time of a characterisation at tt. The loops settle with fb leading by 11 to 45 ps, where the model reads the transfer's local slope, and the loop bench's 600 ps step comes back through the leading errors, so every leading point stays. Of the lagging errors the model reads 5 ps for its small-error gain and the rest only in the pull-in, whose worst error lies beyond 1 ns, and in the lock time. The run now holds 5, -5, -10, -20, 50, -50, -100 and -200 ps, 34 cycles, and the 1 ns run is unchanged. Zero error is not run, since no loop sits within 5 ps of it, and the lagging 10, 20, 100 and 200 ps are left out, so the lagging side has 5 and 50 ps and 1 ns alone. On the committed fits with those points taken out, the pull-in and the lock time did not move at tt, ss or ff. Each step from one error to the next stays within 100 ps. With ``make fits`` run again (``signoff sim benches/fits.toml characterise --corner tt,ss,ff``, extracted pfdcp, under load) the three small runs took 997, 930 and 901 s instead of 1534, 1470 and 1527 s at tt, ss and ff, 35 to 41 % less, and the characterisation 1881, 1763 and 2006 s instead of 2396, 2294 and 2614 s. Every other run of the characterisation gave the same table to the last digit.

   Against the fits made before, the model's figures moved by less than 1 % or 1 ps except two. The margin moved from 60.17 to 60.12, 57.47 to 57.56 and 59.22 to 59.26 degrees at tt, ss and ff, the narrowest bandwidth by -0.57, -0.48 and +0.48 %, the widest by +0.45, -0.46 and +0.25 %, the static phases by at most 0.17 ps, and the lock time, the pull-in and the filter ratio not at all. The widest bandwidth of the search points moved by +1.18 % at tt (1.603 to 1.622 MHz) and -1.00 % at ss, and the detector gain that the characterisation prints by -1.12 and -1.80 % (1.209 to 1.196 at tt and 1.348 to 1.324 at ss, not a row). With two settling cycles a point still carries about -0.5 % of the charge step from the point before it, and that share explains 84 % of the charge differences at -10, -20, -100 and -200 ps. The old order ran each leading point after its lagging twin, a step of twice the error, which biased the leading charges by up to 88 aC at -200 ps at tt. A run of the new order with four settling cycles at tt, N = 16, put the new charges at -200, -100 and -20 ps 21, 14 and 3 aC from its own, against 112, 63 and 13 aC for the old, and the widest search bandwidth -0.97 % from it with the new table against -2.12 % with the old, so the new table is the nearer (model on both fits, ``model.rows`` called on each). The printed detector gain comes from the 5 ps points over a 10 ps span, where a 0.2 ps shift in a pin error moves it by 2 %. The logic bench read no failure in its 129 scenarios on either set of fits (``signoff sim signoff/aurtx.toml logic``).

The pump's lead-in and sweep
   Each of the pump's 60 mismatch sample runs makes its own nominal sweep, alignment, lead-in and zero-error run. The lead-in only has to leave the detector's nets at their rails, and it now runs at ``reltol=1e-3 trtol=1`` under a 250 ps limit, which took it from 762 to 230 time points. Under the sign-off's ngspice settings every point of the nominal dc sweep fails its first Newton iterations and ends in gmin stepping, so the sweep gives up after 10 iterations instead of 50, which took it from 22453 to 16658 iterations at tt with the same currents to the last digit. Which device of the pump, reference or bias makes the sweep need gmin stepping was not found. Over 8 samples at tt the offsets moved by at most 0.0033 ps, and over 4 samples at ss not at all (``signoff sim signoff/aurtx.toml pump --samples 8``, extracted pfdcp). The processor times before and after were taken at loads of 5 to 7 and 9 to 14, which swamp the saving, so it is estimated from the counts at about 15 % of a sample run. The zero-error run at ``reltol=1e-4 trtol=1`` under a 100 ps limit halved its steps but moved the samples' offsets at ss by up to 0.505 ps and the nominal offset by 0.70 ps, so it keeps the default trtol at 20 ps.

Tests beside the sign-off
   ``.ci/run`` ran the tests, the RTL checks and the drawing of the cell one after another before it started the sign-off, about two minutes in which one core worked. It now draws the cell, starts both configurations, and runs the tests and the RTL checks beside them, and its status fails when any of them fails.

The transistor run found its own lock
   The transistor run started at the model's static phase and at the vctrl that two held runs put the ring at N times the reference, and read the ten cycles before its step at cycle 24. At tt its error still fell by 0.4 ps a cycle there (design review, Review of the calibrated loop). It now runs in the specification's two-run form, with every run at the closed runs' 10 ps step. Two held runs side by side, 1.5 mV either side of the fit's lock voltage, read the ring's frequency and vctrl from 83 ns, and the line through them gives the transistors' lock voltage. Two short closed runs side by side from that voltage, 5 ps either side of the model's static phase, give the error's drift over two cycles against the first error read, and the line through them gives the zero-charge error and the phase to set for it. The lock run of ten cycles and the step run start from that state side by side. On the committed fit at tt the held runs read 800.2835 MHz at 0.884667 V and 801.3264 MHz at 0.887667 V, which put the lock at 0.88385 V, and the phase runs read first errors of -26.60 and -21.65 ps with drifts of -0.91 and -3.06 ps, which put the zero-charge error at -28.7 ps (``benches.loop`` on the committed fit by hand without the sign-off's ngspice settings, every block on transistors with the extracted pfdcp).

Start transients of the held and closed runs
   A run started from ``.ic`` is not in its own steady state. In the held run, which has no reference edges, vctrl stood 0.47 mV above the C1 node about 1 ns after the first fb edge, and which device passed that charge was not isolated. R1 spread that charge onto C1 in about 20 ns, with a tail of about 40 ns, and meanwhile the ring's period rose from 1247.4 to 1248.7 ps. Held runs are therefore read from 83 ns, when vctrl stood within 17 uV of the C1 node. Releasing hold in a closed run kicked vctrl by another 0.6 mV and C1 by 18 uV, and a lock run started that way at a 25 ps step spread 4.6 ps over its ten cycles. The closed runs therefore pump from time zero, with a reference edge at the set phase before each fb edge from the first, and read their cycles from the first fb edge after 65 ns. The loop then pumps through three cycles before the first error read, so that error follows the set phase by only 0.495 of its change, and a first version that took the error to stand off the set phase by a constant started its lock run 2.3 ps from the zero-charge error. Its ten cycles then spread 2.45 ps, from -26.39 to -28.84 ps, and each drift matched the line of the phase runs. The set phase now comes from the line through the two runs' first errors. That lock run read a static phase of -27.90 ps, 11.88 ps from the model's -16.02 ps, its step run a model agreement of 2.9 %, largest at the eighth cycle after the step, and a power of 2.777 mW.

The lock run at ss still drifts
   With the set phase from the line through the first errors, the lock run's ten cycles spread 0.45 ps at tt, from -29.12 to -28.67 ps, and 0.23 ps at ff, around -12.70 ps, but 5.84 ps at ss, where the error fell to -46.85 ps and then rose faster each cycle to -41.01 ps (``benches.loop`` on the committed fits of ``make fits`` by hand, the three corners side by side, without the sign-off's ngspice settings; in the CI run of 1b6c356, with them, the held ring at ss ran 660 ppm faster at the same vctrl and at tt 0.3 ppm slower). At ss the ring's period rose by 64 ppm from 100 to 240 ns of the run while the C1 node fell by 13 uV, where at tt it held within 3 ppm, so a bias of the ring still settles during the ten cycles at ss, and the held runs, read from 83 to 120 ns, see less of it. Which node settles was not found. The static phases read -28.89, -44.81 and -12.70 ps against the model's -16.05, -44.55 and -10.99 ps, 12.84, 0.26 and 1.71 ps apart, so the model now stands furthest from the transistors at tt, where it stood 4.30 ps off when the transistor run was read during its pull-in. The step runs of twelve cycles read a model agreement of 3.3, 3.3 and 1.0 % and a correction of the right sign, and the lock runs a power of 2.777, 2.357 and 3.295 mW. The bench's ngspice runs outside the characterisation took 2846, 3198 and 2955 s of processor time over 1285, 1216 and 1299 s of wall time, the settling run 573, 1058 and 635 s of it, the two held runs about 550 s, the two phase runs about 560 s, the lock run about 510 s and the step run about 630 s.

A step run as long as its row
   The step run read the error through its undershoot, 21 cycles after the step at tt, and took 1220 s of processor time, a third of the bench's 3725 s of ngspice time outside the characterisation. Twelve cycles after the step the error had come back by 95 % of it, and the model and transistors stood furthest apart at the eighth, so the step run now ends twelve cycles after its step. The correction's sign needs vctrl to fall three edges into the step and the error to have come back by half the step by the end of the run.

The loop bench's fit holds N = 16's transfer alone
   The loop bench's runs read the model at the bench's own N alone: the controller's cold start, the calibration's trim, the model's static phase, its drift against the start phase and its step response. Its characterisation now measures the detector transfer at that N and at N = 16 only, which leaves out the transfer runs of two N, 1212 of the characterisation's 2508 s of processor time at tt in a make fits run beside other benches, while the model bench still measures all three. A fit that lacks an N's transfer fails when the model asks for it there. On the committed fits with the transfers of N = 12 and 14 taken out, the cold start found the same band at tt, ss and ff (4, 1 and 8), the calibration the same trim (6, 10 and 5), and the model's static phase and drift were the same to the last digit (``benches.loop`` functions on the committed fits by hand, model).

Jitter runs
   ``klu`` now runs the jitter estimate's tuning and ISF transients, and the noise sweeps stop at 2 GHz for the ring and at 26 MHz for the bias lines, on the same frequency points below. The pump's noise run goes beside the ring's runs. At tt the converter's share at N = 12 moved from 7.386 to 7.363 ps and the worst jitter from 9.302 to 9.284 ps, and at ss and ff nothing moved by more than 0.07 % (model bench's jitter estimate on the committed fits, run by hand). Fewer kicks, kicks every two cycles or a shorter warm-up each moved the ring's white or flicker share by 2.9 to 6.8 %, because the kicks' phases follow the whole schedule, so the ISF schedule stays.

The CI run of 90c96e7 was stopped at 44 minutes
   The first CI run in which every bench makes its own fit ran ``signoff/aurtx.toml`` and ``signoff/pfdcp.toml`` side by side, and the sign-off gave each up to eight benches at once, each of which runs up to four ngspice processes, so the load stood between 23 and 39 on the eight cores. After 44 minutes the ``pfdcp`` configuration's spec stage had ended, with 16.4 to 18.3 minutes of processor time and 21.0 to 23.0 minutes of wall time a case, 12 of the 60 pump samples had run, at 1.4 to 1.7 minutes of processor time each, and the three loop benches were still in the transfer runs of their characterisations. The run was stopped there, since at that pace it would have passed CI's 120 minutes. By the bench times measured in this work, some of them under load, the whole run holds about 690 processor-minutes: about 160 in the loop benches (characterisation with N = 16's transfer alone, the settling run and the six transistor runs), 160 in the model benches and the filter's fault, each with a full characterisation and the jitter runs, 165 in the vco bench's four cases, about 60 in the pump's samples, 55 in the ``pfdcp`` bench, 42 in the gate bench and the rest in the small benches. Eight cores need at least 86 minutes for that. The largest items left are the vco bench's band runs, about 30 minutes of processor time a case, whose step limit and holds each moved the figures when cut, and the characterisation's transfer runs and ring runs, which each bench now runs for itself. ``.ci/run`` printed its own processor time on the stop (2656 s of wall time and 4352 s of processor time of the processes it had waited for by then, the tests, the RTL checks and the layout).

The CI run of 1b6c356 showed where its time goes
   A second CI run, with the loop bench's fit at N = 16 alone, was stopped at 52 minutes, before the session that ran it ended. By then the ``pfdcp`` configuration's spec stage had ended with 901 to 1020 s of processor time and 1180 to 1269 s of wall time a case, the vco bench had ended at tt and ss with 2468 and 2215 s of processor time over 2174 and 2014 s of wall time, 42 pump runs had ended, and the loop benches had passed their characterisations, the controller's cold start, the calibration and the held runs and were in their phase runs at every corner. Their characterisations took 2109, 2052 and 2317 s of wall time at tt, ss and ff, and each held run 450 to 576 s of ngspice analysis time. The held rings read 800.2832 and 801.3261 MHz at tt, within 0.4 ppm of the hand runs, and 799.9947 and 800.8998 MHz at ss, 660 ppm faster than the hand runs without the sign-off's ngspice settings, at the same vctrl. So the loop figures at ss and ff in these notes from hand runs are not yet the sign-off's.

The CI run of 15d1fef was stopped at 60 minutes
   A third CI run, with the cuts above, was stopped after 60 minutes, once its order of work was plain. The ``pfdcp`` configuration had ended in SIGNOFF PASS, its four transfer cases at 914 to 1037 s of processor time over 1199 to 1294 s of wall time each. The vco bench's band sweeps took 1450 to 1760 s over 1514 to 1608 s of wall time. The loop benches had passed their held and phase runs at every corner by 44 minutes and were in their lock and step runs, and the settling runs at tt and ff had ended at 50 and 57 minutes. But the model benches had started only at 43 minutes. The sign-off gives each configuration one bench a core, and its rows put the 60 pump samples, each a run of one ngspice process, ahead of the model benches, so with the vco and loop benches in six of the eight slots the samples went through two, and the gate, pfd, cp, div and ifix benches would have followed the model benches through whatever slots were left, with the fault stage after them all. The next run gave the aurtx configuration one and a half bench slots a core (``signoff run -j``, 12 here) and the ``pfdcp`` configuration a quarter, so that its four cases run two at a time. At its start 39 ngspice processes took 14.2 GB of the 23 GB of memory at most.

The CI run of 700ea81 ended in a time-out
   With twelve bench slots the model benches started at 38 minutes instead of 43, but every bench shared the cores with more others, and the loop benches, the longest chain, took 93 to 96 minutes of wall time with 4515 to 4979 s of processor time, where the run before had passed their held and phase runs by 44 minutes. The model benches' characterisations took 34 minutes, and the sign-off stopped each model bench at its 40 minutes in the jitter runs, so every model row gave no value and the run ended in SIGNOFF FAIL. The ifix benches came last in the order of the rows and their 4.5 us runs, 630 to 995 s of processor time over 14 to 20 minutes, ended the spec stage at 6049 s. The vco bench took 27 to 31 minutes, the gate bench 641 to 877 s of processor time over 34 to 43 minutes, and the ``pfdcp`` configuration ended in SIGNOFF PASS with its spec stage at 2133 s. The loop's rows read as the pending list has them: the lock run's ten cycles spread 0.36, 2.58 and 0.91 ps at tt, ss and ff, the static phase -28.81, -46.15 and -13.57 ps, 12.92, 1.73 and 2.61 ps from the model's, and the model agreement 3.1, 2.8 and 1.1 % (loop bench, every block on transistors with the extracted pfdcp). The benches of the spec stage that ended took 574 processor-minutes, the 63 pump runs 1.39 each on average, and the ``pfdcp`` configuration's four cases 69, so with the model benches and the fault stage the run holds about 900 processor-minutes. On this machine one transfer deck of the characterisation took 35.2 s of processor time alone, 45 to 46 s with four copies side by side, 53 to 67 s with eight and 51 to 64 s with sixteen, so eight cores give about 4.7 times the work of one, and a run in CI takes about 1.7 times its processor time alone. The fault stage took 1053 s, and in it the filter's fault could catch nothing, since ``phase_margin`` had given no value without the fault either. ``.ci/run`` took 7130 s of wall time and 51975 s of processor time (user 51617 s, system 358 s), 118.8 minutes, with the model benches' jitter runs cut short by their time-out. The top level is back at one bench slot a core, the model bench has 90 minutes, the gate bench 60 and the pfd and ifix benches 45, and the ifix rows stand first among the project's rows, so that their long runs start early. That state has not been run whole, and by the processor time above, with the model benches' jitter runs added, eight cores need about 115 minutes for it.

The gate bench's runs side by side
   The gate bench ran its eight runs one after another, so beside the other benches it took 34 to 43 minutes of wall time for 641 to 877 s of processor time. After the band search the enable, disable and band-write runs, the reference stop with its preview and the sweep of gate phases are independent, and they now go side by side. At tt every figure was the same to its printed digit, with ``gate_min_phase`` at 47.38 %, and the bench took 644 s of processor time over 583 s of wall time (``signoff sim signoff/aurtx.toml gate --corner tt`` by hand during the fault stage of the CI run of 700ea81, extracted pfdcp).

The CI run of c78f8ca
   The first CI run with the detector drawn again for its kink took 6385 s of wall time and 47542 s of processor time, its spec stage 5383 s and its fault stage 975 s, so one bench slot a core, the model benches' 90 minutes and the gate bench's runs side by side brought the run from 118.8 to 106.4 minutes. The loop benches took 77 to 87 processor-minutes and 80 to 84 minutes of wall time a corner, the model benches 36 to 41 and 32 to 35, and the new ``margin`` bench at ff, 1.89 V and 125 C 21.2 and 8.9. The ``ifix`` and other project benches started only once the benches of the specification's rows had taken their slots, so the ``ifix`` benches started about 80 minutes into the run and the last of them was still under way at 90 minutes. The benches took 716 processor-minutes in the top level and 72 in the ``pfdcp`` configuration (``python3 -m benches.times`` on the run's folders).

Layout
------

The ``pfdcp`` cell is drawn by ``layout/pfdcp.py`` with ``klayout.db`` alone, since the kit's KLayout device library cannot be loaded here. The script takes each device's size and nets from the schematic and places them by its own floorplan: five strips, each an n row and a p row facing one channel, with every other strip mirrored so that neighbours share a rail. In a channel each net has one straight metal 2 track, n-row terminals reach it on metal 1 and p-row terminals on metal 3, a net that leaves its strip rises on a metal 4 trunk beside the strips it joins, and the supplies run on two metal 3 spines at the left. The detector's ref and fb halves are mirrored about their shared vss rail, with the AND and its dummy at the same end of each. The pump's current sources are interleaved in two guard-ringed rows, and the off-side buffer and its capacitors sit beside the steering switches.

Licons too close at the guard-ring corners
   The first drawing failed DRC with 15 ``licon.2`` errors in the kit's KLayout deck and 10 in Magic, all where a vertical guard-ring column met the rail or the ring's far side, since the column placed its own licons up to its ends under those of the strip it joined. The columns now keep their licons 0.5 um clear of their ends. LVS matched from the first drawing.

Detector trunks run across the pump's width
   The first floorplan put every trunk right of the widest strip, the pump sources at 181 um, so the detector's reset and output nets (``rst``, ``rstb``, the AND inputs, up and dn) each carried about 100 um more metal 2 than their own strips need. Each trunk now sits just right of the strips it joins, the capacitors moved beside the detector, and the cell shrank from 27,044 to 22,639 um\ :sup:`2` (``signoff run signoff/pfdcp.toml --only drc,lvs``).

Mirror gates beside the pump's switched nodes
   With the tracks in name order, the extracted cell coupled ``pgate1`` to ``psum`` by 45 fF, ``ngate1`` to ``nsum`` by 31 fF and ``nsum`` to ``pgate`` by 29 fF, so a switching edge would kick the sources' gates. In the two pump channels the gate lines, the other nets and the switched nodes are now separate groups with a vss track between them, and those couplings fell to 8.3, 5.5 and 5.3 fF (the largest left between a gate line and a switched node is 14.7 fF, ``pgate`` to ``psum``, from the extracted netlist of ``signoff run signoff/pfdcp.toml --only pex``).

Pulses three times wider on the extracted cell
   On the extracted ``pfdcp`` netlist the coincident UP and DN pulses at zero error read 780 and 785 ps at tt, against 226 and 233 ps on the schematic, and the detector's delay in the characterisation rose from 363 to 986 ps. The sigma of the pump's offset over the 20 samples rose to 65.9 ps, over the 50 ps limit, and the model's jitter at tt went from 8.60 to 8.72 ps and its reference spur from -115.1 to -84.9 dBc. The loop's static phase read 24.66 ps and its model agreement 7.1 %, so the static phase goal comes to 222 ps against its 150 ps (``pump``, ``model`` and ``loop`` benches, extracted ``pfdcp`` with the other blocks on their schematics, ``signoff sim`` at tt by hand). The extracted cell carries about 50 fF of wiring on each of ``rst`` and ``rstb`` and about 24 fF on each of up, upb, dn and dnb, which the schematic does not. The ``pfd`` bench judged its rows on the detector's own schematic at that time, so it did not see this.

   A simulation of the same extracted deck with every wiring capacitor removed gave 233 ps pulses again, and one with the coupling capacitors moved to ground gave 640 ps, so it is the total wiring load, not coupling between complementary nets, that slows the detector. Its devices were sized with no wiring on its inner nets, and most of them are 0.42 to 1 um wide. The attempts so far, each measured on the extracted cell at tt with ``signoff sim`` by hand:

   .. list-table::
      :header-rows: 1

      * - drawing (commit)
        - pulses at zero error (ps)
        - pump offset sigma (ps)
        - transfer gain error at ss, -40 C (%)
      * - trunks right of the widest strip (7bf1774)
        - 780, 785
        - 65.9
        - not run
      * - AND and reset drivers beside the flip-flop copies, short trunks through a gap in the p rows, narrow wires between via pads (244dc29)
        - 533 to 679 over the samples
        - 62.4
        - 32.46
      * - the same with the qa set devices (``xm31``, ``xm32`` and their fb twins) and the reset driver (``xm121``, ``xm122``) doubled (4fca50e, reverted)
        - 424 to 530 over the samples
        - 57.4
        - 22.72

   Doubling those devices met the transfer row at ss and -40 C, but the transfer's error rose to 102 % at tt and 197 % at ff, where the shorter reset pulse lets the pump's gain near 100 to 300 ps of error rise far above Icp, and the bare schematic's narrower pulse at ff fell to 131 ps, under its 150 ps. It was reverted. The ``pfd`` bench now measures its rows on the drawn cell, where the wider pulse is 594, 808 and 446 ps at tt, ss and ff, and UP rise minus DN rise is 41.0, 24.9 and 53.9 ps (``signoff sim`` by hand on a6a0ccb, extracted). The delay difference comes from the floorplan: up and upb leave the ref strip, the farther of the two detector strips from the steering switches, on longer trunks than dn and dnb. The fix still to be made is a detector drawn for its wiring: rows with shared diffusion to shorten the nets, drivers sized against the extracted loads, and the switches placed between the two detector strips so that up and dn travel alike. The pulse width, delay match, offset and transfer rows stand on the pending list with these figures.

Detector drawn for its wiring
   The second drawing keeps the floorplan of strips and shortens the detector's nets inside it. Devices whose source sits on a rail pack closer along the row, the inner nodes of series stacks join on short metal 2 jumpers beside the row instead of channel tracks, the devices gated by ``rst`` sit beside the AND and the reset drivers, ``rstb`` runs on its own track beyond a vss track, and the switch strip ends flush with the detector strips. The drivers were widened for the extracted loads: the q set devices and their series devices to 6 um, the q clear devices to 9 um, the qb stacks to 5 um, the output splitter three times, the output drivers to 3 and 6 um, the pass device to 6 um, the reset input to 9 um and the reset driver to 4 and 12 um. Every figure below is on the extracted cell with the other blocks on their schematics, from ``signoff sim`` by hand (``pfd`` bench, pulses narrower and wider, then UP rise minus DN rise).

   .. list-table::
      :header-rows: 1

      * - attempt
        - tt (ps)
        - ss (ps)
        - ff (ps)
        - transfer gain error at ss, -40 C, tt and ff (%)
      * - first drawing (CI of ce51489)
        - 587, 594, 41.1
        - 808 wider, 25.0
        - 446 wider, 54.0
        - 32.5, 30.6, 46.9
      * - widened drivers on the packed rows and jumpers
        - 276.7, 294.6, -3.82
        - 359.7, 392.1, -13.96
        - 206.4, 216.8, 2.11
        - 14.5, 111.3, 233.2
      * - rst devices by the reset drivers, rstb apart from rst (0fe2cd9)
        - 264.1, 284.2, -4.68
        - 341.8, 377.0, -15.13
        - 198.9, 211.2, 1.47
        - 10.95, 184.4, transfer run failed its repeat check
      * - reset driver nmos 4 to 2 um (reverted)
        - 257.6, 278.1, -4.90
        - 332.7, 368.6, -15.43
        - 193.6, 206.6, 1.30
        - repeat check failed at ss, -40 C
      * - switch strip between the two detector strips (built, not simulated)
        - 
        - 
        - 
        - rejected, local trunks grew from about 27 to 40 um and up and dn still differed (16.3 against 27.3 um)
      * - ref copy's series device xm31 6 to 2 um (27085b5)
        - 265.9, 288.5, -7.00
        - 304.8, 347.9, -19.19
        - 226.1, 237.9, 0.49
        - 10.9, 34.5, 64.7
      * - the same cell with 5 uA pump units and the filter scaled by 0.65 (CI of 123babf)
        - 265.6, 287.5, -7.92
        - 304.9, 346.8, -20.36
        - 225.8, 236.9, -0.14
        - 14.4, 31.9, 66.8

   The pass AND is not symmetric. Its device takes ``ref_qa`` on the drain and ``fb_qa`` on the gate. With fb early the gate is already high when the drain rises, and the AND's output follows ``ref_qa`` 40 to 60 ps sooner than at zero error, where the gate limits it. With the widened drivers the reset loop from the late ref edge then became shorter than the output chain needs. At ff with fb 20 ps early ``ref_q`` stood high for 143 ps and UP was 98 ps wide, and from 30 ps of error UP was lost, which is the ff run that found four rising edges where six were expected. The zero-error pulse rows never see this, but the transfer does, as the gain errors of 111 to 233 % show. Slowing the ref copy's rst-gated series device (xm31) makes ``ref_qa`` rise after ``fb_qa`` at every error, so the AND is limited by its drain on both sides. The late UP pulse then stays 206 to 225 ps at ff and 251 to 277 ps at tt, and every point of the transfer has both pulses. The fb-late DN pulse now shrinks by about 24 ps for 20 ps of error, which sets the gain error of 34.5 % at tt and 64.7 % at ff (stretch rows only). The cell is clean in DRC and LVS (``signoff run signoff/pfdcp.toml --only drc,lvs``).

   Shared diffusion between neighbours and switches placed midway between the detector halves are not drawn. The delay match at ss, -19.19 ps against 20, has the least room of the detector rows. After the loop was designed again twice, the delay match at ss read -20.36 ps in the CI run of 123babf, 0.36 ps past its limit, and the cause of the 1.2 ps move from 27085b5 was not isolated. The row stands on the pending list with the drawings above as its attempts.

Wiring limit from the pulse budget
   The row ``pfd_wiring`` holds the largest drawn wiring capacitance on one detector net. Its limit comes from the ss pulse budget. The ``pfd`` transient at ss was rerun on copies of the extracted deck with every capacitor on a detector net scaled (the copy at x1 gave the bench's figures within 0.2 ps). On the final cell the wider pulse reads 347.9, 423.1 and 497.3 ps at x1, x1.5 and x2, and reaches 400 ps at x1.35, 51.4 fF on the largest net (``rstb``, 38.19 fF). The row's limit is 45 fF, which keeps the wider pulse near 375 ps at ss. The first limit of 4 fF had been set on the first drawing's sizing, whose pulses were already past 400 ps with no wiring added, and it does not describe the widened drivers. The other nets of the final cell read 27.66 fF on ``rst``, 22.76 and 21.15 fF on the qb nets, 14.75, 13.74, 12.94 and 12.34 fF on up, upb, dnb and dn, and 5.75 fF on the AND's output.

Loop on the extracted cell
   With the first drawing of the cell (7bf1774) in the loop, the settling run locked at every corner with 0.76, 0.63 and 2.08 ps of wander at tt, ss and ff, against 1.75, 0.66 and 4.17 ps on the schematic (CI of 4375c1f), at 0.8865, 0.7678 and 0.8737 V against 0.887, 0.768 and 0.874 V. The transistor run's static phase read 24.66, 34.59 and 31.16 ps against 16.78, 9.96 and 12.65 ps, and the model agreement 7.1, 7.2 and 7.2 % against 2.3, 3.5 and 2.7 % (``signoff sim signoff/aurtx.toml loop`` by hand, extracted). The loop bench took 19.1, 27.7 and 21.7 minutes of CPU, against 13.0, 18.2 and 15.6, most of it in the settling run. With the cell as it now stands (CI of 3637c42) the wander reads 1.27, 0.64 and 2.29 ps, the lock voltage 0.8866, 0.7678 and 0.8737 V, the static phase 39.69, 57.72 and 38.97 ps and the model agreement 12.1, 7.3 and 17.2 %, and the bench took 17.2, 23.6 and 18.7 minutes of CPU. Both the static phase and the model's error grew from the first drawing to this one, and the cause of that was not isolated.

Measurement code
----------------

Gate bench's C2 written by hand
   The gate bench's stand-in for the filter held vctrl on a 1.67 pF capacitor, a figure copied by hand from an earlier C2, while the filter draws C2 as one MIM unit of 26.9 by 26.9 um, 1.48 pF. The stand-in now copies the filter's own C2 device from the lpf cell of the netlist, and fails when that cell holds none. At tt the gate bench's lock voltage moved from 0.913 to 0.914 V and its lowest frequency before the gate from 588.9 to 589.1 MHz, with ``gate_min_phase`` unchanged at 47.38 % (CI runs of 08bb173 and 8842dff, extracted pfdcp).

Model's preset resistance left at an earlier divider
   The edge model drove the C1 node in preset through 2.8 kOhm, the Thevenin resistance of an earlier divider with its pass device, after the filter's divider had been scaled to 1.55 kOhm with a 190 Ohm pass device. The model now uses 1.74 kOhm, the sum of the two, as the filter's netlist gives them. The logic bench's 96 scenario runs still pass on it, and the cold-start lock times are unchanged at 12.33, 11.69 and 12.33 us (model with the RTL, CI run of 8842dff).

Duty cycle summed the wrong spans
   The first ``duty`` subtracted edge spans where it had to add the high time of each period. It now sums the time from each rising edge to the next falling edge over whole periods, and its test uses a 0.3 duty pulse and its complement.

cocotb runner exiting under pytest
   Under pytest the cocotb runner exits on any failed test instead of returning its results file, so a failing scenario looked like a crashed simulator. The bench reads the results file whenever it exists and counts an exit as a crash only when the file holds no failure.
