# minshunt

minshunt sizes and draws supply-protection blocks for passive 13.56 MHz tags and 6.78 MHz
resonant power receivers on the SKY130 process. Its first block is the rectifier-output
voltage limiter. A 1:1 `res_xhigh_po` divider compares `VREC` with a 1.2 V reference in a
5 V error amplifier, which turns on an `nfet_g5v0d10v5` shunt above 2.4 V. Two MIM
capacitors couple fast changes of `VREC` to the shunt gate, so the loop is a
proportional-integral controller that stays stable from 1 kOhm to 10 kOhm of source
resistance.

Release 1 holds the limiter, signed off with its hand-over views and datasheet, and
`doc/release_notes_1.rst` gives its figures and the rows that stand open.

## Installing

The flow runs on Linux with Python 3.11 or newer. Install the package and its Python
dependencies (numpy, scipy, jinja2, klayout, matplotlib and pytest) into a virtual
environment:

    python3 -m venv .venv
    . .venv/bin/activate
    make install

The build and the tests also call these programs, which must be on `PATH`:

| program | used for |
|---|---|
| `ngspice` | the bench decks and the tests that run them |
| `magic` | the device cells, with the kit's generators |
| `xschem` 3.4 | the schematics and their netlists |
| `xvfb-run` | a virtual display for xschem's PNG of the schematic |
| `openvaf` | the Verilog-A model |
| `netgen`, `klayout` | LVS and DRC inside `signoff` |
| `signoff` | the sign-off command installed on the machine |
| `patch`, `make` | the build and the planted-bug tests |
| `/usr/bin/time` (GNU time) | a test that holds the CPU time read by `run_deck_timed` against a second measurement |

`PDK_ROOT` must name the folder that holds `sky130A`. Every step that needs the kit stops
with a message when `PDK_ROOT` is unset or the kit is missing, and a missing program stops
its step with a message that names it.

## Commands

| command | what it does |
|---|---|
| `make tables` | runs ngspice once for each process corner (tt, ss and ff, side by side) and writes the gm/ID tables of `nfet_g5v0d10v5` and `pfet_g5v0d10v5` to `build/tables/` |
| `make plots` | draws current density and gm/gds against gm/ID from the tables, at tt, 27 °C, VDS 1.5 V and VSB 0 V, into `build/tables/plots/` |
| `make` | builds the tables and their plots, installs the Python package and, for every block, generates one cell for each distinct device with Magic's kit generators from `designs/NAME/sizing.json`, assembles `build/gds/NAME.gds` with klayout.db, and draws and netlists the schematics (`make draw`) |
| `make draw` | writes the schematic, symbol and bench schematics of every block to `build/draw/NAME/`, netlists them with xschem into `build/netlist/NAME.spice` and `build/benches/NAME/`, and draws `build/draw/NAME/NAME.png` |
| `make size` | sizes every block from its specification, conditions, choices and the tables into `designs/NAME/sizing.json` |
| `make report` | runs `signoff run` whole for every block, then `minshunt report NAME` |
| `minshunt report limiter` | after a whole sign-off that passed, simulates the predictions of `sizing.json` on the schematic netlist and writes `designs/limiter/predicted.md` with the sign-off figures beside them, then runs the datasheet curves and writes `designs/limiter/datasheet.md` and its plots; `--only predictions` or `--only datasheet` writes one |
| `minshunt report limiter --check` | checks the committed datasheet against `build/signoff/limiter/report.json` and the current build, and runs nothing |
| `make update` | draws the views and writes the LEF and model again, and copies each over its committed copy in `designs/NAME/` and `benches/NAME/` |
| `minshunt tempco limiter` | runs the schematic netlist at tt with and without the `res_xhigh_po` card's temperature coefficients and writes `designs/limiter/tempco.md` |
| `minshunt crossings limiter` | runs each bench once at the crossings of the specification's ranges on the extracted netlist and writes `doc/limiter_crossings.rst`; outside CI |
| `minshunt ceiling limiter` | after a whole sign-off, runs the `step` and `ask` decks at each time-step ceiling where their overshoot is worst and at tt, 27 °C and 1 kΩ, and writes `build/ceiling/limiter/study.md`; outside CI |
| `make views` | writes the LEF of every block from its layout, fits its Verilog-A model to ngspice runs of its netlist and compiles it with OpenVAF, into `build/views/` |
| `make check` | runs the guard-ring check on the limiter's layout and the centroid check on the bandgap's pnp array |
| `make test` | builds the tables, the layouts and the schematics, runs the pytest tests, the guard-ring check and the centroid check, then runs `signoff run signoff/NAME.toml` whole for every block and checks its datasheet against the run |
| `make layout-limiter` | builds one block; `netlist-NAME`, `update-NAME` and `signoff-NAME` work the same way |

The last line of each `signoff run` is its verdict, and only `SIGNOFF PASS` means that the
block is signed off. `SIGNOFF OPEN` means that every check that failed is excused by a row
of `signoff/pending` whose key names the block, such as `limiter:drc`. The block is then
not signed off, but the run exits 0, so `make test` still passes. `SIGNOFF FAIL` means that
a check failed with no row to excuse it, and `SIGNOFF ERROR` that the configuration could
not be read. Either one stops `make test`. The other rows of `signoff/pending`
(`release1:`, `release2:`, `later:` and `misses:`) are the project's own open items.
`signoff` does not judge them, so a block can pass while they stand, but no release is cut
until the file holds no row.

The blocks are listed once in the `Makefile` (`BLOCKS`) and once in the registry of
`src/minshunt/blocks/__init__.py`, and a test fails while the two lists differ. The blocks
so far are `limiter` and `bandgap`. `minshunt netlist NAME` and `minshunt layout NAME` stop with a
message for a name that is not registered or a registered block whose folder is missing.

`.ci/run` installs what the flow uses, runs with an empty `HOME`, prints `signoff/pending`
and calls `make test`.

## Device tables

The sizing reads the transistors from tables rather than from formulas. `minshunt tables`
writes one ngspice deck for each process corner from `src/minshunt/templates/tables.spice.j2`
and runs the corners side by side, each in its own folder with one solver thread. A deck
loads the kit's combined model library once and holds one single-finger instance of each
device type at every length and finger width below. A nested `.dc` sweeps VGS inside VDS,
and the control block repeats it at each VSB and temperature.

| axis | points |
|---|---|
| length | 0.5, 0.6, 0.8, 1, 2, 4 and 8 µm |
| finger width | 1, 2, 5 and 10 µm |
| temperature | −25, 27 and 125 °C |
| VSB | 0, 0.3 and 0.6 V |
| VDS | 0 to 2.5 V in 100 mV steps |
| VGS | 0 to 2.5 V in 25 mV steps |

Each instance gives `id`, `gm`, `gds`, `gmbs`, `cgg`, `cgs`, `cgd`, `vth` and `vdsat`.
Voltages are magnitudes in the device's own sense, so a pfet's VGS of 1 V has its gate 1 V
below its source, and `cgs` and `cgd` are stored as positive capacitances (ngspice reports
their negatives). The result is `build/tables/CORNER/MODEL.npz`, which never goes into git.
A file that is missing, cut short, garbled, built for another kit, corner or model, or
holding a value that is not finite stops the lookup with a message.

