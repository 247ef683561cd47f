# Limiter datasheet

Written by `minshunt report limiter` on the tree of commit b241ec2 with uncommitted changes, from `build/signoff/limiter/report.json` and `spec/values.csv` of
`signoff run signoff/limiter.toml` (signoff 1.6c) and from `signoff sim` runs of the decks in `benches/limiter/datasheet/`
on the extracted netlist of the same build. Do not edit.

Sign-off: verdict PASS, inputs dc60817341fb3072.

The limiter clamps the rectifier output `VREC` of a passive 13.56 MHz tag or a 6.78 MHz power receiver at 2.4 V. A 1:1 `res_xhigh_po` divider compares `VREC` with the 1.2 V reference in a 5 V error amplifier, which turns on an `nfet_g5v0d10v5` shunt from `VREC` to `VSS`. Two MIM capacitors couple fast changes of `VREC` to the shunt gate, so the loop is a proportional-integral controller that stays stable from 1 kOhm to 10 kOhm of source resistance.

## Ports

| port | function |
|---|---|
| `VREC` | rectifier output, the block's supply and the node that it clamps |
| `VREF` | reference input, 1.2 V from an ideal source in release 1 |
| `VSS` | ground and substrate |

## Operating conditions

| condition | value |
|---|---|
| open-circuit source | 3.0 V to 5.5 V, and steps from 0 V to 5.5 V and to 3.0 V |
| source resistance | 1 kOhm and 10 kOhm |
| storage capacitor at VREC | 1 nF |
| reference at VREF | 1.2 V, ideal |
| temperature | -25 C, 27 C, 125 C |
| carrier pause | one bit at 424 kbit/s, source at 0 V |
| mismatch | 40 samples with fixed seeds at each corner and temperature, 1 kOhm |

Each row holds at every corner below, on the netlist extracted from the layout with its resistance and
capacitance.

| corner | transistors | resistors | capacitors |
|---|---|---|---|
| tt | tt | nom | nom |
| ss | ss | high | high |
| ff | ff | low | low |

## Specification

The worst figure of each row is the one nearest a limit, and its margin is the distance to that limit.
The mismatch rows give the mean plus and minus 3 sigma of their samples.

| row | limit | worst | where | margin | range | status |
|---|---|---|---|---|---|---|
| clamp_3v0: clamp voltage with the open-circuit source at 3.0 V | 2.34 to 2.46 V | 2.4025 V | ss rs=1k temp=125 | 57.5 mV | 2.399 to 2.4025 V | met |
| clamp_5v5: clamp voltage with the open-circuit source at 5.5 V | 2.34 to 2.46 V | 2.4064 V | ss rs=1k temp=125 | 53.6 mV | 2.4 to 2.4064 V | met |
| clamp_3v0_mc: mean plus and minus 3 sigma over 40 mismatch samples, source at 3.0 V | 2.34 to 2.46 V | 2.4178 V | ss rs=1k temp=125, 3sigma of 40 samples | 42.2 mV | 2.3859 to 2.4178 V | met |
| clamp_5v5_mc: mean plus and minus 3 sigma over 40 mismatch samples, source at 5.5 V | 2.34 to 2.46 V | 2.4214 V | ss rs=1k temp=125, 3sigma of 40 samples | 38.6 mV | 2.388 to 2.4214 V | met |
| rise: highest minus lowest clamp voltage while the open-circuit source sweeps from 3.0 V to 5.5 V | at most 30 mV | 3.9704 mV | ss rs=1k temp=125 | 26 mV | 0.95443 to 3.9704 mV | met |
| rise_paper: the 7.2 mV rise of the reference paper, compared and printed | at most 7.2 mV | 3.9704 mV | ss rs=1k temp=125 | 3.23 mV | 0.95443 to 3.9704 mV | met (stretch) |
| quiescent: current drawn from the rectifier node held at 2.0 V | at most 3 uA | 1.1808 uA | ff temp=125 | 1.82 uA | 0.76373 to 1.1808 uA | met |
| step_overshoot: peak above the settled clamp when the open-circuit source steps from 0 V to 5.5 V | at most 400 mV | 34.244 mV | ff rs=10k temp=-25 | 366 mV | 0 to 34.244 mV | met |
| step_settled: mean of VREC over the last 20 us of the step run | 2.34 to 2.46 V | 2.4061 V | ss rs=1k temp=125 | 53.9 mV | 2.399 to 2.4061 V | met |
| ask_overshoot: peak above the settled clamp when the carrier returns after a 100% ASK pause of one bit at 424 kbit/s | at most 400 mV | 108.43 mV | ff rs=10k temp=-25 | 292 mV | 63.7 to 108.43 mV | met |
| ask_settled: mean of VREC over the last 20 us of the re-arm run | 2.34 to 2.46 V | 2.4061 V | ss rs=1k temp=125 | 53.9 mV | 2.3998 to 2.4061 V | met |
| phase_margin: phase margin of the clamp loop with the source at 3.0 V and at 5.5 V | at least 45 deg | 76.985 deg | ff rs=10k temp=-25 | 32 deg | 76.985 to 114.42 deg | met |
| area: bounding box of the limiter layout | at most 30000 um2 | 29191 um2 | the bounding box of limiter | 809 um2 | 29191 to 29191 um2 | met |

