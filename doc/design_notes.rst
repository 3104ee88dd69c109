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

Dividers and output gate
------------------------

First divider edge one cycle late
   The first divider bench released reset right at a ring rising edge, which was missed, and read 8 cycles to the first fb edge. fb rises on the seventh ring rising edge that comes more than about 50 ps after reset falls (35 ps at ss). The bench now releases reset a quarter period after an edge.

Buffer amplifier
----------------

Offset of 9 mV at the ends of the range
   The bottom mirror of the folded cascode was in triode and the top sources at their saturation voltage at 0.45 and 1.3 V. Weaker cascode-bias diodes, wider cascodes and 8 um PMOS units bring the offset within 3.3 mV at every corner.

Phase margin of 40 degrees at 0.1 pF
   The mirror and folding poles sat too low. A shorter, smaller mirror and shorter cascodes raised the margin to about 63 degrees at 0.1 pF and 75 to 84 degrees at 0.2 pF (AC loop gain on an earlier bias).

Measurement code
----------------

Duty cycle summed the wrong spans
   The first ``duty`` subtracted edge spans where it had to add the high time of each period. It now sums the time from each rising edge to the next falling edge over whole periods, and its test uses a 0.3 duty pulse and its complement.
