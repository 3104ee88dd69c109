AURTX transmit clock PLL
========================

AURTX is an integer-N charge-pump PLL on SKY130 that multiplies a 50 MHz reference by 12, 14 or 16 to give the 600, 700 or 800 MHz transmit clock of a serial-link PHY. It runs from a single 1.8 V supply and is delivered as two parts: the analog top ``aurtx``, a SPICE subcircuit of hand-written blocks on the kit's devices, and the controller ``aurtx_ctrl``, written in SystemVerilog, which sequences start-up, picks the oscillator band, calibrates the loop's gain and gates the output clock.

The loop is a type-II, third-order loop. Its phase-frequency detector is built from two resettable flip-flops whose reset comes from a pass-transistor AND on their true and complementary outputs. At zero phase error it gives coincident UP and DN pulses, so it has no dead zone. The detector drives a current-steered charge pump of 6, 7 or 8 units, set with N, whose off-side node is held at vctrl by a unity-gain buffer. A 5-bit trim sets the unit current to 5 uA x (8 + trim) / 16, from 2.5 to 12.2 uA over codes 0 to 31, and out of reset the code is 8, which gives 5 uA units and a pump of 30, 35 or 40 uA. The filter is R1 of 9.31 kOhm in series with C1 of 57.0 pF, which puts the zero at 0.30 MHz, with C2 of 2.24 pF drawn from vctrl to ground, so that C2 together with the vctrl wire and the loads of the pump and the ring makes C1/24. R1 is res_high_po and the capacitors are cap_mim_m3_1, and the characterisation fits C1/C2 of 24.02, 24.11 and 23.93 at tt, ss and ff (schematic, fits made by ``make fits``). A switched divider presets the C1 node to 0.486 VDD, or to about 0.30 VDD with its second level selected. A resistor-defined converter turns vctrl into the current of a five-stage current-starved ring, which also carries a fixed current (I_fix) from the reference block. A 4-bit capacitor bank on every stage sets one of 16 bands, band 0 being the fastest. The ring itself is the output, so there is no post-divider. A TSPC divide-by-2 and a self-correcting counter of 6, 7 or 8 close the loop, and a clock gate, synchronised to the ring, drives the PHY through an output buffer.

The detector, the pump and the pump's buffer are one drawn cell, ``pfdcp``, drawn by a klayout.db script. It is the only block drawn so far, and every bench that contains it simulates its extracted netlist.

::

             +------------------- pfdcp --------------------+
    ref ---->| pfd --up, dn--> cp with its off-side buffer  |--+-- vctrl --->+-----+  ring  +--------+
             +----------------------------------------------+  |             | vco |---+--->| clkout |---> clk_out
                ^                       ^ nsel, hold          lpf            +-----+   |    +--------+
                |                                           (preset,       band, fast  |        ^ clk_en, rst
                |      +-----------+     +------+             level)                   |
    fb <--------+------| divm 6..8 |<----| div2 |<-------------------------------------+
                       +-----------+     +------+
       bias and iref: nbias, iunit (5 uA x (8 + trim) / 16, from trim0 to trim4), ifix (I_fix)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - condition
   * - supply
     - 1.8 V ±5 % (1.71 to 1.89 V)
   * - temperature
     - -40 to 125 C
   * - reference
     - 50 MHz square wave, 50 % duty, rail to rail
   * - reference drive in every bench
     - 200 ps edges through a 200 Ohm source
   * - output frequency
     - 600, 700 or 800 MHz (N of 12, 14 or 16)
   * - output load
     - 250 fF, the PHY's clock input and its route
   * - fb load
     - the controller's fb_clk input

The sign-off runs its benches at three corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The detector-and-pump transfer row is judged at ss, 1.71 V and -40 C, where the pass-transistor reset is weakest. The phase margin and the widest bandwidth are judged again at ff, 1.89 V and 125 C, where the reset comes soonest against the detector's outputs. The jitter figure takes the reference as noiseless, so the reference's own jitter adds to it inside the loop bandwidth.

Pins
----

Analog top
~~~~~~~~~~

