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