The kit's models are binned by width and length, so the current per µm changes from one
finger width to the next and interpolating between lengths is not accurate. The lookup
therefore takes a table length and finger width exactly, at a table temperature, and
interpolates only in VGS, VDS and VSB. The finger count scales the currents,
conductances and capacitances and nothing else. From Python:

    from minshunt.tables.lookup import Tables

    tables = Tables("build/tables")
    point = tables.point("sky130_fd_pr__nfet_g5v0d10v5", "ss", 125, length=4, width=2,
                         vds=1.0, vsb=0.25, gm_id=12)
    point.vgs, point.density, point.gain, point.ft, point.times(8).id

A bias is given as exactly one of `vgs`, `gm_id` (1/V) or `density` (A/µm). For a gm/ID
the lookup takes the crossing nearest strong inversion, since the nfet's gm/ID falls,
rises and falls again below 0.8 V at lengths of 2 µm and more. `Tables.weakest` returns
the corner and temperature with the least current at a VGS.

The comparison with ngspice in `tests/test_tables.py` checks three 2 µm fingers at
L = 1 µm, tt, 27 °C, VDS 1.5 V, VSB 0.3 V and a VGS of 1.0125 V, halfway between grid
points, against one three-finger instance. In a run of that test on commit c35aea7 the
lookup and ngspice agreed within 0.001% in current and gm for both types. Two planted
bugs, the nfet and pfet tables stored under each other's name and VSB applied with the
wrong sign, must make it fail. Two limits of the tables stand as listed misses in
`signoff/pending`:

- At ss and ff the kit scales its corner threshold shift with the instance's total width,
  so five times a one-finger table of a 2 µm, 1 µm-long nfet falls 6.5% short of one
  five-finger instance at ss and VGS 0.8 V, and is 6.4% over it at ff. At tt the two
  agree exactly.
- The nfet at lengths of 1 µm and less has a weak-inversion slope factor of 2.1 to 2.4 in
  the kit's model, so its gm/ID stays under 1/(2·UT) at every temperature.

## Tests

`make test` runs the pytest tests in `tests/` and then the sign-off. A case that fails and
cannot be mended by the project stays in the suite and is listed in `signoff/pending` as
`misses:FUNCTION` or `misses:FUNCTION:PARAMETERS`, with its figures. A listed case runs as
an expected failure, so it does not fail CI, and it fails once it passes, until its row
is removed. A row that names no test case fails the run.

## Sizing

`minshunt size limiter` (or `make size`) sizes every device of the limiter and writes
`designs/limiter/sizing.json`, which is committed. It reads three files and the tables:

| file | what it gives |
|---|---|
| `signoff/limiter.limits.toml` | the locked limits, corners and temperatures |
| `designs/limiter/conditions.toml` | the conditions that the specification gives in words: the 3.0 V low end of the source, the 2.0 V hold of the quiescent bench, one bit at 424 kbit/s, and the 200 µs runs with their last 20 µs |
| `designs/limiter/choices.toml` | your choices: gm/ID, lengths and finger widths, the divider and bias currents, the mismatch target, α and the margins |

The kit's numbers are read from its model files, never copied: the sheet resistance of
`res_xhigh_po` at each resistor corner, its length and width offsets, head resistance and
temperature coefficients, the MIM capacitance per area and edge growth, and the mismatch
coefficients of the global model parameters. The steps run in this order.

1. The divider legs, as whole 50 µm segments, for 0.5 µA at 2.0 V at the corner and
   temperature of least resistance with the card's coefficients (ff, low resistance, 125 °C).
2. The shunt, as whole 10 µm fingers at 0.5 µm, until its weakest corner carries 1.5 times
   3.16 mA with the gate 0.25 V under the lowest clamp, and the 2.7 mA of a 2.8 V peak with
   the gate at α times 2.8 V over the overshoot margin.
3. The bias resistor and the tail from the bias current at 2.0 V at the corner of least
   resistance, then the input pair, the pfet loads and the nfet sink, each from the width of
   its gm/ID at tt and 27 °C. Fingers are then added where they lower the clamp's variance most
   for their gate area, until 3σ of the clamp from the kit's threshold and resistor
   mismatch is under the target.
4. `Cff` from the integral zero: 0.5·`Gm`/(`Cff` + Cgd) at or below the crossover over 1.5 at
   the smallest shunt current (3.0 V source, 10 kΩ), at every corner, temperature and
   capacitor corner, with and without the card's coefficients. `Cg` takes the most units of
   the same side that keep α at or above the choice. While the banks exceed their area
   budget, the bias current is lowered by 10% and steps 3 and 4 run again, so that `Gm` is no
   higher than the capacitor area allows.

`sizing.json` then holds each prediction at every corner, temperature and `rs`: the clamp at
3.0 V and 5.5 V from the mirrors' drain voltages, the rise, the overshoot where the coupling
alone stops `VREC`, the crossover, zero and phase margin from the loop model at both source
voltages, the quiescent current at 2.0 V with its parts, 3σ of the clamp with its parts,
and an area estimate. The loop and the quiescent current are given twice, with the suffix
`_card` where the `res_xhigh_po` currents carry the card's temperature coefficients, which
ngspice drops. The simulation is held against the figures without them.
A prediction that misses a limit stops the sizing with the limit, the place and the amount,
and a missing row, a garbled file or a missing choice stops it too. Nothing is written then.

`make netlist` and `make layout` build from `sizing.json`. After you change a choice:

1. Run `make size`, then `make update`, which rewrites the schematic, the symbol, the bench
   schematics and their netlists.
