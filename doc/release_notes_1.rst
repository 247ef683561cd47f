Release 1: the voltage limiter
==============================

Release 1 is the rectifier-output voltage limiter on SKY130, sized from its specification,
drawn, laid out and signed off over corners, temperature and mismatch on the netlist
extracted from its layout. It clamps ``VREC`` at 2.4 V, and an ideal 1.2 V source drives its
``VREF`` input. The release is complete for the limiter. The bandgap of release 2 and the
later blocks are not built, so their rows stand in ``signoff/pending``, as listed at the end.

What it holds
-------------

.. list-table::
   :header-rows: 1

   * - Item
     - Where
   * - Sizes and predicted figures
     - ``designs/limiter/sizing.json``, written by ``make size``
   * - Schematic, symbol and netlist
     - ``designs/limiter/limiter.sch``, ``limiter.sym`` and ``limiter.spice`` (netlisted by xschem)
   * - Bench schematics and decks
     - ``benches/limiter/``, and the datasheet's curve decks in ``benches/limiter/datasheet/``
   * - Layout
     - ``build/gds/limiter.gds``, built from ``sizing.json`` by ``make``; never committed
   * - LEF
     - ``designs/limiter/limiter.lef``
   * - Verilog-A model
     - ``designs/limiter/limiter.va``, compiled by ``make views`` to ``build/views/limiter.osdi``
   * - Datasheet
     - ``designs/limiter/datasheet.md`` with its plots in ``designs/limiter/plots/``
   * - Predictions against simulation
     - ``designs/limiter/predicted.md``
   * - Runs with the resistors' temperature coefficients
     - ``designs/limiter/tempco.md``
   * - Runs at the crossings of the ranges
     - ``doc/limiter_crossings.rst``

Using it
--------

Install the package as the README describes, with ``PDK_ROOT`` naming the folder that holds
``sky130A``. Then the two commands of the README build and prove the block:

- ``make`` builds the device tables, the layout, the schematics with their netlists and the
  hand-over views.
- ``make test`` runs the tests and the guard-ring check, runs ``signoff run
  signoff/limiter.toml`` whole, and checks the committed datasheet against that run. Only a
  last line of ``SIGNOFF PASS`` means that the block is signed off.

To place the cell, use the LEF and read the GDS that ``make`` builds. To simulate a system
around it, load the compiled model in ngspice with ``pre_osdi build/views/limiter.osdi`` and
an instance ``N1 VREC VREF VSS limiter_model`` of ``.model limiter_model limiter corner=0``
(1 for ss, 2 for ff). The model is fitted to the netlist at tt and is not signed off. After a
change that moves an input of the sign-off, run ``make report`` to write the datasheet and
``predicted.md`` again.

Figures
-------

These are the figures of ``designs/limiter/datasheet.md``, from the whole sign-off run on the
tree of commit 83b128c. The run on commit 2d502b0 with ``--release`` gave the same values
(see `Sign-off`_). The margin is the distance from the worst figure to the nearer limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - clamp at 3.0 V (``clamp_3v0``)
     - 2.34 V to 2.46 V
     - 2.4025 V
     - ss, 125 °C, 1 kΩ
     - 57.5 mV
   * - clamp at 5.5 V (``clamp_5v5``)
     - 2.34 V to 2.46 V
     - 2.4065 V
     - ss, 125 °C, 1 kΩ
     - 53.5 mV
   * - clamp at 3.0 V, mean ± 3σ of 40 samples (``clamp_3v0_mc``)
     - 2.34 V to 2.46 V
     - 2.4178 V
     - ss, 125 °C, 1 kΩ
     - 42.2 mV
   * - clamp at 5.5 V, mean ± 3σ of 40 samples (``clamp_5v5_mc``)
     - 2.34 V to 2.46 V
     - 2.4214 V
     - ss, 125 °C, 1 kΩ
     - 38.6 mV
   * - rise from 3.0 V to 5.5 V (``rise``)
     - at most 30 mV
     - 3.981 mV
     - ss, 125 °C, 1 kΩ
     - 26.0 mV
   * - rise against the reference paper's 7.2 mV (``rise_paper``, a stretch row)
     - at most 7.2 mV
     - 3.981 mV
     - ss, 125 °C, 1 kΩ
     - 3.22 mV
   * - quiescent current at 2.0 V (``quiescent``)
     - at most 3 µA
     - 1.181 µA
     - ff, 125 °C
     - 1.82 µA
   * - step overshoot (``step_overshoot``)
     - at most 400 mV
     - 34.3 mV
     - ff, −25 °C, 10 kΩ, step to 3.0 V
     - 366 mV
   * - settled after the step (``step_settled``)
     - 2.34 V to 2.46 V
     - 2.4061 V
     - ss, 125 °C, 1 kΩ
     - 53.9 mV
   * - overshoot after a one-bit pause (``ask_overshoot``)
     - at most 400 mV
     - 108.4 mV
     - ff, −25 °C, 10 kΩ
     - 292 mV
   * - settled after the pause (``ask_settled``)
     - 2.34 V to 2.46 V
     - 2.4061 V
     - ss, 125 °C, 1 kΩ
     - 53.9 mV
   * - phase margin (``phase_margin``)
     - at least 45°
     - 76.99°
     - ff, −25 °C, 10 kΩ, source at 3.0 V
     - 32.0°
   * - layout area (``area``)
     - at most 30,000 µm²
     - 29,191 µm²
     - the bounding box
     - 809 µm²