A logic input is active high and is driven from vss to vdd by the controller.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - ``ref``
     - input
     - vss to vdd, 50 % duty
     - 50 MHz reference to the detector
   * - ``clk_out``
     - output
     - rail to rail into 250 fF
     - transmit clock into the PHY, held low while the gate is closed
   * - ``fb``
     - output
     - rail to rail
     - ring divided by N, for the controller's ``fb_clk``
   * - ``band0`` to ``band3``
     - input
     - logic
     - ring band, band 0 fastest
   * - ``nsel0``, ``nsel1``
     - input
     - logic
     - 0, 1 or 2 for N of 12, 14 or 16 and a pump of 6, 7 or 8 units, 30, 35 or 40 uA at trim code 8 (the code 3 is not used)
   * - ``hold``
     - input
     - logic
     - steers both pump currents to the off side, so vctrl holds its charge
   * - ``preset``
     - input
     - logic
     - ties the C1 node to 0.486 of vdd (0.875 V at 1.8 V) through a switched divider, or to its second level with ``level`` high
   * - ``level``
     - input
     - logic
     - selects the preset's second level, about 0.30 of vdd (0.54 V at 1.8 V), and acts only while ``preset`` is high
   * - ``pd``
     - input
     - logic
     - powers down the bias and the reference currents
   * - ``trim0`` to ``trim4``
     - input
     - logic
     - pump unit current, 5 uA x (8 + trim) / 16 for trim of 0 to 31, trim0 the least significant bit
   * - ``fast``
     - input
     - logic
     - bypasses the resistor of the I_fix filter, so the ring current settles quickly after power-up
   * - ``clk_en``
     - input
     - logic
     - opens the output gate, through a two-flop synchroniser on the ring clock
   * - ``rst``
     - input
     - logic
     - resets the dividers and the gate's synchroniser
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V
     - one supply for every block

Controller
~~~~~~~~~~

``aurtx_ctrl`` runs on the reference clock. Its loss-of-reference monitor and its fb edge counter run on ``fb_clk``. Every crossing between the two clocks is launched on the falling edge of its source clock and passes a two-flop synchroniser, except ``pd``, which clears the monitor at once and is released through the monitor's own two-stage reset synchroniser on ``fb_clk``. The register port is sampled on the rising edge of ``ref_clk``. The controller is built from the kit's standard cells on the same 1.8 V supply, so every port swings from vss to vdd.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``ref_clk``
     - input
     - 1
     - 50 MHz reference, the same net as the analog top's ``ref``
   * - ``fb_clk``
     - input
     - 1
     - the analog top's ``fb``
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, asserted low and released through a synchroniser in each clock domain. The register port takes writes from the third rising edge of ref_clk after rst_n rises; an earlier write is lost.
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - input
     - 1, 3, 8
     - register write port
   * - ``reg_rdata``
     - output
     - 8
     - register read port, combinational from ``reg_addr``
   * - ``pd``, ``fast``, ``preset``, ``hold``
     - output
     - 1 each
     - to the analog top's pins of the same names
   * - ``band``
     - output
     - 4
     - to ``band3`` down to ``band0``; band 15, the slowest, out of reset, and changed only while ``hold`` is high
   * - ``nsel``
     - output
     - 2
     - to ``nsel1`` and ``nsel0``
   * - ``trim``
     - output
     - 5
     - to ``trim4`` down to ``trim0``, 8 out of reset, then the code of the last calibration, or the written code while the trim override is set
   * - ``level``
     - output
     - 1
     - to the analog top's ``level``, high for the second count of the calibration
   * - ``div_rst``
     - output
     - 1
     - to the analog top's ``rst``, pulsed for four reference cycles on every entry to preset and for one at every edge into acquire
   * - ``clk_en``
     - output
     - 1
     - to the analog top's ``clk_en``, high only in run while locked and with the reference present
   * - ``lock``
     - output
     - 1
     - lock flag, forced low while the reference is lost
   * - ``lor``
     - output
     - 1
     - loss of reference, from the ``fb_clk`` domain
   * - ``cal_fail``
     - output
     - 1
     - the band search or acquisition has failed

