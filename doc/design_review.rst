Design review of the limiter
============================

The release 1 plan was read for three kinds of failure: in ordinary operation, at limits
and mode changes, and against the budgets. That reading gave findings R1 to R10, and a
second reading of the plan gave cases S1 to S3. Neither reading ran a simulation. Finding
T1 to T5 come from the review of the release 2 plan, which backed two of them with small ngspice
runs, and U1 to U5 from the review of the amended release 2 plan. The
table gives each finding with the part of the project that now carries its fix and the
test or run that covers it. "Not built yet" means that the part comes in a later issue
and stands as a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 30 31

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shunt gate is an inner net of the extracted cell, so the phase-margin bench
       cannot break the loop there, and a probe drawn into the schematic is an ideal
       element that LVS refuses.
     - blocking
     - The ``stb`` bench injects with one series AC source between the rs and cload
       network and the ``VREC`` pin, and reads L = -v(net)/v(vrec).
     - The ``phase_margin`` row of ``signoff run``, and the loop breaks of
       ``minshunt report limiter`` and ``tests/test_loopbreak.py``, which split the shunt
       gate in a copy of the schematic netlist. At tt, 27 C, 1 kOhm and a 5.5 V source the
       pin break read 99.7 degrees and the gate break 103.6 degrees (``predicted.md``),
       further apart than the plan expected, because the shunt's output conductance enters
       the pin's return ratio. That case is a listed miss. The pin break reads the lower
       margin.
   * - R2
     - Views that sign-off judges were to be built from sign-off's own report, which it
       writes only after judging them and empties at its start.
     - blocking
     - The flow is split at sign-off. The netlist and layout are built by ``make layout``
       from ``designs/limiter/sizing.json`` before ``signoff run``, and nothing before it
       reads ``build/signoff``. ``make draw`` writes the schematic, symbol and bench
       schematics and their xschem netlists under ``build/``, and ``[[rebuilt]]`` entries
       compare each with its committed copy, among them the netlist that LVS reads.
     - ``.ci/run`` on a clean clone, and the ``stale_netlist`` fault of
       ``signoff/limiter.toml``. The LEF and the Verilog-A source are among the rebuilt
       views. The datasheet is not built yet.
   * - R3
     - Magic's generator draws its own guard ring by default, so deleting the script's
       ring around the shunt would go unnoticed.
     - blocking
     - The shunt is generated with ``guard 0``, and the klayout.db step draws the p+ ring
       on ``VSS`` and the n-well ring on ``VREC`` around it.
     - ``minshunt check guard-ring limiter``, which finds the shunt by its gates and needs a
       closed p+ ring on ``VSS`` and an n-well ring on ``VREC`` at their planned width and
       space, its tests in ``tests/test_guard_ring.py`` (ring deleted, a one-contact gap, a
       ring 10% narrow, the well ring on ``VSS``, no shunt, a garbled file), and the
       ``guard_ring_deleted`` fault of ``signoff/limiter.toml``.
   * - R4
     - The quiescent budget was written at typical resistance, and at ff, low resistance
       and 125 C it came to about 3.05 uA.
     - serious
     - ``minshunt size`` sizes the divider legs and the bias resistor at the corner and
       temperature of least resistance with the card's coefficients (ff, low resistance,
       125 C), and ``sizing.json`` predicts ``iq`` with and without them.
     - The ``quiescent`` row at every corner and temperature, and the ``iq`` cases of
       ``tests/test_report.py``, which hold the prediction against the schematic.
   * - R5
     - The integral zero was off by 1/alpha, and the loop was sized at one temperature.
     - serious
     - ``minshunt size`` sets ``Cff`` so that 0.5 Gm / (``Cff`` + Cgd) lies at or below
       the crossover over 1.5 at the smallest shunt current, at every corner, temperature
       and capacitor corner, with and without the card's coefficients, and finds the
       crossover from the loop model with the zero included.
     - The ``phase_margin`` row at every corner, temperature and ``rs``, the hand
       calculation of ``tests/test_loop.py``, and the crossover and margin cases of
       ``tests/test_report.py``.
   * - R6
     - Nothing sized alpha for the overshoot, and a start-up that parks below the clamp
       would read as zero overshoot.
     - serious
     - ``minshunt size`` widens the shunt until alpha times 2.8 V, over a margin of 1.1,
       reaches the gate voltage for 2.7 mA at the weakest corner, and sizes ``Cg`` to keep
       alpha at or above its choice of 0.5. The ``step`` and ``ask`` benches print
       ``vfinal`` next to ``overshoot``.
     - The ``step_overshoot``, ``step_settled``, ``ask_overshoot`` and ``ask_settled``
       rows, and the overshoot cases of ``tests/test_report.py``.
   * - R7
     - The area budget had no margin and too little capacitance.
     - serious
     - ``minshunt size`` lowers the bias current, and with it ``Gm``, until the two
       capacitor banks fit 8,000 um2, and predicts the area.
     - The ``area`` row, and the area case of ``tests/test_report.py``, which holds the
       estimate against the layout's bounding box.
   * - R8
     - A shared strap from the shunt to the divider would move the clamp by 20 mV at
       3.16 mA, and capacitance-only extraction would hide it.
     - serious
     - The divider, bias, amplifier and capacitors leave the pins on their own straps, and
       the cell is extracted with ``parasitics = "rc"``.
     - The ``rise`` and clamp rows on the RC-extracted netlist.
   * - R9
     - Device tables without body bias place the input pair's source too high.
     - minor
     - The tables sweep VSB at 0, 0.3 and 0.6 V.
     - ``test_lookup_against_direct_operating_point`` in ``tests/test_tables.py``, at
       VSB 0.3 V, and the planted wrong-sign VSB that it must catch.
   * - R10
     - The CI time was tight.
     - minor
     - ``.ci/run`` prints the time of each part, and the README records them.
     - The timings that CI prints.
   * - S1
     - A start-up from 0 V to a 3.0 V source can stop near 1.1 V, where the amplifier has
       no headroom, while the ``step`` bench starts only to 5.5 V and ``dc`` solves for the
       regulated point.
     - serious
     - The ``step`` bench runs a second start-up from 0 V to 3.0 V, and both runs print
       ``overshoot`` and ``vfinal``, so the settled row holds each of them.
     - The ``step_settled`` row at every corner, temperature and ``rs``.
   * - S2
     - In release 2, ``VREF`` is near 0 V while ``VREC`` rises, so ``Cff`` turns the shunt
       on and the amplifier, which only discharges the gate when ``VREF`` exceeds ``VB``,
       can hold the supply that the bandgap needs to start.
     - serious
     - Rule for release 2: until the bandgap signals a valid ``VREF``, the amplifier's
       pull-up is blocked and the gate is discharged slowly, leaving ``Cff`` active. The
       combined cell gets start-up rows at 3.0 V and 5.5 V.
     - Not built yet (``release2:startup``).
   * - S3
     - Release 1 leaves about 5 mV at ``VB`` for the bandgap's own 3 sigma error, which an
       untrimmed pnp bandgap cannot hold.
     - serious
     - Rule for release 2: the +/-60 mV window is divided between the limiter and the
       bandgap before the bandgap is sized. The release 2 plan meets the window untrimmed,
       because a trim of the divider would also cancel the shortened divider leg that the
       faults must catch.
     - Not built yet (``release2:accuracy_budget``). On the first-cut limiter the mismatch rows of
       the sign-off run for this issue reached 2.361 V and 2.442 V (mean and 3 sigma at
       ss, 125 C), which leaves about 9 mV at ``VB`` on the tighter side for the bandgap.
       On the limiter that ``minshunt size`` sized, the ``.ci/run`` of commit e87d192 gave
       2.3859 V (ff, -25 C) and 2.4214 V (ss, 125 C), which leaves about 19 mV at ``VB``.
   * - T1
     - A trim of the limiter's divider brings the clamp back to 2.400 V under the planted
       divider fault, so the fault passes and the release 1 proof is lost.
     - blocking
     - No trim. The bandgap is sized untrimmed for its share of the accuracy budget.
     - Not built yet: the divider fault on the pair of cells comes with the limiter on the
       bandgap (``release2:limiter_on_bandgap``).
   * - T2
     - The feasibility amplifier's offset puts ``VREF`` outside 1.20 V to 1.28 V, and a fixed
       ``READY`` level fails a quarter of the parts.
     - blocking
     - ``minshunt size bandgap`` sizes the pair and the mirror for a 3 sigma of 15 mV at
       ``VREF`` from the kit's coefficients, and ``READY`` follows its own part: ``VREC``
       against a tap of R2A, the start-up branch off, and a delay.
     - The ``vref_least`` and ``vref_greatest`` rows met on the extracted netlist of the
       layout (1.2228 V and 1.2575 V, 3 sigma of 40 samples, in the sign-off of 25 December
       2026 on the bandgap's first layout), the 3 sigma prediction against the 40-sample run in
       ``designs/bandgap/predicted.md``, and the ``ready_accuracy`` row, which stands open in
       ``signoff/pending``.
   * - T3
     - A trim search returns to the run's temperature at every ``reset``.
     - serious
     - Release 2 has no trim search.
     - Nothing runs a search, so nothing covers it.
   * - T4
     - ngspice drops the temperature coefficients of ``res_xhigh_po``, so every current that
       it sets stands still with temperature in simulation, and sign-off cannot see it.
     - serious
     - ``sizing.json`` predicts the quiescent current and the loop with and without the card's
       coefficients (its ``_card`` figures), and ``minshunt tempco limiter`` runs the schematic
       netlist at tt and -25 C, 27 C and 125 C twice: as the kit models it, and with each
       segment a linear resistor of the kit's 27 C resistance that carries the card's tc1 and
       tc2.
     - ``designs/limiter/tempco.md``, and ``tests/test_tempco.py``, which holds one linear
       segment to the kit at 27 C and to the card's ratios worked by hand at -25 C and 125 C,
       and must catch a swapped tc1 and a replacement run at 27 C. The bandgap's R1 and R2
       are ``res_high_po``, and its tail resistor is ``res_xhigh_po``: its ``sizing.json``
       gives the tail and supply currents with and without the card's coefficients, and
       ``tests/test_bandgap_benches.py`` holds the tail current of an operating point to its
       prediction. The bandgap's run with linear resistors is not built yet.
   * - T5
     - The release 2 time bill was 25 minutes short.
     - serious
     - Benches that share conditions share a deck (``dc`` holds the line, headroom and supply
       rows, ``step`` the step and ``READY`` release rows), and the costliest bandgap runs
       were timed before the other benches were written.
     - The README's timing table, with the speed index.
   * - U1
     - Blocking only the limiter's pull-up fails one of the step rows whatever the pull-down.
     - blocking
     - The hold-off cuts the limiter amplifier's tail until ``READY`` rises.
     - Not built yet: it comes with the limiter on the bandgap
       (``release2:limiter_on_bandgap`` and ``release2:startup``).
   * - U2
     - At 1 kOhm a one-bit pause takes ``VREC`` to about 0.2 V, so every re-arm is a restart
       of the bandgap from charged nodes.
     - serious
     - The ``restart`` bench feeds ``VREC`` from 2.4 V through 1 kOhm into 1 nF with the
       source at 0 V for one bit, and at 10 kOhm it is the carrier pause that ``READY`` rides.
     - The ``restart_time`` and ``restart_accuracy`` rows held on the schematic (the second
       stands open in ``signoff/pending``), and ``tests/test_bandgap_benches.py``, in which
       ``READY`` stays high through the 10 kOhm pause at every corner and temperature and a
       copy without its delay falls in it.
   * - U3
     - Release 1 took 2,272 s on a busy two-core machine and 1,061 s on a quiet one, so a
       release 2 bill made at the quiet machine's pace passes 60 minutes on the busy one.
     - serious
     - Each timing is given with the time of ``make tables`` in the same run as the speed
       index. The transients run with a 100 ns ceiling, the largest at which no figure of the
       time-step study moved by more than 0.5 mV from the 50 ns run, which took the spec rows
       from 624 s to 456 s when both trees ran side by side.
     - The time-step study and the timing tables in the README, and ``tests/test_ceiling.py``,
       which holds the committed decks to the ceiling of ``conditions.toml``.
   * - U4
     - A divider ratio taken from the equations' ``VREF`` sits 11.6 mV off at the clamp.
     - serious
     - The ratio comes from the tool's own runs of the committed bandgap netlist.
     - Not built yet: it comes with the limiter on the bandgap
       (``release2:accuracy_budget``).
   * - U5
     - A point that lands in the zero-current state is solved again from the same guess and
       returns the same state.
     - minor
     - Every ``tempco`` point of the bandgap, and every ``dc`` point above the headroom level
       and at the 2.0 V hold, is confirmed by ``VREF``, and a point that fails is solved again from node sets at the predicted ``VREF``, the amplifier's
       output and the logic levels. The pnp nodes are left out of the node sets, because a
       27 C guess there pushes a solve at -25 C into the zero state.
     - ``tests/test_bandgap_benches.py``, which holds the output mirror off through both ``dc``
       sweeps and requires the deck to catch those points and solve them again, and
       ``test_temperature_sweep_agrees_with_separate_runs``.