2. Run `make report`. After the sign-off, `minshunt report limiter` simulates each prediction
   on the schematic netlist with `signoff sim --schematic`, at tt and 27 °C and where the
   prediction is worst, the 3σ over 40 mismatch samples at tt, and the loop broken at the pin
   and at the shunt gate. It writes `designs/limiter/predicted.md` with the sign-off figure of
   each case beside it, and then the datasheet (see [Datasheet](#datasheet)).
3. Record the tt figures again in `tests/test_benches.py`, and commit the choices with
   `sizing.json`, the netlist, the report and the datasheet with its plots.

`tests/test_sizing.py` fails while the committed `sizing.json` differs from a fresh run, and
`tests/test_report.py` while a simulation lies more than a factor of 1.5 from its prediction
(20 mV for the clamp) or the committed report differs from a fresh one.

## Block

| port | function |
|---|---|
| `VREC` | rectifier output, the supply of the block and the clamped node |
| `VREF` | 1.2 V reference input |
| `VSS` | ground and substrate |

The sizes below are those of `designs/limiter/sizing.json`, which `minshunt size limiter`
wrote. A transistor's width is its total over its fingers.

| part | devices | size |
|---|---|---|
| divider | two legs of `res_xhigh_po_0p69` segments, interdigitated, with a dummy at each end | 19 segments of 50 µm a leg |
| bias | a `res_xhigh_po_0p35` chain from `VREC` into the diode-connected `MB` | 15 segments of 50 µm |
| tail | `MB`, `MT`, `nfet_g5v0d10v5` | 2 µm (two fingers) by 8 µm |
| input pair | `M1`, `M2`, `nfet_g5v0d10v5` | 40 µm (four fingers) by 4 µm |
| loads and mirrors | `M3` to `M6`, `pfet_g5v0d10v5` | 30 µm (three fingers) by 8 µm |
| sink mirror | `M7`, `M8`, `nfet_g5v0d10v5`, pulling the gate to `VSS` | 20 µm (two fingers) by 8 µm |
| shunt | `MS`, `nfet_g5v0d10v5`, inside a p+ ring on `VSS` and an n-well ring on `VREC` | 90 µm (nine fingers) by 0.5 µm |
| loop capacitors | `Cff` from the gate to `VREC` and `Cg` from the gate to `VSS`, `cap_mim_m3_1` units | four and three units of 30 µm by 30 µm |

## Schematic

`minshunt draw NAME` writes the xschem 3.4 schematic `designs/NAME/NAME.sch`, its symbol
`NAME.sym`, and one schematic for each bench under `benches/NAME/` that places the symbol with
its sources. The pages are drawn from `sizing.json` and `conditions.toml`, and the bench decks
are the code blocks of the bench schematics, filled from Jinja2 templates. The symbol carries
`.include ../../designs/NAME/NAME.spice` as its netlist, so a deck reads the committed cell
netlist.

Each page reads from left to right as a designer draws it. The devices of a group stand in a
dashed box under a caption with their sizes, and wires join their pins:

| block | groups, left to right |
|---|---|
| limiter | the divider with its two end dummies, the bias chain, the error amplifier, the shunt, and the loop capacitors `Cff` and `Cg` |
| bandgap | the core (the pnp array, R2A, R2B and R1), the first stage with the tail chain, the second stage with the output mirror and `VREF`, the compensation capacitors; below them the start-up branch, its two switches, and `READY` in three groups (sense, delay and output) |

A series resistor chain is drawn as stacked segments joined end to end, in columns that run
down and up in turn with their bodies on one rail. Supplies run along the top and bottom of
each group, pfets stand above nfets, and each pair and mirror stands side by side. Labels name
only the nets that pass between groups or leave the cell, and the inner nets that a bench
reads or sets by name (`VB` and `G` of the limiter; `X1`, `Y`, `S`, `SB`, `H`, `HB`, `D` and
`DB` of the bandgap, which its node sets name). A net that no label names takes xschem's own
name (`net1`, `net2`, ...) in the netlist.

Before it netlists a page, the build reads it back (`minshunt.checks.wiring`) and stops on a
device pin that lies on no wire or carries only a label, on a net drawn in one group as pieces
joined only by labels, on a label that names a net inside one group, and on a wire that joins
two named nets. The check takes the groups from the dashed boxes and the pins from the
symbols' own files. It does not look for wires that cross or run over a symbol.

`make draw` also draws each page as a PNG under a virtual display, zoomed to fit:
`build/draw/limiter/limiter.png` (6000 by 1500 pixels) and `build/draw/bandgap/bandgap.png`
(5600 by 2900 pixels). To open the views in xschem, start it with the kit's `xschemrc` and add
`designs/NAME` to `XSCHEM_LIBRARY_PATH`.

xschem netlists each block with `-n -s -q -x`, the kit's `xschemrc`, `top_is_subckt` and
`lvs_netlist` set, each run in its own folder with its own `HOME`. The build writes the
schematic's path relative to the project and drops the other path comments, which name
folders of the machine. The netlist's device cards must match the netlist that the tool
writes from `sizing.json` device for device, each unnamed net standing for one net of the
written netlist (`tests/test_drawing.py`, `tests/test_bandgap_drawing.py`), and LVS compares
the layout with it. A limiter bench that prints a figure that no locked row reads, or leaves
one out, stops the build.

`[[rebuilt]]` in `signoff/NAME.toml` compares each committed view with the one just built:

| committed | built |
|---|---|
| `designs/NAME/NAME.sch`, `NAME.sym` | `build/draw/NAME/` |
| `designs/NAME/NAME.spice` | `build/netlist/NAME.spice` |
| `benches/limiter/NAME.sch` for `dc`, `iq`, `step`, `ask` and `stb` | `build/draw/limiter/NAME.sch` |
| `benches/bandgap/NAME.sch` for `tempco`, `dc`, `start`, `restart`, `step` and `ac` | `build/draw/bandgap/NAME.sch` |
| `benches/NAME/BENCH.spice` | `build/benches/NAME/BENCH.spice` |
| `benches/limiter/datasheet/NAME.spice` for `clamp`, `step`, `ask` and `loop` | `build/draw/limiter/datasheet/NAME.spice` |

## Benches

The decks in `benches/limiter/` are plain ngspice decks that xschem netlists from the bench
schematics beside them. `signoff` supplies the models, the corner, the temperature and the
parameters `vdd`, `rs`, `cload` and `vref`. The conditions that the specification gives in
words (the 3.0 V low end, the 2.0 V hold, the bit rate and the 200 µs runs) come from
`designs/limiter/conditions.toml`, and so does the largest time step of the transients
(`ceiling` under `[transient]`, 100 ns), which the `step` and `ask` decks and the datasheet's
curve decks carry. A missing, zero or negative ceiling stops `minshunt draw limiter` with a
message.

| bench | what it does | figures |
|---|---|---|
| `dc` | sweeps the open-circuit source from `vlow` (3.0 V) to `vdd` in 50 mV steps. A mismatch sample solves only the two ends. | `vclamp_3v0`, `vclamp_5v5`, and `rise` from the sweep |
| `iq` | holds `VREC` at 2.0 V | `iq` |
| `step` | starts from 0 V with a step of the source to `vdd`, then to `vlow`, and runs 200 µs each | `overshoot`, `vfinal` of each start |
| `ask` | settles at `vdd`, drops the source to 0 V for one bit at 424 kbit/s and runs 200 µs after it returns | `overshoot`, `vfinal` |
| `stb` | a series AC source between the network and the `VREC` pin, with the source at `vlow` and at `vdd` | `pm` of each |

Each time window and sweep point is derived from the deck's `.param` values (`vlow`,
`vstep`, `tbit`, `tpause`, `trun`, `twindow`), so a changed bit rate or sweep moves the
windows with it.

The `dc` sweep steps 50 mV. Under the kit's HSPICE compatibility ngspice needs a
homotopy at almost every point of this high-gain loop, which made a 10 mV sweep take
about 17 s a run. The clamp curve is smooth, and at tt the rise of a 10 mV sweep and of a
50 mV sweep differed by 7 µV. The deck uses source stepping, because gmin stepping drives
the `res_xhigh_po` model into overflow errors that void the run.

Two kinds of point are not operating points, so the `dc` deck confirms every point that it
reports:

- A continued sweep can land on a false solution of the `res_xhigh_po` model hundreds of
  volts away, which breaks the 1:1 divider by more than 0.1 V.
- When source stepping fails, ngspice falls back to a transient from rest. In a
  `signoff sim` run of the deck of commit c04576a over the 40 mismatch samples at tt,
  −25 °C and 1 kΩ, its default 10 µs left the shunt gate slewing in samples 4 and 24,
  which reported `VREC` of 1.882 V and 1.794 V at 3.25 V and 3.30 V of source. Started
  from those states with the same mismatch, the limiter returned to its clamp within
  100 µs, so neither was a second stable state. The deck lengthens that transient to
  1 ms, and it rejects a point where `VB` sits more than 50 mV below `VREF` while the gate
  is above 0.3 V, or more than 50 mV above `VREF` while the gate is more than 0.3 V under
  `VREC`.

A rejected point is solved again from a fresh start after `reset`, and a point that still
fails prints an error, which voids the run. A mismatch sample (the kit's `MC_MM_SWITCH`
is 1) is judged only on the two clamp points, so its deck solves just those two, each from
a fresh start and with the same confirmation, and prints no `rise`.

### Time-step ceiling

The transients ran with a 50 ns ceiling up to commit fa54b80, and `step` and `ask` then took
nearly half of the spec rows' CPU time. `minshunt ceiling limiter` picks the place where each
bench's overshoot is worst at each source resistance, from a sign-off run's
`spec/values.csv`, adds tt, 27 °C and 1 kΩ, and runs each bench there with `signoff sim` on
the extracted netlist. It then runs the deck that `signoff sim` wrote again at 50, 100, 250
and 500 ns, with only the ceiling changed, one ngspice process a run, and reads each run's
CPU time. The run at the committed ceiling must print what `signoff sim` printed, to 1 µV.
The ceiling kept is the largest at which every `overshoot` and `vfinal` lies within 0.5 mV of
the 50 ns run. The study was run on the tree of commit fa54b80, four runs side by side on
four cores, with the places taken from the sign-off output in `tests/fixtures/signoff_limiter/`:

    minshunt ceiling limiter --signoff tests/fixtures/signoff_limiter --jobs 4

| bench | place | figure | 50 ns | 100 ns | 250 ns | 500 ns |
|---|---|---|---|---|---|---|
| `step` | ff, −25 °C, 1 kΩ | overshoot to 5.5 V and to 3.0 V (mV) | 5.915 / 1.559 | 5.797 / 1.611 | 6.135 / 1.872 | 5.956 / 1.604 |
| `step` | ff, −25 °C, 10 kΩ | overshoot (mV) | 23.427 / 34.308 | 23.359 / 34.244 | 23.364 / 34.251 | 23.400 / 34.198 |
| `step` | tt, 27 °C, 1 kΩ | overshoot (mV) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| `ask` | ff, −25 °C, 1 kΩ | overshoot (mV) | 81.520 | 81.389 | 80.871 | 80.565 |
| `ask` | ff, −25 °C, 10 kΩ | overshoot (mV) | 108.417 | 108.429 | 108.455 | 108.196 |
| `ask` | tt, 27 °C, 1 kΩ | overshoot (mV) | 73.321 | 73.399 | 73.101 | 73.053 |
| both | the six places | largest change of any figure from 50 ns (mV) | | 0.131 | 0.649 | 0.955 |
| `step` | each place | ngspice CPU time (s) | 24.0 to 26.4 | 12.6 to 15.4 | 5.2 to 6.0 | 3.1 to 3.7 |
| `ask` | each place | ngspice CPU time (s) | 13.1 to 14.3 | 6.8 to 8.3 | 3.0 to 4.3 | 1.8 to 2.0 |

Every `vfinal` agreed to the six printed digits at all four ceilings. The ceiling is 100 ns.
Only the re-arm at ff, −25 °C and 1 kΩ rules out 250 ns: a coarser step passes over the
peak in the 1 µs time constant of 1 kΩ and 1 nF, and reads the overshoot 0.65 mV low. At the
places where the overshoot is worst over both source resistances, and at tt, the largest
change at 500 ns was 0.268 mV. The CPU times are those of runs that shared the machine with
other work on other cores, so their ratio between ceilings counts more than their value.

The whole sign-off then moved little. Against the `.ci/run` of commit e3e7f35, at 50 ns, a
`signoff run` of commit bdac6c3 at 100 ns gave the same digits for every `vfinal` at all 18
places, and no `overshoot` moved by more than 0.174 mV (`step` at ss, −25 °C, 1 kΩ, from
3.501 mV to 3.675 mV). The worst step overshoot went from 34.308 mV to 34.244 mV and the
worst re-arm overshoot from 108.417 mV to 108.429 mV, both at ff, −25 °C and 10 kΩ.

### Running a deck by hand

To run a deck by hand at tt, point ngspice at the kit's start-up file, which sets the
HSPICE compatibility that the models need:

    mkdir -p build/spice && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/spice/.spiceinit
    cd benches/limiter && SPICE_USERINIT_DIR=../../build/spice ngspice -b dc.spice

Without that file ngspice gives other currents for every transistor with more than one
finger, and nothing warns you. ngspice looks for `SPICE_USERINIT_DIR` from the folder that it
runs in, so a relative path that does not lead there from the deck's folder is missed in the
same silence, and the log then begins with `No compatibility mode selected!`. `run_deck`
resolves its folder for that reason, and `tests/test_spice.py` runs the five-finger deck with a
folder named relative to the caller. The kit's cards are binned by width as well as length (the
`nfet_g5v0d10v5` card has bins from 1 to 3 µm, 5 to 7 µm and 7 to 15 µm, among others).
The start-up file sets `ngbehavior=hsa`, and under HSPICE or Spectre compatibility ngspice
picks the bin of a device whose `nf` is above 1 by its finger width W/nf (ngspice User's
Manual, chapter "Compatibility", the section on the Spectre compatibility mode, and section
"Model binning" in chapter "Circuit Elements and Models"). Without it, ngspice picks the
bin by the total width, so each finger is simulated with the parameters of a wider device.