## With the resistors' temperature coefficients

ngspice drops the tc1 and tc2 of the kit's `res_xhigh_po` card, so the figures above hold the resistors' values
at 27 C at every temperature. The table below is copied from `designs/limiter/tempco.md`. Its runs of the schematic netlist
at tt and 1 kOhm give the figures with the card's coefficients (card column) beside those without (kit column),
and were made by `minshunt tempco limiter` on the tree of commit 11a7325.

| figure | temperature | kit | card | predicted without | predicted with |
|---|---|---|---|---|---|
| clamp at 3.0 V | -25 C | 2.40065 V | 2.4015 V |  |  |
| clamp at 3.0 V | 27 C | 2.40107 V | 2.40184 V |  |  |
| clamp at 3.0 V | 125 C | 2.40196 V | 2.40245 V |  |  |
| clamp at 5.5 V | -25 C | 2.403 V | 2.40379 V |  |  |
| clamp at 5.5 V | 27 C | 2.40382 V | 2.40446 V |  |  |
| clamp at 5.5 V | 125 C | 2.4055 V | 2.40568 V |  |  |
| rise | -25 C | 2.35389 mV | 2.28984 mV |  |  |
| rise | 27 C | 2.75113 mV | 2.61812 mV |  |  |
| rise | 125 C | 3.53939 mV | 3.2286 mV |  |  |
| quiescent current at 2.0 V | -25 C | 0.889332 uA | 0.78675 uA | 0.8958 uA | 0.7964 uA |
| quiescent current at 2.0 V | 27 C | 0.92127 uA | 0.920688 uA | 0.9235 uA | 0.9279 uA |
| quiescent current at 2.0 V | 125 C | 0.98867 uA | 1.2389 uA | 0.9844 uA | 1.242 uA |
| phase margin, 3.0 V source | -25 C | 105.805 deg | 105.67 deg | 106.8 deg | 107 deg |
| phase margin, 3.0 V source | 27 C | 108.485 deg | 108.459 deg | 109.7 deg | 109.7 deg |
| phase margin, 3.0 V source | 125 C | 113.616 deg | 113.278 deg | 115.2 deg | 114.4 deg |
| phase margin, 5.5 V source | -25 C | 98.7182 deg | 98.6886 deg | 101.5 deg | 101.5 deg |
| phase margin, 5.5 V source | 27 C | 99.7261 deg | 99.7621 deg | 102.8 deg | 102.8 deg |
| phase margin, 5.5 V source | 125 C | 101.841 deg | 102.074 deg | 105.7 deg | 105.5 deg |

