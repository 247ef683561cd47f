Bandgap start-up and READY study
================================

The bandgap's start-up branch and ``READY`` were found by simulation of variants of the sized
netlist. Each variant was a copy of ``designs/bandgap/bandgap.spice`` with devices added,
removed or resized, run with the committed bench decks at tt, ss and ff and at -25 C, 27 C and
125 C, under the kit's start-up file, from a scratch script outside the repository. The
figures below are from those runs. The committed design is the last row of each table, and
its sign-off figures are in ``signoff/pending``.

Tail and kick
-------------

The first amplifier took its tail from the output mirror (a pfet ``MPT`` on ``MP6``'s gate).
Its tail loop has a gain near one, so the amplifier itself has a zero-current state, and a
start-up that overshoots is pulled into it when the kick lets go.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Variant
     - Result of the 1 us start
   * - Tail from the output mirror, kick pulling ``MP6``'s gate down, ``READY`` on ``VREF``
     - Fails at every place. ``VREF`` overshoots, the tail collapses when the kick stops,
       and ``VREF`` settles in a false state between 0.49 V and 0.74 V.
   * - Tail from the output mirror, kick into ``MN5``'s gate
     - The 1 ms ramp settles at every place (1.243 V to 1.249 V). At tt, 27 C the 1 us ramp
       overshoots to 2.34 V at 3 us, ``MN5``'s gate falls to 0.2 V and ``VREF`` ends at 0.5 V.
   * - Tail from the output mirror, kick into the tail node
     - The pair's gate capacitance couples the tail's rise into ``B``, so ``B`` sits above
       ``A`` and the amplifier holds ``MN5`` off. At tt, 27 C ``VREF`` stays at 0.43 V.
   * - Tail chain of ``res_xhigh_po``, kick into the tail and into ``A``
     - Starts at tt, 27 C and settles by 50 us, after an overshoot to 2.36 V.
   * - Tail chain, kick bypassing all but one tail segment, ``MSAB`` and ``MSE`` holding the
       pair's gates and the mirror's drains together (committed)
     - Starts at every place. ``VREF`` overshoots (to 2.24 V at ff, 125 C) and is within 2% of
       its settled value 21 us to 32 us after ``VREC`` passes 2.34 V.

Attempts at the overshoot
-------------------------

The overshoot comes from the kick: while it bypasses the tail chain, the tail carries about
twelve times its current, the mirror's drain rises with it, and ``MN5``, held to the mirror,
carries as much more. The rows give the time after ``VREC`` passes 2.34 V at which ``VREF``
stays within 2% of its settled value, over the nine places of the 1 us start.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant
     - Peak ``VREF``
     - Settled within 2%
   * - Committed kick (one segment left)
     - 2.24 V at ff, 125 C
     - 21 us to 32 us
   * - Three segments left in the kick
     - not read
     - 26 us to 43 us
   * - Six segments left in the kick
     - not read
     - 32 us to 58 us
   * - An nfet follower from ``VREC`` into the tail as the kick
     - not read
     - over 40 us at tt, 27 C
   * - Faster release (``MSS`` 2 um by 1 um, ``CS`` 3 um)
     - 1.69 V to 1.92 V
     - 21 us to 32 us

Attempts at READY
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Variant
     - Result
   * - ``MRH`` senses ``VREC`` against ``VREF``, delay charged from the output mirror
     - On the 10 kOhm pause ``READY`` falls at -25 C at all three corners and at ff, 27 C
       with the stronger discharge, and with half the discharge ``READY`` falls on the ramp
       down only after ``VREF`` is under 0.90 of its value at tt, -25 C (0.863) and not at
       all at ss, -25 C.
   * - ``MRH`` senses ``VREC`` against a tap of R2A 30 segments from ``VREF`` (committed)
     - Holds through the 10 kOhm pause at every place, and falls on the ramp down at 0.913 to
       0.983 of the settled ``VREF``. ``READY`` rises before ``VREF`` settles on the 1 us start
       (``ready_accuracy`` 0.789 at ff, 125 C) and after the 1 kOhm pause.
   * - The committed design with ``MRV``, gated by ``VREF``, in series with ``MRU``, a skewed
       inverter on ``D``, and the faster release above
     - ``ready_accuracy`` falls to 0.3% to 5.7%, but ``ready_time`` rises to 17 us to 37 us,
       ``READY`` falls in the 10 kOhm pause at ss, -25 C, ``ready_release`` reads 0.899 there,
       and the area estimate passes 40,000 um2 unless ``CREF``, ``CD`` and ``CR`` shrink.
       It was not kept, since it opens more rows than it closes.

Rejection
---------

``psrr_worst`` peaks at the loop's crossover near 70 kHz. Runs with each group's ``VREC``
connection moved to a clean source showed that the output mirror, the tail chain and
``READY``'s sensing each carry part of the ripple (13.2 dB, 20.1 dB and 23.5 dB with only one
group on ``VREC``, at tt, 27 C, on the netlist before the unit length became 4 um). The table gives the least rejection over the band in
simulation at tt, 27 C and ff, 125 C.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant
     - tt, 27 C
     - ff, 125 C
   * - Unit length 2 um, seven ``CC`` units, one ``CFB`` of 14 um
     - 15.6 dB
     - 10.0 dB
   * - Two more ``CFB`` units
     - 15.9 dB
     - 9.5 dB
   * - Four more ``CC`` units
     - 17.6 dB
     - 13.3 dB
   * - No ``CY`` (rejection at 13.56 MHz falls to 29 dB and 27 dB)
     - 16.7 dB
     - 11.8 dB
   * - Unit length 4 um, ten ``CC`` units, three ``CFB`` units (committed)
     - 17.4 dB
     - 11.9 dB