`tests/cases/five_fingers.spice` shows this on an `nfet_g5v0d10v5` of five 2 µm fingers at
L = 1 µm, beside one 2 µm finger, at tt, 27 °C, VGS 0.8 V, VDS 1.5 V and VSB 0 V. The table
gives the currents that `tests/test_spice.py` printed in a run on commit 3e75922, through
`run_deck` and through a copy of the package whose start-up file leaves out the kit's
lines. Plain `ngspice -b five_fingers.spice` in `tests/cases`, with no `.spiceinit` in your
home folder, printed the second row too.

| run | five fingers | one finger | ratio |
|---|---|---|---|
| with the kit's start-up file | 1.680119 µA | 0.3360239 µA | 5.000 |
| without it | 1.978363 µA | 0.3360246 µA | 5.888 |

Without the start-up file the five fingers carry 17.8% more, while the single finger moves
by 0.0002%. A copy of the deck with `.option wnflag=1`, run by hand with no start-up file
on the tree of commit 1563893, gave 1.680123 µA, so the choice of bin makes the difference.
A single finger is not wholly untouched, though. One 10 µm finger, 2 µm long, at ss,
125 °C, VGS 0.9 V, VDS 1.3 V and VSB 0.3 V, run by hand on the same tree with and without
the start-up file, carried 0.13% more current and 1.3% more gds with it. That cause was not
traced.

The tables, the tests and `signoff` all run ngspice with the kit's start-up file.
`tests/test_spice.py` fails when a deck run by the project stops carrying five times the
one-finger current, and the planted bug `tests/faults/spiceinit_dropped.patch` must make it
fail.

## Hand-over views

`minshunt views limiter` (or `make views`) writes two views for a product team into
`build/views/`, and `make update` copies them into `designs/limiter/`, where `[[rebuilt]]`
compares them with fresh ones.

| view | file | how it is made |
|---|---|---|
| LEF | `limiter.lef` | Magic's `lef write -hide` on `build/gds/limiter.gds`, with `VREC`, `VREF` and `VSS` made ports in that order and every other shape an obstruction. `signoff`'s `lef` check judges it. |
| Verilog-A model | `limiter.va`, compiled to `build/views/limiter.osdi` by OpenVAF | a Jinja2 template filled from ngspice runs of the committed netlist at tt, ss and ff and at -25 °C, 27 °C and 125 °C, and from `sizing.json` |

At each corner and temperature the model's runs solve the clamp and the gate with a 3.0 V
and a 5.5 V source through 1 kΩ, and the current drawn with `VREC` held at 1.5 V and 2.0 V.
From these the model takes the amplifier's offset and gain, a square-law shunt, the divider's
conductance from `sizing.json`, and the bias branch and amplifier as a conductance above a
threshold. The gate node integrates the amplifier's current with the transconductance that
`sizing.json` predicts, limited to half the tail current, and `Cff` and `Cg` couple `VREC` onto
it with the sizing's alpha. Each value is quadratic in temperature through its three fits, and
the parameter `corner` (0 tt, 1 ss, 2 ff) picks the set. The values of each run are printed in
the file's header. Load the model in ngspice with `pre_osdi build/views/limiter.osdi` and an
instance `N1 VREC VREF VSS limiter_model` of `.model limiter_model limiter corner=0`. The model
is not signed off, and no `signoff` row runs on it.