The area has the smallest margin, 2.7% of its limit, so a larger device in a later release
needs room found elsewhere in the floorplan. The four planted faults of the specification
(a hand-edited netlist, the shunt at a tenth of its width, one divider leg 10% short and the
guard rings deleted) each made their check fail in the same run.

The clamp curves of the datasheet show a step of about 0.4 mV near 3.2 V of source. A run at
tt, 125 °C and 1 kΩ with ``reltol=1e-6`` and ``vntol=1e-9`` moved the step by one sweep point
(from between 3.15 V and 3.20 V to between 3.20 V and 3.25 V) and kept its size, so it does
not come from the solver's default tolerance. Its cause was not traced. The rise figures
include it.

Resistor temperature coefficients
---------------------------------

ngspice drops the tc1 and tc2 of the kit's ``res_xhigh_po`` card, so in every sign-off run
the divider and the bias chain keep their 27 °C resistance at every temperature. The runs of
``designs/limiter/tempco.md`` (``minshunt tempco limiter`` on the tree of commit 11a7325,
schematic netlist, tt, 1 kΩ) give the figures both ways:

.. list-table::
   :header-rows: 1

   * - Figure
     - Temperature
     - Without the coefficients
     - With them
   * - quiescent current at 2.0 V
     - −25 °C
     - 0.889 µA
     - 0.787 µA
   * - quiescent current at 2.0 V
     - 125 °C
     - 0.989 µA
     - 1.239 µA
   * - clamp at 3.0 V
     - −25 °C
     - 2.40065 V
     - 2.40150 V
   * - clamp at 5.5 V
     - 125 °C
     - 2.40550 V
     - 2.40568 V
   * - rise
     - 125 °C
     - 3.539 mV
     - 3.229 mV
   * - phase margin, source at 3.0 V
     - 125 °C
     - 113.6°
     - 113.3°

The coefficients raise the current at 125 °C by 25%, because the bias chain's current rises
as its resistance falls. The sizing predicts 1.174 µA without them and 1.452 µA with them at
ff and 125 °C, where the sign-off's worst current is 1.181 µA. Both lie well under the 3 µA
limit. The clamp moves by under 1 mV and the phase margin by under 0.4°. These runs are the
project's own and are not part of the sign-off.

Sign-off
--------

``signoff run signoff/limiter.toml --release`` was run once, on the tree of commit 2d502b0.
Its last line was:

.. code-block:: text

   SIGNOFF PASS limiter: 8 passed; not applicable: goals

Every spec row gave the same values as the run that the datasheet was written from, and the
datasheet's check passed against the release run's report. The DRC notes of the run say that
signoff ran no antenna rules and no density rules, which it runs only on cells marked with
``density = true``, and the limiter is not. The specification has no goals, so that check had
nothing to judge.

The command judges the limiter's own rows, checks and faults. It does not judge the
project's ``release2:``, ``later:`` and ``misses:`` rows of ``signoff/pending``, so its
verdict says nothing about them. No tag was made.

Rows that stand open
--------------------

No row of the limiter's specification stands open, and no row of ``signoff/pending`` is
keyed to the limiter. These project rows stand, each for the reason given:

.. list-table::
   :header-rows: 1

   * - Row
     - Reason
   * - ``release2:bandgap``
     - the pnp bandgap, its specification and benches are not built yet
   * - ``release2:limiter_on_bandgap``
     - the top cell with the limiter on the bandgap's reference is not built yet
   * - ``release2:startup``
     - the start-up hold-off of case S2 in the design review and its rows at 3.0 V and 5.5 V are not built yet
   * - ``release2:accuracy_budget``
     - the untrimmed division of the clamp window between the bandgap and the limiter (case S3 of the design review) is not sized or built yet
   * - ``later:ldo``
     - the capless LDO is not built yet
   * - ``later:frequency_selector``
     - the 27.12 MHz-clocked frequency-selector logic is not built yet

The ``misses:`` rows are test cases that fail and stay in the tests as listed misses. None of
them is a figure of the specification:

.. list-table::
   :header-rows: 1

   * - Case
     - Best figure
   * - ``test_finger_count_scaling`` at ss and ff
     - five times the one-finger table lies 6.5% under (ss) and 6.4% over (ff) the current of a five-finger nfet at VGS 0.8 V, because the kit scales its corner threshold shift with the instance's total width
   * - ``test_weak_inversion_bound`` for the nfet at −25 °C, 27 °C and 125 °C
     - the nfet at L 0.5 µm to 1 µm peaks at 19.6 to 22.0 1/V against 1/(2UT) = 23.4 1/V at −25 °C, for a slope factor of 2.1 to 2.4 in the kit's model
   * - ``test_gate_break_matches_pin_injection`` at 1 kΩ and 5.5 V
     - the pin break crosses at 969.6 kHz with 99.7° and the gate break at 917.7 kHz with 103.6°, 5.7% and 3.9° apart, so the signed-off margin reads low
   * - ``test_dc_mismatch_sample_solves_both_ends_alone``
     - the 5.5 V end solved alone and the sweep's end lie 0.204 mV apart at tt and 27 °C, against a 0.2 mV window