Register map
------------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - reset
   * - 0
     - control
     - 0 enable, 2:1 nsel, 3 band override, 4 restart (write one, reads zero)
     - nsel 2, other bits 0
   * - 1
     - band
     - 3:0 band for the override, 7:4 band found by the last search (read only)
     - 15 in both fields, the slowest band
   * - 2
     - status (read only)
     - 0 lock, 1 lor, 2 cal_fail, 3 clock on, 4 write_error, 5 trim clamp (the last calibration's code was clamped at 0 or 31)
     - 0
   * - 3
     - trim
     - 4:0 code, written as the override's code and read as the code on the ``trim`` pins, 5 trim override
     - 8 in the code, override 0
   * - 4
     - gain (read only)
     - 7:0 the last calibration's count difference D, saturated to 255
     - 0

Bits 7:6 of every write are reserved, and so is bit 5 in every register but trim. Write bits that hold no field are ignored, and so is a write to the status or the gain register. Addresses 5 to 7 hold no register and read zero. A write of nsel = 3 to the control register is refused whole: enable, nsel and override keep their values, restart is not taken, and write_error stays set until the next accepted write of the control register.

The nsel, band and override fields are shadow fields. They reach the pins in preset, one reference cycle after ``clk_en`` has fallen. Any difference between a shadow field and its applied value sends the sequencer back to preset from search, calibrate, acquire, run or fail and keeps the gate closed, so a change of N or band is always followed by a new search and calibration with the clock gated.

The trim register is not a shadow field, and a write to it acts at once, since the trim moves the loop's gain and not its frequency. With the trim override set the ``trim`` pins take the written code, while the calibration still measures and the gain register still reads its count. With the override clear they take the calibration's code. The written code resets to 8.

Start-up and lock
-----------------

After ``rst_n`` is released the controller waits in reset until enable is written. It then goes through the states below. The state lengths alone add up to 18.6 us at N = 12 and 20.5 us at N = 16 (bias 2 us, preset 1 us, four search trials 6 us, the cycle that puts the found band on the pins, the calibration 7.0 to 8.9 us and four lock windows 2.56 us, the first of which includes the cycle of the divider's restart), and the loop's pull-in adds to that. The whole time from reset release to the lock flag is the ``lock_time`` row of the results, taken at the worst N from the model with the controller's RTL.

.. list-table::
   :header-rows: 1

   * - state
     - length
     - pins
     - next state
   * - reset
     - until enable is set
     - ``pd`` high once ``clk_en`` has been low for a cycle, ``hold`` and ``div_rst`` high
     - bias
   * - bias
     - 100 reference cycles (2 us)
     - ``fast``, ``preset`` and ``hold`` high, ``band`` at the found band (15 out of reset)
     - preset
   * - preset
     - 50 cycles (1 us)
     - ``preset``, ``fast`` and ``hold`` high, ``div_rst`` high for the first 4 cycles, shadow fields applied
     - search, or calibrate with the override set
   * - search
     - 4 trials of 75 cycles, and a fifth on band 0 if no trial was kept, then one cycle with the found band on the pins (6.0 or 7.5 us); a trial starts again while the reference is lost
     - ``preset`` and ``hold`` high, ``band`` set to each trial and then to the found band
     - calibrate, or fail if no band reaches the target
   * - calibrate
     - two counts of 12 N cycles with 4, 24 and 34 cycles around them, 350 to 446 cycles in all (7.0 to 8.9 us for N = 12 to 16), and the measurement starts again while the reference is lost
     - ``preset`` and ``hold`` high, ``level`` high from the end of the first count to the end of the second
     - acquire, with the chosen code on ``trim``
   * - acquire
     - up to 500 cycles (10 us)
     - ``div_rst`` and ``hold`` high for the first cycle, ``preset`` low, then ``hold`` low and the loop closed
     - run at lock, preset once on a time-out, then fail
   * - run
     - while locked
     - ``clk_en`` high
     - preset when lock drops, acquire when the reference is lost
   * - fail
     - until a field changes or restart is written
     - ``cal_fail`` and ``hold`` high
     - preset

The search is a successive approximation over the four band bits. Each trial waits 10 reference cycles, counts fb edges over 64 reference cycles and takes its count one cycle later, and a trial band that counts at least 64 is kept. The search therefore ends on the slowest band at or above the target frequency, with vctrl held at the preset voltage. The found band reaches the pins one cycle before the calibration starts, so neither the calibration nor the loop runs on a trial band, and the loop then pulls in from there.

The calibration sets the pump's trim so that the loop's gain, Icp Kvco / N, holds near one value over corners, bands and N. It waits 4 cycles and counts fb edges over 12 N reference cycles with the C1 node preset at 0.486 VDD. It then raises ``level``, waits 24 cycles for the filter to settle at about 0.30 VDD, and counts again over 12 N cycles. The first count less the second is D. Since the window is proportional to N, D measures the ring's gain in the found band alone, and the pump's share of N is left to nsel. The controller then lowers ``level`` and, in the 34 cycles in which the filter returns to the first level, raises the code from 0 by repeated addition to the code at which D x (8 + code) lies nearest 540. Where the nearest code would lie below 0 or above 31, the code stops at 0 or 31 and the trim clamp bit of status is set, and a D of zero or less gives code 31 with the bit set. A calibration whose code is not clamped clears the bit. The code reaches the ``trim`` pins at the end of the calibration and holds until the next one. A lost reference starts the measurement again from the first level, whose count then waits 24 cycles of settling.

At every edge into acquire, from calibrate and from run, ``div_rst`` and ``hold`` are high for one reference cycle and fall just after the next reference edge. The divider therefore restarts on a reference edge, and its reset state puts its first fb edge on the first ring rising edge after that edge, plus the divider's delay. The reference edge that came while fb was stopped has already set UP, so the first pair at the detector is a lag and never a lead.

Lock is set after four consecutive windows of 32 reference cycles that each hold exactly 32 fb edges, so it takes at least 2.6 us of acquire. In run, lock drops on a window that is off by two or on a running count of fb edges less reference edges that moves by two from its value at lock, so a steady frequency error of a few percent is caught. ``clk_en`` falls on the same edge that drops lock. The gate opens and closes on the ring clock behind its synchroniser, and the delays are given in the gate events below.

Clearing enable returns the sequencer to reset from any state. In run the gate closes first and ``pd`` rises one reference cycle later. A write of restart, or of a changed shadow field, goes back to preset from search, calibrate, acquire, run or fail. With the band override set, preset leads straight to calibrate in the written band, without a search.

Loss of reference
-----------------

The monitor counts reference edges in a 6-bit Gray code and samples the count on ``fb_clk``. It flags a lost reference after five fb cycles in which the count stands still, and clears the flag after 32 fb cycles that each saw the count move, so after 32 returned reference edges or more. While the flag is set, ``lock`` is forced low, ``clk_en`` falls and ``hold`` rises directly from the ``fb_clk`` domain, because the sequencer's clock has stopped. When the reference returns in run, the sequencer acquires again from the held vctrl, through the same one-cycle restart of the divider. In search the trial that the stop spoiled starts again once the flag clears, and in calibrate the measurement starts again from the first level. In bias, preset and fail the controller goes on from where it stood.

The monitor runs from bias on in every state, because the filter is preset from bias on and the ring, and with it ``fb_clk``, runs near its preset frequency. The count cannot alias while fb runs above 0.81 MHz, and the slowest fb that the controller selects, band 15 at the preset voltage at ss over N = 16, is 16.6 MHz. A running reference shows five quiet samples only with fb above four times the reference, and the fastest fb, band 0 at the preset voltage at ff over N = 12, is 2.9 times (fits made by ``make fits``, model). ``pd`` clears the monitor, since the ring stops with it. A reference that stops in the four cycles of ``div_rst`` at the start of preset stops fb too, so that stop raises no flag, and the controller waits in preset with ``preset`` and ``hold`` high until the reference returns.

Until the flag rises, the detector's DN output stays on and vctrl falls, so the ring slows for about seven fb cycles before the gate closes. The output phases grow longer, never shorter. The gate bench measures this droop at 800 MHz together with the gate's own delays:

.. include:: datasheet_figures.rst
   :start-after: .. begin gate events
   :end-before: .. end gate events

Results
-------

.. include:: datasheet_figures.rst
   :start-after: .. begin run
   :end-before: .. end run

The top level's run failed on two counts, which are mended since. The rows ``pull_in_error`` and ``model_static_phase`` were met at every corner while they still stood on the pending list, and the filter's planted fault gave no margin at tt, because a 1 ns point of the faulted copy's characterisation failed its repeat check. The margin rows of that fault failed at ss and ff, at 49.02 and 39.14 degrees.

Each figure is marked with what its bench simulated:

.. list-table::
   :header-rows: 1

   * - netlist
     - meaning
   * - schematic
     - the blocks' schematics with junction areas and estimated wire loads
   * - extracted
     - the drawn pfdcp cell's extracted netlist (capacitance only), with the blocks around it on their schematics
   * - schematic, extracted pfdcp
     - the analog top with the extracted pfdcp cell in place of the detector, the pump and its buffer
   * - model
     - the edge-by-edge model and the loop analysis, fitted at that corner to block benches that the same bench runs, with the detector and pump taken from the extracted cell
   * - RTL
     - the controller's RTL in Icarus Verilog, with the model closing its loops
   * - the flow
     - the controller through the kit's stock OpenROAD flow

The sign-off's own table calls every figure of the analog top schematic, because it judges the analog top as a configuration of kind models. The netlist column gives what each bench simulated.

The lock rows come from two runs of the loop bench at each corner. The settling run starts from the filter's preset in the band that the controller's search picks at that corner, with the detector, pump, filter and references on transistors and the ring and dividers as behavioural blocks fitted to their benches at that corner. The other runs have every block on transistors at a 10 ps step and run beside the settling run. Two held runs find the vctrl at which the ring runs at N times the reference, and two short closed runs the phase at which the error holds there. The lock run starts from that state and reads ten reference cycles, and the step run starts from the same state, moves the reference 600 ps later after two cycles and reads twelve more, which the model repeats. The loop and model benches each characterise the blocks of their corner themselves.

Specification rows
~~~~~~~~~~~~~~~~~~

The limits are the specification's. A stretch row is printed and gates nothing.

.. include:: datasheet_figures.rst
   :start-after: .. begin aurtx specification rows
   :end-before: .. end aurtx specification rows

Static phase error is held as a goal. It adds three times the pump's offset sigma over its mismatch samples to the loop's static phase on nominal devices.

.. include:: datasheet_figures.rst
   :start-after: .. begin aurtx goals
   :end-before: .. end aurtx goals

The drawn cell is also judged alone on its extracted netlist, with its DRC and LVS:

.. include:: datasheet_figures.rst
   :start-after: .. begin pfdcp specification rows
   :end-before: .. end pfdcp specification rows

Block rows
~~~~~~~~~~

These are the project's own rows, budgets of the plan that each block bench holds at every corner.

.. include:: datasheet_figures.rst
   :start-after: .. begin aurtx project rows
   :end-before: .. end aurtx project rows

Plots
~~~~~

.. figure:: lock_tt.png
   :alt: phase error and vctrl against time from preset to lock

   Phase error at the detector and vctrl from the filter's preset to lock at 800 MHz and tt, in band 4. Settling run of the loop bench in the CI sign-off run of 8842dff, with the extracted pfdcp cell, filter and references on transistors and the ring and dividers fitted.

.. figure:: step_response.png
   :alt: phase error of the transistor loop and of the model around a reference step

   Response of the transistor loop and of the model to a 600 ps reference step at tt. Transistor run of the loop bench in the CI sign-off run of 8842dff, every block on transistors with the extracted pfdcp cell, against the model fitted at the same corner.

.. figure:: tuning_tt.png
   :alt: ring frequency against vctrl in each band

   Ring frequency against vctrl in each of the 16 bands at tt, with the vctrl window of 0.45 to 1.3 V and the range of 600 to 800 MHz shaded. vco bench of the CI sign-off run of 8842dff (schematic).

.. figure:: phase_noise.png
   :alt: output phase noise by source

   Output phase noise by source at tt, N = 12 and band 7, the worst point of the jitter estimate. Model bench of the CI sign-off run of 8842dff (model, with the detector and pump fitted from the extracted pfdcp cell, the loop at the detector's lower local slope), whose jitter estimate there is 9.32 ps.

.. figure:: pfdcp_layout.png
   :alt: layout of the pfdcp cell

   The pfdcp cell as drawn by its layout script at commit 123babf, pictured by ``make layout-picture``, with the detector drawn for its wiring (27085b5), the pump's larger current units and its reference diode of one 5 uA unit. Five strips of an n row and a p row face their routing channels, the supplies run on two spines at the left, and the two MIM capacitors of the off-side buffer sit at the upper right.

Corner crossings
----------------

Each block's shortest bench was run once outside the sign-off at the crossings of supply, temperature and the kit's process, resistor and capacitor corners: ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high), ff_hot_low (ff, 1.71 V, 125 C, low), ss_rc_low (ss, 1.71 V, 125 C, low) and ff_rc_high (ff, 1.89 V, -40 C, high). The record Corner crossings gives every figure of those runs (``make -j6 crossings`` on commit bb1f6cf, whose blocks and benches are those of 21f689e, schematic with the extracted pfdcp cell in the pfd and pfdcp benches; every figure is the one that ``make -j8 crossings`` read on a58e038). The table gives each bench's missed rows there, with the figure.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - iref
     - no rows
     - no rows
     - no rows
     - no rows
   * - cp
     - met
     - met
     - met
     - met
   * - pfd
     - wider pulse 537.7 ps, match -31.26 ps
     - met
     - match -20.1 ps
     - met
   * - pfdcp
     - met
     - gain error 173.66 %
     - gain error 28.88 %
     - gain error 65.09 %
   * - div
     - met
     - met
     - met
     - met
   * - vco
     - Kvco/f 0.211 to 1.002 /V, step 12.45 %
     - Kvco/f from 0.093 /V, step 11.81 %
     - Kvco/f 0.089 to 0.561 /V, step 11.11 %
     - Kvco/f 0.318 to 0.888 /V, step 16.34 %

The specification's rows that these benches print, the oscillator's range among them, are met at every crossing; the transfer's gain error, which the specification states at ss, 1.71 V and -40 C, is met at ss_cold and printed at the other crossings as the stretch figure. Two blocks were mended at the crossings, and each case is now a project row of the sign-off. The pump buffer's offset at 1.3 V read -10.06 mV at ff_hot_low and -10.78 mV at ss_rc_low, and wider cascodes, a stronger cascode bias and a wider n input pair bring it to -6.98 and -6.06 mV in this run (row ``buffer_offset_high_hot_low``). The ring was 1.5 % slow 4.5 us after power-up at ss_cold, because the I_fix filter's bypass PMOS was near its threshold there, and with a well of its own on ifix it reads -0.011 % in this run (row ``ifix_settling_cold``). The detector's wider pulse at ss_cold, where the specification states no detector row, and the oscillator's misses stand on the pending list. The detector and model figures of the table were taken before the detector was drawn again for its kink at ff and 125 C, and the pending items ``detector_crossings`` and ``model_crossings`` give their figures since, from runs by hand. The ss_rc_low crossing cannot be set by the sign-off's corner parameters, so it is held by the crossings record alone.

Power
-----

The loop figure is the specification's power row, the whole analog top locked at 800 MHz into 250 fF at tt. The other figures come from each block's own bench at tt and overlap the loop figure, so they do not add up to it. The controller's figure is the flow's estimate at 50 MHz. The bias, the reference currents and the pump's buffer have no figure of their own here: their bench, ``iref``, holds no row of the sign-off, which therefore does not run it. At the crossings it read 173 to 389 uW (record Corner crossings), and the loop figure includes them.

.. include:: datasheet_figures.rst
   :start-after: .. begin power
   :end-before: .. end power

Area
----

.. include:: datasheet_figures.rst
   :start-after: .. begin area
   :end-before: .. end area

The cell is 225.4 by 122.3 um and holds the detector, the pump, the off-side buffer and its two MIM capacitors. The other analog blocks are not drawn yet, so no area is given for the whole analog top or for the controller.

CI time
-------

The sign-off runs every bench at every corner in parallel, one ngspice thread a run. The tables give the wall time of each bench from its run folders, from the first file written to the last write of its log, and the wall time of each check of the sign-off as it reports it. The specification aims CI at 30 minutes on eight cores, and CI refuses a landing whose run passes 120 minutes. Each bench also prints the processor time of each of its ngspice runs and its totals.

The run that these tables come from took 106.4 minutes of wall time and 792 processor-minutes in all, with the loop benches at 80 to 84 minutes of wall time a corner.

.. include:: datasheet_figures.rst
   :start-after: .. begin aurtx bench times
   :end-before: .. end aurtx bench times

.. include:: datasheet_figures.rst
   :start-after: .. begin pfdcp bench times
   :end-before: .. end pfdcp bench times

.. include:: datasheet_figures.rst
   :start-after: .. begin check times
   :end-before: .. end check times

Open items
----------

Every row that is not met, and every part not built yet, stands on the pending list, and no release is cut while one does. The table gives each item with its reason and the figure of this run where the item is a row of it.

.. include:: datasheet_figures.rst
   :start-after: .. begin open items
   :end-before: .. end open items

The detector was drawn for its wiring and then drawn again for the kink of its transfer at ff and 125 C, where the reset cleared the later output before it reached the rail. It now meets every detector row on the extracted cell at tt, ss and ff. The design notes (Detector drawn for its wiring, and Kink in the detector transfer at ff and 125 C) record each drawing and sizing with its figures. The main steps are:

.. list-table::
   :header-rows: 1

   * - drawing (run)
     - wider pulse at tt, ss, ff (ps)
     - UP rise minus DN rise at tt, ss, ff (ps)
     - pump offset sigma at tt, ss, ff (ps)
     - gain error at ss and -40 C (%)
   * - first drawing (CI of ce51489)
     - 594, 808, 446
     - 41.1, 25.0, 54.0
     - 67.3, 87.5, 50.3
     - 32.5
   * - redrawn for its wiring, ref copy's series device narrowed (27085b5, by hand)
     - 288.5, 347.9, 237.9
     - -7.00, -19.19, 0.49
     - ss 31.2
     - 10.9
   * - 5 uA units with the filter's impedance scaled by 0.65 (CI of 123babf)
     - 287.5, 346.8, 236.9
     - -7.92, -20.36, -0.14
     - 20.08, 31.47, 13.83
     - 14.4
   * - q set stack, output drivers and fb clock driver wider (CI of c78f8ca)
     - 298.7, 369.9, 245.3
     - 7.90, -4.67, 14.33
     - 21.78, 29.86, 16.38
     - 14.9

The oscillator's Kvco/f and band-step rows are budgets of the plan, not the specification's rows. Kvco/f is the product of the ring's exponent, d ln f / d ln I, and the converter's d ln I / d vctrl. The exponent falls from about 0.65 to 0.3 with current and spreads by 1.65 across bands and corners at the same vctrl, while the converter's slope at a given vctrl is shared by every band and set by resistors, so no converter can hold Kvco/f inside the budget's ratio of 1.66 at every corner. Three converters were tried, and the best, a square-law branch beside the follower with a heavier ring, met the budget at tt but read 0.261 to 0.568 /V over the three corners and raised the jitter estimate to 14.3 ps at tt. The two Kvco/f rows are therefore recorded as out of reach of this ring, with their attempts. The band-step row is within reach with a heavier ring (4.45 to 8.37 % at tt), which also raises Kvco/f and with it the widest loop bandwidth, which is 2.820 MHz at ff against 3 with the loop designed again for the drawn cell (CI run of 123babf), so the heavier ring was not taken. The design notes give the analysis and every attempt. The loop meets its margin and bandwidth rows over today's spread, and every frequency from 600 to 800 MHz is still reached by two adjacent bands.

The other items are parts of the verification. The whole transistor loop from preset takes more than 30 minutes of CPU a corner, so CI runs the specification's two-run form, and the whole run and the run at the pump's worst point are make targets whose results are recorded by hand. A power-up with the ring stopped high is not forced clean by the gate's timer, although one run at tt came up clean.

Only the two Kvco/f rows are recorded as out of reach, each with three attempt records under ``doc/attempts``. The band-step row stays pending and blocks a release.