`tests/test_views.py` runs the `dc` and `iq` decks on the model and on the netlist at tt and
27 °C, ss and -25 °C and ff and 125 °C, and the `step` deck at tt and 27 °C. The model must
hold the clamp at 3.0 V and 5.5 V within 5 mV, the rise within 1 mV, the current at 2.0 V
within 20%, and the settled clamp of the step within 10 mV with the overshoot within a factor
of 1.5. The `dc` deck confirms its points by `VB` and the gate, which are inner nets of the
cell, so the test's wrapper gives the model the divided `VREC` for both.

## Datasheet

`designs/limiter/datasheet.md` is written by `minshunt report limiter` after a whole
`signoff run` that ended in `SIGNOFF PASS`, and only from a `report.json` whose inputs are
the files of the current build. It gives the ports, the operating conditions and corners,
each row of the specification with its worst figure, where it was worst, its margin to the
nearer limit and its range, the figures with the resistors' temperature coefficients copied
from `designs/limiter/tempco.md`, and six plots in `designs/limiter/plots/`:

| plot | curves |
|---|---|
| `clamp_tt.png`, `clamp_ss.png`, `clamp_ff.png` | `VREC` against the open-circuit source from 0 V to 5.5 V, and over 3.0 V to 5.5 V, at each temperature and source resistance |
| `step.png` | the steps of the source to 5.5 V and to 3.0 V, where the step overshoot is worst |
| `ask.png` | the re-arm after a one-bit pause, where its overshoot is worst |
| `loop.png` | loop gain and phase at the pin, where the phase margin is least and at tt, 27 °C and 1 kΩ |

The curves come from the decks in `benches/limiter/datasheet/`, which repeat the sign-off
benches and write their waveforms with `wrdata`. `minshunt draw limiter` writes them from the
templates in `src/minshunt/templates/limiter/datasheet/` and `conditions.toml`, so they run
with the benches' own conditions and ceiling, and `[[rebuilt]]` compares them with fresh ones. They run with `signoff sim` on the extracted
netlist from a scratch configuration in `build/report/limiter/curves/`. The clamp deck sweeps
the source from 3.0 V to 5.5 V exactly as the `dc` bench does, then from 0 V to 3.0 V. Points
read from each curve are held against the figures that `signoff` reported at the same place:
the clamp at 3.0 V and 5.5 V and the settled and overshoot voltages within 1 mV, the rise and
the phase margin within 1%. A curve that misses stops the command, and the datasheet lists
every held point. The rise is held because the clamp of one corner and temperature often lies
within 1 mV of another's, and a curve run at the wrong place would pass on the clamp alone.

`make test` runs `minshunt report limiter --check` after the sign-off. It fails when the
datasheet names another run's inputs, when a figure of its specification table or a held
sign-off figure differs from the fresh report, when its copy of the `tempco.md` table differs,
or when a plot of a corner that the specification names is missing. After a change that moves
an input of the sign-off, run `make report` and commit the datasheet, its plots and
`predicted.md`. The GDS is written without timestamps, so the same sizes give the same inputs
on every machine. `tests/test_datasheet.py` writes a datasheet from a copy of a sign-off
run's output in `tests/fixtures/signoff_limiter/` and from curves made from its figures, and
changes copies of them to make each check fail.

## Resistor coefficients and crossings

ngspice drops the temperature coefficients of the kit's `res_xhigh_po` card, so every current
that the divider and the bias chain set stands still with temperature in simulation and in
sign-off. `minshunt tempco limiter` runs the `dc`, `iq` and `stb` decks on the schematic
netlist at tt and -25 °C, 27 °C and 125 °C twice: as the kit models the resistors, and with
each segment a linear resistor of the kit's 27 °C resistance that carries the card's tc1 and
tc2. `designs/limiter/tempco.md` gives both columns beside the sizing's predictions with and
without the coefficients. `tests/test_tempco.py` holds one replaced segment to the kit at
27 °C and to the card's ratios worked by hand at -25 °C and 125 °C, and two planted bugs, a
swapped tc1 and a replacement run at 27 °C, must make it fail.

`minshunt crossings limiter` writes a scratch configuration that adds the crossings of the
specification's ranges as corners (ss at -25 °C with low resistance and capacitance, ff at
125 °C with high, and ss at -25 °C and ff at 125 °C with the source held at 3.0 V), runs each
bench once at each of them and at 1 kΩ and 10 kΩ with `signoff sim` on the extracted netlist,
and writes `doc/limiter_crossings.rst` with each command, its figures and the rows it misses.
It runs outside CI. It stops before any run when a `step` or `ask` deck in `benches/limiter/`
carries another ceiling than `conditions.toml`, since its runs would then not be those of the
sign-off. The `dc` deck solves a source held at `vlow` as two single points, as it
does a mismatch sample, because a sweep from `vlow` to a `vdd` of the same value has one point.

## Layout proof

`minshunt check guard-ring limiter` (or `make check`) reads `build/gds/limiter.gds` with
klayout.db. It finds the shunt by its own geometry, as the nfet gates of the shunt's length
in `sizing.json` and the diffusion under them, and extracts the nets from the taps up to the
labelled third metal, with the resistor bodies left out. It then requires a closed p+ tap
ring on `VSS` around the whole diffusion and a closed n+ tap ring on `VREC` in its n-well
around that, each at least as wide and as far out as the floorplan draws them:

| ring | width | space |
|---|---|---|
| p+ tap on `VSS` | 290 nm | 700 nm from the shunt's diffusion |
| n+ tap on `VREC` | 290 nm | 1300 nm from the p+ ring |

It prints what it measured and stops with a message when the file is missing or unreadable,
when no shunt gate is found, when a ring is missing, open, narrower or closer than planned,
or on another net. `make test` runs it before `signoff run`.

`minshunt check centroid bandgap` (also run by `make check` and by `make test` before
`signoff run`) reads `build/gds/bandgap.gds` the same way and confirms the matching of the pnp
array. It finds every `pnp_05v5_W3p40L3p40` emitter (a 3.40 µm p+ square in an n-well) and
sorts the emitters by their nets: the 24 ratio devices share one net, the single device is
alone on a net of its own, and a dummy's emitter reaches the substrate's p+ tap. It then
requires the ratio devices' centroid on the single device's centre within one 5 nm grid step
in x and in y, and a dummy at every place of the array that neighbours a ratio or single
device. It prints the counts, the pitch (6.44 µm), both centres and the offset, and stops
with a message on a missing or unreadable file, on a layout with no such emitter, on a count
other than the sizes' ratio, on a centroid off the centre and on an open ring of dummies.

Each fault that the specification names is a `[[fault]]` of `signoff/limiter.toml`, planted
in a copy of the project whose build remakes what the patch touches:

| fault | patch | must fail |
|---|---|---|
| the committed netlist edited by hand | `tests/faults/stale_netlist.patch` | `rebuilt` |
| the shunt at a tenth of its width, written by the sizing after its checks | `tests/faults/shunt_tenth.patch` | `spec:rise` |
| the upper divider leg 10% short | `tests/faults/divider_leg_short.patch` | `spec:clamp_5v5` |
| both of the shunt's rings left out of the layout | `tests/faults/guard_ring_deleted.patch` | the guard-ring check |