The loop model first left out the gate-to-body capacitance of the pair, about 9 pF on each
input. With it the model's worst rejection fell from 23 dB to 18 dB for the unit length of
2 um, under the 20 dB row, and the sizing stopped there. The unit length of 4 um and eight R1
segments, which frees the area for the tenth ``CC`` unit, were chosen so that the prediction
holds (20.5 dB). The simulated figure stays 8.6 dB under that prediction at ff, 125 C, which
``designs/bandgap/predicted.md`` lists as its one case outside a factor of 1.5.

Layout parasitics
-----------------

The first sign-off on the extracted netlist missed rows that the schematic met, and the
differences were traced by hand runs of the sign-off's own decks on copies of the extracted
netlist with chosen wiring capacitors removed. The capacitance is extracted alone, for the
reason that ``signoff/pending`` gives under ``bandgap:pex:rc``.

Removing every wiring capacitor on the sense node ``H`` let ``READY`` fall on the ramp down
at tt, -25 C as on the schematic, and removing those from ``MN5``'s drain ``Y`` to nodes other
than ``VREC`` gave back the schematic's step and ripple figures at tt and ff, 125 C (12.8 mV
deviation, 18.6 us settling and 10.7 dB least rejection, against 30.3 mV, 31.9 us and 2.9 dB
with them). A larger ``CY`` did not help: with its side at 12 um, 14 um and 17 um the least
rejection at ff, 125 C fell to 2.5 dB, 2.0 dB and 1.8 dB, because the whole capacitance on ``Y``
sets the second stage's pole. The tail node ``T`` carries 1.66 pF, most of it the pair's
n-wells, and removing it moved the figures little (2.7 dB, 30.0 mV, 30.3 us).

Four layouts were tried. Each row gives the wiring capacitance of the sensitive nodes and the
figures that moved; the third is the committed one.

.. list-table::
   :header-rows: 1

   * - layout
     - H, D, Y (fF)
     - figures
   * - tracks in the order met, ``D``, ``S`` and ``READY``'s capacitors over the Miller bank,
       ``MRHN`` and ``MSL`` among the mirror's row
     - 81, 101, 140
     - psrr_carrier 27.5 dB, psrr_worst -2.2 dB, ready_time 26.9 us; the step, release and
       restart runs gave no value, because ``READY`` never fell
   * - tracks ranked so that ``VREF`` keeps away from ``VREC`` and ``Y`` from the amplifier's
       nodes, with ground tracks between, and ``MRHN`` and ``MSL`` in the logic row
     - 24, 98, 121
     - at ff, -25 C: 13.56 MHz rejection 33.6 dB, least 3.3 dB
   * - the tracks beside ``Y`` on ``VREC``, the timing capacitors over the pair's upper rows,
       beside the logic
     - 13, 93, 111
     - signed-off figures in ``signoff/pending``; psrr_carrier 35.0 dB
   * - the tracks beside ``Y`` left empty instead
     - 13, 93, 100
     - at ff, 125 C: least rejection 2.1 dB and 34.0 mV deviation, against 2.9 dB and
       30.3 mV for the third, so it was not kept

The delay node ``D`` gained 88 fF to 101 fF of wiring in these layouts over the 200 fF of ``CD``, which took
``ready_time`` from 18.6 us to 26.8 us and ``restart_time`` to 25.1 us at ss, -25 C. ``CD``
was cut from a side of 10 um to 7 um, after which they read 16.8 us and 19.0 us, and
``ready_release`` rose from 0.507 to 0.888, while the two accuracy rows, already missed on the
schematic, moved from 0.302 to 0.784 and from 0.224 to 0.399.

What is left is the design's, not the wiring's: the ``READY`` comparator balances currents of
a few nanoamperes at ``H``, and the loop's second pole at ``Y`` has no room for the 49 fF that
the routing from ``MN5`` to the output mirror adds. A next design should size the second stage
and ``CY`` with an estimate of that wiring, and sense ``READY`` with more current.
