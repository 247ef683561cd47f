# minshunt

minshunt sizes and draws supply-protection blocks for passive 13.56 MHz tags and 6.78 MHz
resonant power receivers on the SKY130 process. Its first block is the rectifier-output
voltage limiter. A 1:1 `res_xhigh_po` divider compares `VREC` with a 1.2 V reference in a
5 V error amplifier, which turns on an `nfet_g5v0d10v5` shunt above 2.4 V. Two MIM
capacitors couple fast changes of `VREC` to the shunt gate, so the loop is a
proportional-integral controller that stays stable from 1 kOhm to 10 kOhm of source
resistance.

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
| `netgen`, `klayout` | LVS and DRC inside `signoff` |
| `signoff` | the sign-off command installed on the machine |
| `patch`, `make` | the build and the planted-bug tests |

`PDK_ROOT` must name the folder that holds `sky130A`. Every step that needs the kit stops
with a message when `PDK_ROOT` is unset or the kit is missing, and a missing program stops
its step with a message that names it.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python package and, for every block, writes `build/netlist/NAME.spice` from `designs/NAME/sizes.toml`, generates one cell for each distinct device with Magic's kit generators and assembles `build/gds/NAME.gds` with klayout.db |
| `make update` | writes the netlists and copies each over the committed `designs/NAME/NAME.spice` |
| `make test` | builds as `make` does, runs the pytest tests, then runs `signoff run signoff/NAME.toml` whole for every block |
| `make layout-limiter` | builds one block; `netlist-NAME`, `update-NAME` and `signoff-NAME` work the same way |

The blocks are listed once in the `Makefile` (`BLOCKS`) and once in the registry of
`src/minshunt/blocks/__init__.py`, and a test fails while the two lists differ. The only
block so far is `limiter`. `minshunt netlist NAME` and `minshunt layout NAME` stop with a
message for a name that is not registered or a registered block whose folder is missing.

`.ci/run` installs what the flow uses, runs with an empty `HOME`, prints `signoff/pending`
and calls `make test`.

## Changing a size

The sizes live in `designs/limiter/sizes.toml`, in µm, with a transistor's `w` the total
width over its `nf` fingers. The build writes its views under `build/` and never touches
the committed ones. LVS compares the layout with the committed netlist, and a `[[rebuilt]]`
entry in `signoff/limiter.toml` fails while the committed netlist differs from the one just
built. After you edit a size:

1. Run `make update`, which rewrites `designs/limiter/limiter.spice`.
2. Run `make test`. The tests in `tests/test_benches.py` hold the tt figures to windows
   around a recorded run, so a size change that moves them needs a new recording there.
3. Commit `sizes.toml` together with the netlist.

## Block

| port | function |
|---|---|
| `VREC` | rectifier output, the supply of the block and the clamped node |
| `VREF` | 1.2 V reference input |
| `VSS` | ground and substrate |

| part | devices |
|---|---|
| divider | two legs of `res_xhigh_po_0p35` segments, interdigitated, with a dummy at each end |
| bias | a `res_xhigh_po_0p35` chain from `VREC` into the diode-connected `MB` |
| error amplifier | `nfet_g5v0d10v5` input pair `M1`, `M2` with tail `MT`, `pfet_g5v0d10v5` loads and mirrors `M3` to `M6`, and the `M7`, `M8` mirror that pulls the gate to `VSS` |
| shunt | `MS`, inside a p+ ring on `VSS` and an n-well ring on `VREC` |
| loop capacitors | `Cff` from the gate to `VREC` and `Cg` from the gate to `VSS`, `cap_mim_m3_1` units |

## Benches

The decks in `benches/limiter/` are plain ngspice decks. `signoff` supplies the models,
the corner, the temperature and the parameters `vdd`, `rs`, `cload` and `vref`. To run one
by hand at tt, point ngspice at the kit's start-up file, which sets the HSPICE
compatibility that the models need:

    mkdir -p build/spice && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/spice/.spiceinit
    cd benches/limiter && SPICE_USERINIT_DIR=../../build/spice ngspice -b dc.spice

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

## Timing

The times below are from one `.ci/run` of commit ceb110c on a fresh clone, pinned to two
cores with `taskset -c 0,1`, with an empty `HOME`. The Python packages were already in
the interpreter's site-packages, so a new machine spends longer on that step.

| part | time |
|---|---|
| Python packages | 5 s |
| netlist and layout | 2 s |
| pytest (67 tests, five decks at tt and the `dc` deck's own cases) | 28 s |
| `signoff run`: DRC, LVS and extraction, as signoff reports them | 6 s, 1 s and 3 s |
| `signoff run`: spec rows (441 ngspice runs on the extracted netlist, 360 of them two-point mismatch samples) | 358 s |
| `signoff run`: `rebuilt` and `faults` | under 1 s and 1 s |
| whole `.ci/run` | 396 s |

The run of commit 31d7f84, whose mismatch samples solved the whole 51-point sweep, spent
1450 s on the spec rows and 1494 s in all.

## Adding a block

A block is a package under `src/minshunt/blocks/`. Its `__init__.py` gives the block's
`NAME`, `PORTS`, netlist `GROUPS`, `GENERATOR_OPTIONS` (Magic generator options by device,
where a device must differ from the defaults), and three functions: `load_sizes(path)`,
`devices(sizes)`, which returns every device in netlist order, and
`floorplan(sheet, cells, devices)`, which places and wires the generated cells. The netlist
writer, the Magic runner, the device reader, the rings and the rows are shared. Add the name
to `BLOCKS` in the registry and in the `Makefile`, and add `designs/NAME/sizes.toml` and
`signoff/NAME.toml`.

## Repository

| path | contents |
|---|---|
| `src/minshunt/kit/` | the kit's files under `PDK_ROOT`, model names and device limits (`devices.py`), layers (`layers.py`) and the drawing rules with their kit rule names (`rules.py`) |
| `src/minshunt/layout/` | the sheet that a block is drawn on, the device reader chosen by model, tap rings, resistor and capacitor rows, and the Magic runner |
| `src/minshunt/blocks/` | the block registry, and a folder for each block (`limiter/`: its nets, groups, size checks and floorplan) |
| `src/minshunt/` | also `netlist.py` (the netlist writer), `sizes.py` (reading and checking sizes files), `spice.py` (ngspice runs) and `cli.py` |
| `src/minshunt/templates/` | Jinja2 templates shared by the blocks: the netlist and the Magic device script |
| `designs/limiter/` | `sizes.toml` and the committed netlist |
| `benches/limiter/` | bench decks |
| `signoff/` | `limiter.toml`, the locked `limiter.limits.toml` and `pending` |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes and `faults/` for planted-bug patches |
| `doc/` | `design_review.rst` |