Each patch begins with the figure worked out by hand that makes its row fail. A spec fault
runs its row on the extraction of the patched copy's layout, where a bench finds only the
inner nets that are labelled in the top cell, so the layout names `VB` and `G`, which the
`dc` bench probes, with labels that carry no pin shape.

## Bandgap

The bandgap of release 2 is sized, drawn in xschem and laid out, and `signoff/bandgap.toml`
holds every row to its extracted netlist. Its hand-over views (LEF, Verilog-A model and
datasheet) come in a later issue, and `signoff/pending` lists each row that the extracted
netlist misses, with its figure.

| port | function |
|---|---|
| `VREC` | supply, the clamped rectifier output |
| `VREF` | reference output, near 1.24 V |
| `READY` | high (at `VREC`) once `VREF` has settled |
| `VSS` | ground and substrate |

The core is a Kuijk cell: the amplifier forces equal voltages on one `pnp_05v5_W3p40L3p40`
under R2A and on R1 in series with 24 parallel pnps under R2B. The amplifier's pfet pair
drives an nfet mirror and the second stage `MN5`, whose current the output mirror `MP6` and
`MP7` copies eight times into both branches. The pair's tail is a `res_xhigh_po` chain from
`VREC`. A tail copied from the output mirror would let the amplifier switch its own bias off,
which is a second zero-current state. The sizes below are those of
`designs/bandgap/sizing.json`, which `minshunt size bandgap` wrote from
`designs/bandgap/choices.toml` and `designs/bandgap/conditions.toml`.

| part | devices | size |
|---|---|---|
| core | `Q1`, and `Q2` as 24 parallel instances | `pnp_05v5_W3p40L3p40` |
| R1, R2A, R2B | `res_high_po_0p35` chains | 8, 58 and 58 segments of 50.67 µm |
| tail | `res_xhigh_po_0p35` chain from `VREC` to the tail, tapped one segment above it | 12 segments of 50 µm |
| input pair | `MP1`, `MP2`, `pfet_g5v0d10v5`, body on the tail | 400 µm (40 fingers, four units of 10) by 8 µm |
| mirror | `MN3`, `MN4`, `nfet_g5v0d10v5` | 70 µm (14 fingers, two units of 7) by 8 µm |
| second stage | `MN5`, `nfet_g5v0d10v5` | 35 µm (7 fingers) by 8 µm |
| output mirror | `MP6` and `MP7`, `pfet_g5v0d10v5` | 1 µm and 8 µm (8 fingers) by 4 µm |
| compensation | `CC` from `MN5`'s gate to `VSS`, `CFB` from `VREF` to `B`, `CY` from `VREC` to `MP6`'s gate, `CREF` on `VREF` | 10 units of 20 µm, 3 of 14 µm, one of 10 µm and one of 18 µm |

The start-up branch acts while node `S` is low. `MSK` bypasses all but one segment of the
tail chain so that the pair's large gate capacitance charges within a few microseconds, and
`MSAB` and `MSE` hold the pair's gates and the mirror's drains together, so that `MN5` starts
at the mirror's current. `MSS` charges `S` from the output mirror once current flows, and
`MSL` pulls it down again if that current fails. `READY` compares `VREC` with a tap of R2A
(30 segments from `VREF`), so a one-bit carrier pause at 10 kΩ, which takes `VREC` to about
1.88 V, leaves it high. Once the start-up has let go, the delay node `D` charges from the
output mirror, and two inverters drive `READY`. Every start-up and `READY` transistor is
given in `choices.toml` as a width, length and finger count at a table width and length.

The bench schematics under `benches/bandgap/` are written by `minshunt draw bandgap`, each
with its deck as a code block filled from a template, and xschem netlists them into the decks:
`tempco` (one `dc temp` sweep from -25 °C to 125 °C a run, at the step that keeps the error
of the highest and lowest `VREF` under 0.1 mV), `dc` (line, headroom swept down and then up,
and the supply current at 2.0 V and 2.46 V), `start` (1 µs and 1 ms ramps from 0 V),
`restart` (the 1 kΩ carrier pause), `step` (the steps between 2.34 V and 2.46 V and the ramp
down to 1.0 V) and `ac` (rejection from 10 Hz to 30 MHz). The core's zero-current state is a
valid operating point, so every `tempco` point, and every `dc` point above the headroom level
and at the 2.0 V hold, is confirmed against the predicted `VREF`, and a point that fails is
solved again from node sets at the predicted `VREF`, the amplifier's output and the logic
levels.

The pair's and the mirror's fingers grow in whole units of their common-centroid arrays
(`units` in `choices.toml`), which took the pair from the 39 fingers that the mismatch budget
needs to 40.

### Bandgap layout

`minshunt layout bandgap` generates every device with Magic's kit generators and places and
wires them from `src/minshunt/blocks/bandgap/floorplan.py`, whose numbers are named at its top.
From the bottom up the cell holds a `VSS` strap, the core, four channels of third-metal tracks
with transistor rows between them, and a `VREC` strap:

| band | contents |
|---|---|
| core | one row of 126 `res_high_po` segments (R2A and R2B in mirrored halves of A B B A groups around R1, a dummy at each end), the 14-segment tail row with its dummies, and the 7 × 7 pnp array at the generator's 6.44 µm step, `Q1` in the middle, the 24 ratio devices around it and a ring of 24 dummies |
| over the core | the ten `CC` units in two rows over the resistor rows, and `CFB`, `CREF` and `CY` over the pnp array |
| first row | `MN3` and `MN4` units and `MN5`, over the first channel |
| second row | the other `MN4` and `MN3` units (a cross-quad with the first row), `MRD` and `MRL` |
| pair | four rows of two 10-finger units, `MP1 MP2`, `MP2 MP1`, `MP2 MP1`, `MP1 MP2`, the middle two about a channel of their own; the timing capacitors `CD`, `CS` and `CR` lie over the upper two |
| logic row | `MP6`, `MP7` and the start-up and `READY` transistors under the `VREC` strap |

A row's pins drop to their tracks on the second metal, or on the fourth from a row above its
channel, and each strap takes the pins of its own net. Nets that reach several channels run on
second-metal lines in a corridor at the left edge. The order of the corridor's lines and of
each channel's tracks keeps `VREF` away from `VREC` and the tail's kick tap, and puts a `VREC`
track between `MN5`'s drain `Y` and the amplifier's nodes, since the first extracted sign-off
showed those couplings in the ripple and step rows. Dummy resistors and pnps are shorted to
`VSS`. The ports are labelled on third metal at the left edge (`VREC` and `VSS` on their straps,
`VREF` and `READY` on their tracks), and the nets that the benches' node sets name are labelled
without a pin shape, so that a planted fault's extraction keeps them. The layout is
198.1 µm × 192.6 µm (38,166 µm²); the sizing predicts 35,497 µm² from the devices' drawn area
at a utilization of 0.6.