## Curves

Each curve is a `signoff sim` run of a deck that repeats a sign-off bench and writes its waveform. The points
in the last table are read from the curves and held against the figures that `signoff` reported at the
same place, within 1 mV for voltages and 1% for the rise and the phase margin.
The clamp deck sweeps the source over its range exactly as the `dc` bench does, then from 0 V to 3.0 V.

### Clamp voltage at tt

![Clamp voltage at tt](plots/clamp_tt.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_clamp --corner tt,ss,ff --samples 0 -j 6 --out build/report/limiter/curves/0_clamp --at temp=-25,27,125 --at rs=1k,10k`

### Clamp voltage at ss

![Clamp voltage at ss](plots/clamp_ss.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_clamp --corner tt,ss,ff --samples 0 -j 6 --out build/report/limiter/curves/0_clamp --at temp=-25,27,125 --at rs=1k,10k`

### Clamp voltage at ff

![Clamp voltage at ff](plots/clamp_ff.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_clamp --corner tt,ss,ff --samples 0 -j 6 --out build/report/limiter/curves/0_clamp --at temp=-25,27,125 --at rs=1k,10k`

### Steps of the source

![Steps of the source](plots/step.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_step --corner ff --samples 0 -j 1 --out build/report/limiter/curves/1_step --at temp=-25 --at rs=10k`

### Re-arm after a one-bit pause

![Re-arm after a one-bit pause](plots/ask.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_ask --corner ff --samples 0 -j 1 --out build/report/limiter/curves/2_ask --at temp=-25 --at rs=10k`

### Loop gain

![Loop gain](plots/loop.png)

Run: `signoff sim build/report/limiter/curves/limiter.toml datasheet_loop --corner ff --samples 0 -j 1 --out build/report/limiter/curves/3_loop --at temp=-25 --at rs=10k and signoff sim build/report/limiter/curves/limiter.toml datasheet_loop --corner tt --samples 0 -j 1 --out build/report/limiter/curves/4_loop --at temp=27 --at rs=1k`

## Points held against the sign-off figures

| plot | where | point | row and run | curve | sign-off | window | within |
|---|---|---|---|---|---|---|---|
| clamp_ff.png | ff rs=10k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.399 V | 2.399 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40002 V | 2.40002 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00101851 V | 0.00101851 V | 1% | yes |
| clamp_ff.png | ff rs=10k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39929 V | 2.39929 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40094 V | 2.40094 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.00165246 V | 0.00165246 V | 1% | yes |
| clamp_ff.png | ff rs=10k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39909 V | 2.39909 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40005 V | 2.40005 V | 1 mV | yes |
| clamp_ff.png | ff rs=10k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.000954432 V | 0.000954432 V | 1% | yes |
| clamp_ff.png | ff rs=1k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40017 V | 2.40017 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.4025 V | 2.4025 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00232845 V | 0.00232845 V | 1% | yes |
| clamp_ff.png | ff rs=1k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40138 V | 2.40138 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40487 V | 2.40487 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.00349252 V | 0.00349252 V | 1% | yes |
| clamp_ff.png | ff rs=1k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40055 V | 2.40055 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40327 V | 2.40327 V | 1 mV | yes |
| clamp_ff.png | ff rs=1k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.00271461 V | 0.00271461 V | 1% | yes |
| clamp_ss.png | ss rs=10k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39976 V | 2.39976 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40095 V | 2.40095 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00118644 V | 0.00118644 V | 1% | yes |
| clamp_ss.png | ss rs=10k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40028 V | 2.40028 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40208 V | 2.40208 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.0017991 V | 0.0017991 V | 1% | yes |
| clamp_ss.png | ss rs=10k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39993 V | 2.39993 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40096 V | 2.40096 V | 1 mV | yes |
| clamp_ss.png | ss rs=10k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.00103198 V | 0.00103198 V | 1% | yes |
| clamp_ss.png | ss rs=1k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40105 V | 2.40105 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40378 V | 2.40378 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00273246 V | 0.00273246 V | 1% | yes |
| clamp_ss.png | ss rs=1k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40247 V | 2.40247 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40644 V | 2.40644 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.00397042 V | 0.00397042 V | 1% | yes |
| clamp_ss.png | ss rs=1k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40152 V | 2.40152 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40467 V | 2.40467 V | 1 mV | yes |
| clamp_ss.png | ss rs=1k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.00314848 V | 0.00314848 V | 1% | yes |
| clamp_tt.png | tt rs=10k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39938 V | 2.39938 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40048 V | 2.40048 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00110512 V | 0.00110512 V | 1% | yes |
| clamp_tt.png | tt rs=10k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39979 V | 2.39979 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40151 V | 2.40151 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.00172535 V | 0.00172535 V | 1% | yes |
| clamp_tt.png | tt rs=10k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.39951 V | 2.39951 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.4005 V | 2.4005 V | 1 mV | yes |
| clamp_tt.png | tt rs=10k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.000994062 V | 0.000994062 V | 1% | yes |
| clamp_tt.png | tt rs=1k temp=-25 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40061 V | 2.40061 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=-25 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40314 V | 2.40314 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=-25 | rise from 3.0 V to 5.5 V | rise 1 | 0.00252962 V | 0.00252962 V | 1% | yes |
| clamp_tt.png | tt rs=1k temp=125 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40193 V | 2.40193 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=125 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40566 V | 2.40566 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=125 | rise from 3.0 V to 5.5 V | rise 1 | 0.00373412 V | 0.00373412 V | 1% | yes |
| clamp_tt.png | tt rs=1k temp=27 | VREC with the source at 3.0 V | clamp_3v0 1 | 2.40103 V | 2.40103 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=27 | VREC with the source at 5.5 V | clamp_5v5 1 | 2.40397 V | 2.40397 V | 1 mV | yes |
| clamp_tt.png | tt rs=1k temp=27 | rise from 3.0 V to 5.5 V | rise 1 | 0.00293544 V | 0.00293544 V | 1% | yes |
| step.png | ff rs=10k temp=-25 | overshoot, step to 5.5 V | step_overshoot 1 | 0.0233593 V | 0.023359 V | 1 mV | yes |
| step.png | ff rs=10k temp=-25 | settled VREC, step to 5.5 V | step_settled 1 | 2.39976 V | 2.39976 V | 1 mV | yes |
| step.png | ff rs=10k temp=-25 | overshoot, step to 3.0 V | step_overshoot 2 | 0.0342439 V | 0.034244 V | 1 mV | yes |
| step.png | ff rs=10k temp=-25 | settled VREC, step to 3.0 V | step_settled 2 | 2.39901 V | 2.399 V | 1 mV | yes |
| ask.png | ff rs=10k temp=-25 | overshoot, return of the carrier | ask_overshoot 1 | 0.10843 V | 0.108429 V | 1 mV | yes |
| ask.png | ff rs=10k temp=-25 | settled VREC, return of the carrier | ask_settled 1 | 2.39976 V | 2.39976 V | 1 mV | yes |
| loop.png | ff rs=10k temp=-25 | phase margin, source at 3.0 V | phase_margin 1 | 76.9853 deg | 76.9853 deg | 1% | yes |
| loop.png | ff rs=10k temp=-25 | phase margin, source at 5.5 V | phase_margin 2 | 92.9908 deg | 92.9908 deg | 1% | yes |
| loop.png | tt rs=1k temp=27 | phase margin, source at 3.0 V | phase_margin 1 | 108.867 deg | 108.867 deg | 1% | yes |
| loop.png | tt rs=1k temp=27 | phase margin, source at 5.5 V | phase_margin 2 | 100.073 deg | 100.073 deg | 1% | yes |
