# minshunt

minshunt sizes and draws supply-protection blocks for passive 13.56 MHz tags and 6.78 MHz
resonant power receivers on the SKY130 process. Its first block is the rectifier-output
voltage limiter. A 1:1 `res_xhigh_po` divider compares `VREC` with a 1.2 V reference in a
5 V error amplifier, which turns on an `nfet_g5v0d10v5` shunt above 2.4 V. Two MIM
capacitors couple fast changes of `VREC` to the shunt gate, so the loop is a
proportional-integral controller that stays stable from 1 kOhm to 10 kOhm of source
resistance.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python package, writes `designs/limiter/limiter.spice` from `designs/limiter/sizes.toml`, generates every device with Magic's kit generators and assembles `build/gds/limiter.gds` with klayout.db |
| `make test` | does the same, runs the pytest tests, then runs `signoff run signoff/limiter.toml` whole |

`.ci/run` installs what the flow uses, runs with an empty `HOME`, prints `signoff/pending`
and calls `make test`.

## Tools

The flow needs ngspice, Magic, Netgen, KLayout and the sky130A kit under `PDK_ROOT`. It
also needs `signoff`, the sign-off command installed on the machine. `signoff` judges DRC,
LVS, extraction and every row of the locked specification in
`signoff/limiter.limits.toml` on the RC-extracted layout. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of
`signoff/pending`, which lists every figure not met yet and every part not built yet.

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
| `dc` | sweeps the open-circuit source from 3.0 V to `vdd` in 50 mV steps | `vclamp_3v0`, `vclamp_5v5`, `rise` |
| `iq` | holds `VREC` at 2.0 V | `iq` |
| `step` | starts from 0 V with a step of the source to `vdd`, then to 3.0 V, and runs 200 us each | `overshoot`, `vfinal` of each start |
| `ask` | settles at `vdd`, drops the source to 0 V for one bit at 424 kbit/s and runs 200 us after it returns | `overshoot`, `vfinal` |
| `stb` | a series AC source between the network and the `VREC` pin, with the source at 3.0 V and at `vdd` | `pm` of each |

The `dc` sweep steps 50 mV. Under the kit's HSPICE compatibility ngspice needs a
homotopy at almost every point of this high-gain loop, which made a 10 mV sweep take
about 17 s a run. The clamp curve is smooth, and at tt the rise of a 10 mV sweep and of a
50 mV sweep differed by 7 uV. The deck uses source stepping, because gmin stepping drives
the `res_xhigh_po` model into overflow errors that void the run. A continued sweep can
also land on a false solution of that model hundreds of volts away. The deck detects it
by the broken 1:1 divider and then solves each step from a fresh start after `reset`. A
step that still has no physical solution prints an error, which voids the run.

## Timing

The times below are from one `.ci/run` of commit 31d7f84 on a fresh clone, pinned to two
cores with `taskset -c 0,1`, with an empty `HOME`. The Python packages were already in
the interpreter's site-packages, so a new machine spends longer on that step.

| part | time |
|---|---|
| Python packages | 7 s |
| netlist and layout | 3 s |
| pytest (28 tests, five decks at tt) | 32 s |
| `signoff run`: DRC, LVS and extraction, as signoff reports them | 6 s, 2 s and 4 s |
| `signoff run`: spec rows (441 ngspice runs on the extracted netlist, 360 of them mismatch samples) | 1450 s |
| whole `.ci/run` | 1494 s |

## Repository

| path | contents |
|---|---|
| `src/minshunt/` | the package: `limiter/circuit.py` (devices and nets), `limiter/netlist.py`, `limiter/layout*.py`, `spice.py`, `cli.py` |
| `src/minshunt/templates/` | Jinja2 templates of the netlist and the Magic device script |
| `designs/limiter/` | `sizes.toml` and the generated netlist |
| `benches/limiter/` | bench decks |
| `signoff/` | `limiter.toml`, the locked `limiter.limits.toml` and `pending` |
| `tests/` | pytest tests, with `cases/` for inputs that the project writes |
| `doc/` | `design_review.rst` |