`signoff/bandgap.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS with
ports and sizes, and extraction, and every row on the extracted netlist at tt, ss and ff. The
extraction is of capacitance only. With wire resistance, signoff's extraction holds 18,558
resistors, most of them in the tap rings of the pnp array and of the transistors, and a 1 ms
`start` run takes 32 times as long as on the capacitance-only netlist, which would put
the spec rows past CI's hour; `signoff/pending` keeps that as a `tool:` row, and one start run on
the RC netlist stands in for it (below). The currents are under a microampere, and in that
comparison the wires' resistance moves `VREF` by 0.1 mV.

The sign-off in the `.ci/run` of commit 557a862 ends in SIGNOFF OPEN. On the extracted netlist it meets
`vref_least` (1.2228 V), `vref_greatest` (1.2575 V), `drift` (5.59 mV), `line` (2.05 mV),
`headroom` (2.17 V), both supply rows (0.914 µA and 1.036 µA), `ready_time` (16.8 µs),
`restart_time` (19.0 µs), `psrr_carrier` (35.0 dB) and `area`, and misses `ready_accuracy`,
`restart_accuracy`, `ready_release`, `step_ring`, `step_settle` and `psrr_worst`, each listed in
`signoff/pending` with its figure and cause. The wiring adds about 49 fF from `MN5`'s drain `Y`
to nodes other than `VREC`, which lowers the loop's second pole, and 13 fF to `READY`'s sense
node, whose comparison runs on a few nanoamperes. `CD` was cut from 10 µm to 7 µm for the 88 fF
of wiring on the delay node. `doc/bandgap_study.rst` records the four layouts that were tried
and the runs that traced each cause.

The `bandgap` planted fault removes the start-up branch (`MSK`, `MSAB` and `MSE`) from the
netlist, the sizes and the layout (`tests/faults/bandgap_startup_removed.patch`, with the
reasoning at its top), and must fail `spec:ready_time`: the core stays in its zero-current
state, `READY` never rises, and the start bench gives no `tready`.

On the RC netlist of the same layout, by hand at tt, 27 °C with the sign-off's deck and
`.spiceinit`, the 1 µs `start` run gives `tready` 9.54 µs, `ready_error` 0.646 and a settled `VREF` of
1.24351 V, against 9.67 µs, 0.615 and 1.24342 V on the capacitance-only netlist, and the 1 ms
run 0, 0.00880 and 1.24299 V against 0, 0.00880 and 1.24288 V.

`designs/bandgap/predicted.md`, which `minshunt report bandgap` writes, holds each prediction
of `sizing.json` beside its simulation, and `doc/bandgap_study.rst` records the start-up and
`READY` designs that were tried.

## Timing

The time of `make tables` in a run is the machine's speed index, since machines differ by a
factor of two. Compare timings at the same index: at 26 s a part takes about half as long as
at 52 s. The times below are from one `.ci/run` of commit f1d8f8c on a fresh clone, pinned to
two cores with `taskset -c 0,1`, with an empty `HOME`, on an eight-core machine whose other
cores ran other ngspice work for most of the run. The Python packages were already in the
interpreter's site-packages, so a new machine spends longer on that step.

| part | time |
|---|---|
| Python packages | 7 s |
| device tables (tt, ss and ff side by side), the speed index | 34 s |
| netlist and layout | 3 s |
| schematics, their xschem netlists and the PNG | 2 s |
| LEF, model fits and OpenVAF | 9 s |
| pytest (403 cases, 7 of them listed misses) | 298 s |
| `signoff run`: DRC, LVS and extraction, as signoff reports them | 9 s, 3 s and 8 s |
| `signoff run`: spec rows (441 ngspice runs on the extracted netlist, 360 of them two-point mismatch samples) | 499 s |
| `signoff run`: `faults` (a clean run of the `dc` rows, then the four planted faults) | 188 s |
| whole `.ci/run` | 1055 s |

Both blocks' drawn schematics joined CI at commit 4475a2e. A `.ci/run` of that commit on a
fresh clone, pinned to two cores with `taskset -c 0,1`, with an empty `HOME`, on the eight-core
machine with little else running, gave these times:

| part | time |
|---|---|
| Python packages | 12 s |
| device tables (tt, ss and ff side by side), the speed index | 52 s |
| netlist and layout | 3 s |
| schematics, their wiring checks, xschem netlists and PNGs | 8 s |
| LEF, model fits and OpenVAF | 12 s |
| pytest (578 cases, 8 of them listed misses) | 521 s |
| `signoff run` of the limiter: spec rows and faults | 767 s and 268 s, 1,035 s in all |
| `signoff run` of the bandgap on its schematic (174 ngspice runs, 120 of them mismatch samples) | 146 s |
| whole `.ci/run` | 1,810 s |

At the 26 s index that is about 900 s, and at the slowest index seen (57 s) about 1,980 s.

The bandgap's layout and its sign-off on the extracted netlist joined CI at commit 557a862. A
`.ci/run` of that commit on a fresh clone, made the same way, with little else running on the
machine, gave these times:

| part | time |
|---|---|
| Python packages | 12 s |
| device tables (tt, ss and ff side by side), the speed index | 60 s |
| netlist and layout of both blocks | 10 s |
| schematics, their wiring checks, xschem netlists and PNGs | 9 s |
| LEF, model fits and OpenVAF | 11 s |
| pytest (613 cases, 8 of them listed misses) | 621 s |
| `signoff run` of the limiter: spec rows and faults | 893 s and 385 s, 1,279 s in all |
| `signoff run` of the bandgap on its extracted netlist: DRC, LVS, extraction, spec rows (174 ngspice runs, 120 of them mismatch samples) and the start-up fault | 23 s, 12 s, 10 s, 514 s and 155 s, 670 s in all |
| whole `.ci/run` | 2,707 s |

At the 26 s index that is about 1,170 s.

A `.ci/run` of commit e3e7f35, with the 50 ns ceiling, made the same way on the same machine
gave 33 s for the tables, 590 s for the spec rows and 1081 s in all. Both runs shared the
machine with other work, so the spec rows of both clones were then run again side by side,
each on two cores with nothing else running, by `signoff run signoff/limiter.toml --only
spec` after `minshunt tables`:

| tree | ceiling | speed index | spec rows | spec rows at the 26 s index |
|---|---|---|---|---|
| e3e7f35 | 50 ns | 31 s | 624 s | 523 s |
| f1d8f8c | 100 ns | 29 s | 456 s | 409 s |

### Cost of one run

The extracted netlist that every bench simulates holds 598 capacitors, 1,013 resistors and 99
kit devices (37 transistor fingers, 55 `res_xhigh_po` segments and 7 MIM units), which
ngspice solves as 737 equations. The table gives the CPU seconds of one ngspice process on
one core for a deck that the sign-off run of commit bdac6c3 wrote, run again by hand in a
copy of its run folder with signoff's `.spiceinit`
(`SPICE_USERINIT_DIR=build/signoff/limiter/spice /usr/bin/time ngspice -b run.sp`), with the
machine's tables at about 30 s.

| bench | place | CPU s | runs in the spec rows |
|---|---|---|---|
| `dc`, 51-point sweep | tt, 27 °C, 1 kΩ | 9.8 | 18 |
| `dc`, one mismatch sample (two points) | tt, 27 °C, 1 kΩ | 0.9 | 360 |
| `iq` | tt, 27 °C | 0.5 | 9 |
| `step`, two 200 µs runs at 100 ns | tt, 27 °C, 1 kΩ / ff, −25 °C, 10 kΩ | 10.8 / 14.1 | 18 |
| `ask` at 100 ns | tt, 27 °C, 1 kΩ / ff, −25 °C, 10 kΩ | 6.2 / 7.1 | 18 |
| `stb`, two AC sweeps | tt, 27 °C, 1 kΩ | 1.3 | 18 |

At 50 ns a `step` run took 24 s to 26 s and an `ask` run 13 s to 14 s (the time-step study
above).

### Cost of one bandgap run

The bandgap's schematic netlist holds 25 pnps, 136 resistor segments, 29 transistors and 18
MIM units. The table gives the CPU seconds of one ngspice process on one core for a deck that
the sign-off run of commit 8e61ecd wrote, run again by hand in a copy of its run folder with
signoff's `.spiceinit`, pinned to one core while a `.ci/run` used others, with the machine's
tables at 31 s. The 1 ms `start` run and a mismatch sample of `tempco`, the two costs that
the plan's time bill asked for, are among them.

| bench | place | CPU s | runs in the spec rows |
|---|---|---|---|
| `tempco`, one mismatch sample swept from -25 °C to 125 °C | tt | 0.6 | 120 |
| `dc`, both sweeps | tt, 27 °C | 10.9 | 9 |
| `start`, 1 µs ramp | tt, 27 °C | 1.3 | 9 |
| `start`, 1 ms ramp | tt, 27 °C | 12.5 | 9 |
| `restart` | tt, 27 °C | 1.9 | 9 |
| `step` | tt, 27 °C | 3.8 | 9 |
| `ac` | tt, 27 °C | 0.6 | 9 |

The spec rows thus take about 350 CPU seconds, under three minutes on two cores.

The same decks on the extracted netlists of the layout, which the sign-off of this tree wrote
(capacitance only: 354 kit devices, the transistors split into their fingers, and 695 wiring capacitors; with
resistance as well: 18,558 wiring resistors), run again by hand in copies of their run folders
with signoff's `.spiceinit`, one process on one core, with the machine's tables at 52 s (timed on two cores after the runs, which shared the machine with a pytest run):

| bench | place | CPU s, capacitance | CPU s, with resistance | runs in the spec rows |
|---|---|---|---|---|
| `tempco`, one mismatch sample swept from -25 °C to 125 °C | tt | 1.1 | 26.3 | 120 |
| `start`, 1 µs ramp | tt, 27 °C | 3.5 | 107.6 | 9 |
| `start`, 1 ms ramp | tt, 27 °C | 31.0 | 1,004 | 9 |

ngspice's KLU solver, which the resistive netlist needs, took a 1 ms `start` run of an earlier
draft of the layout (18,645 resistors) to 168 s; it does not speed up the capacitance-only
netlist (1.74 s against 1.78 s for 20 µs of a `start` run).

### Why the sized limiter's spec rows took longer than the first cut's

The first cut (commit 0b44b23) and the sized limiter (commit e3e7f35) run the same five
benches, the same 441 runs, the same RC extraction and the same 50 ns ceiling. ngspice takes
the same steps in both: 4,022 time points for each 200 µs `step` run and 4,475 for an `ask`
run, with about the same number of iterations. Each iteration costs more, because the
sized limiter's extracted netlist is larger: 737 equations against 490, 37 transistor
fingers against 20, 55 `res_xhigh_po` segments against 34 (each a subcircuit with a
voltage-dependent body) and 1,013 parasitic resistors against 693. A transient iteration takes
1.5 to 1.6 times as long, its device evaluation 1.5 to 1.8 times and its factorisation 1.3 to
1.5 times. These runs were made one at a time on two cores with the tables at 35 s, every
non-mismatch run of the spec rows and 90 of the mismatch samples of each tree, and the
ngspice time of all 441 runs came to 862 s for the first cut and 1,226 s for the sized
limiter (1.42 times). The `step` bench adds 177 s of the difference, `ask` 105 s, the mismatch
samples 58 s and the rest 24 s. The mismatch samples grow less, because much of a sample's
time is ngspice's start-up. That estimate matches the first cut's CI figure of 373 s at a
29 s index, but it explains only 74% to 85% of the sized limiter's 968 s (41 s index) and
1,176 s (57 s index), and the rest was not traced. The earlier comparison with 529 s
overstated the growth, since commits c35aea7 and 0b44b23 hold the same benches, sign-off
configuration and design and took 373 s and 529 s, and the 529 s run has no tables time.

## Adding a block

A block is a package under `src/minshunt/blocks/`. Its `__init__.py` gives the block's
`NAME`, `PORTS`, netlist `GROUPS`, `GENERATOR_OPTIONS` (Magic generator options by device,
where a device must differ from the defaults), the functions `load_sizes(path)`,
`devices(sizes)`, which returns every device in netlist order,
`floorplan(sheet, cells, devices)`, which places and wires the generated cells (with an
optional `layout_devices(devices)`, which gives the devices as the layout draws them, such as
matched devices split into units), and
`sizing(limits, conditions, choices, tables)`, which returns what `sizing.json` holds, a
`drawing` module for `minshunt draw`, and `report` and `datasheet` modules for `minshunt report`. The netlist writer, the Magic runner, the device
reader, the rings and the rows are shared. Add the name to `BLOCKS` in the registry and in the
`Makefile`, and add `designs/NAME/` with `conditions.toml` and `choices.toml`, and
`signoff/NAME.toml`.

## Repository

| path | contents |
|---|---|
| `src/minshunt/kit/` | the kit's files under `PDK_ROOT`, model names and device limits (`devices.py`), the resistor, capacitor and mismatch figures read from its model cards (`cards.py`), layers (`layers.py`) and the drawing rules with their kit rule names (`rules.py`) |
| `src/minshunt/layout/` | the sheet that a block is drawn on, the device reader chosen by model, tap rings, resistor and capacitor rows, transistor rows wired through channels of tracks, and the Magic runner |
| `src/minshunt/blocks/` | the block registry, and a folder for each block (`limiter/`: its nets, groups, size checks and floorplan, the sizing, the loop model, the loop breaks, the prediction report, the datasheet, the resistor-coefficient and crossings runs and the time-step study) |
| `src/minshunt/tables/` | the table grid, the deck runs and raw-file reader, the table files, the lookup and the plots |
| `src/minshunt/checks/` | the guard-ring check, the pnp array's centroid check and the wiring check of the schematic pages |
| `src/minshunt/` | also `netlist.py` (the netlist writer), `sizes.py` (reading and checking sizes), `spec.py` (the limits, conditions and choices files), `schematic.py` (xschem pages and runs), `spice.py` (ngspice runs), `signoff_report.py` (a sign-off run's report and values), `report.py` (the predictions against simulation that each block's report builds on) and `cli.py` |
| `src/minshunt/templates/` | Jinja2 templates: the netlist, the Magic device script, the table deck, the xschem page and symbol (`xschem/`), the limiter's bench decks and datasheet curve decks (`limiter/`), and the bandgap's bench decks (`bandgap/`) |
| `designs/limiter/` | `conditions.toml`, `choices.toml`, and the generated `sizing.json`, schematic, symbol, netlist, LEF, Verilog-A model, `predicted.md`, `tempco.md`, `datasheet.md` and `plots/` |
| `benches/limiter/` | the generated bench schematics and their decks, and the datasheet's curve decks (`datasheet/`) |
| `designs/bandgap/` | `conditions.toml`, `choices.toml`, and the generated `sizing.json`, schematic, symbol, netlist and `predicted.md` |
| `benches/bandgap/` | the generated bench schematics and their decks |
| `signoff/` | `limiter.toml` and `bandgap.toml`, the locked `limiter.limits.toml` and `bandgap.limits.toml`, and `pending` |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes, `fixtures/` for files from elsewhere (a sign-off run's output), `faults/` for planted-bug patches and `conftest.py` for the listed misses |
| `doc/` | `design_review.rst`, `limiter_crossings.rst` and `release_notes_1.rst` |
