# Limiter predictions against simulation

Written by `minshunt report limiter` on the tree of commit b241ec2 with uncommitted changes, from `designs/limiter/sizing.json`.
Each simulation is a `signoff sim --schematic` run of the bench on the committed schematic netlist,
and the area is the bounding box of the layout that `make layout` built. A case is within when the
simulation lies within a factor of 1.5 of the prediction, or within 20 mV for the clamp.

| case | where | predicted | simulated | simulated / predicted | within |
|---|---|---|---|---|---|
| clamp_3v0:typical | tt 27 C 1kohm | 2.402 V | 2.401 V | -0.8 mV | yes |
| clamp_3v0:worst | ss 125 C 1kohm | 2.403 V | 2.402 V | -0.9 mV | yes |
| clamp_5v5:typical | tt 27 C 1kohm | 2.404 V | 2.404 V | -0.6 mV | yes |
| clamp_5v5:worst | ss 125 C 1kohm | 2.407 V | 2.406 V | -0.7 mV | yes |
| rise:typical | tt 27 C 1kohm | 0.002568 V | 0.002751 V | 1.072 | yes |
| rise:worst | ss 125 C 1kohm | 0.003568 V | 0.00375 V | 1.051 | yes |
| iq:typical | tt 27 C | 9.235e-07 A | 9.213e-07 A | 0.998 | yes |
| iq:worst | ff 125 C | 1.174e-06 A | 1.178e-06 A | 1.003 | yes |
| crossover_3v0:typical | tt 27 C 1kohm | 4.682e+05 Hz | 5.014e+05 Hz | 1.071 | yes |
| margin_3v0:typical | tt 27 C 1kohm | 109.7 deg | 108.5 deg | 0.989 | yes |
| crossover_3v0:typical_10k | tt 27 C 10kohm | 8.68e+04 Hz | 8.172e+04 Hz | 0.941 | yes |
| margin_3v0:typical_10k | tt 27 C 10kohm | 84.65 deg | 83.38 deg | 0.985 | yes |
| crossover_3v0:worst | ff -25 C 10kohm | 1.08e+05 Hz | 9.894e+04 Hz | 0.916 | yes |
| margin_3v0:worst | ff -25 C 10kohm | 77.86 deg | 75.83 deg | 0.974 | yes |
| crossover_5v5:typical | tt 27 C 1kohm | 9.076e+05 Hz | 9.696e+05 Hz | 1.068 | yes |
| margin_5v5:typical | tt 27 C 1kohm | 102.8 deg | 99.73 deg | 0.970 | yes |
| crossover_5v5:typical_10k | tt 27 C 10kohm | 3.316e+05 Hz | 3.423e+05 Hz | 1.032 | yes |
| margin_5v5:typical_10k | tt 27 C 10kohm | 92.11 deg | 93.15 deg | 1.011 | yes |
| crossover_5v5:worst | ff -25 C 10kohm | 3.984e+05 Hz | 4.075e+05 Hz | 1.023 | yes |
| margin_5v5:worst | ff -25 C 10kohm | 90.29 deg | 92.5 deg | 1.024 | yes |
| overshoot:typical | tt 27 C 1kohm | 0 V | 0 V | both zero | yes |
| overshoot:worst | tt -25 C 1kohm | 0 V | 0 V | both zero | yes |
| three_sigma_clamp_3v0:typical | tt 27 C 1kohm, 40 samples | 0.01498 V | 0.01783 V | 1.190 | yes |
| three_sigma_clamp_5v5:typical | tt 27 C 1kohm, 40 samples | 0.01498 V | 0.01783 V | 1.190 | yes |
| area:layout | layout bounding box | 2.204e+04 um2 | 2.919e+04 um2 | 1.324 | yes |

## Loop broken at the pin and at the shunt gate

The `stb` bench breaks the loop at the `VREC` pin. A copy of the schematic netlist with the shunt gate
split gives the loop gain at the gate, at tt and 27 C.

| conditions | pin crossover | gate crossover | pin margin | gate margin |
|---|---|---|---|---|
| 1 kohm, source 5.5 V | 969.6 kHz | 917.7 kHz | 99.7 deg | 103.6 deg |
| 10 kohm, source 3.0 V | 81.7 kHz | 78.7 kHz | 83.4 deg | 84.8 deg |

## Predictions against the sign-off figures

The sign-off column is read from `build/signoff/limiter/report.json` of the run with the inputs dc60817341fb3072,
on the netlist extracted from the layout. signoff does not judge the crossover, so it has no figure there.

| case | where | predicted | schematic | sign-off | sign-off / predicted |
|---|---|---|---|---|---|
| clamp_3v0:typical | tt 27 C 1kohm | 2.402 V | 2.401 V | 2.401 V | -0.9 mV |
| clamp_3v0:worst | ss 125 C 1kohm | 2.403 V | 2.402 V | 2.402 V | -0.9 mV |
| clamp_5v5:typical | tt 27 C 1kohm | 2.404 V | 2.404 V | 2.404 V | -0.5 mV |
| clamp_5v5:worst | ss 125 C 1kohm | 2.407 V | 2.406 V | 2.406 V | -0.5 mV |
| rise:typical | tt 27 C 1kohm | 0.002568 V | 0.002751 V | 0.002935 V | 1.143 |
| rise:worst | ss 125 C 1kohm | 0.003568 V | 0.00375 V | 0.00397 V | 1.113 |
| iq:typical | tt 27 C | 9.235e-07 A | 9.213e-07 A | 9.212e-07 A | 0.997 |
| iq:worst | ff 125 C | 1.174e-06 A | 1.178e-06 A | 1.181e-06 A | 1.006 |
| crossover_3v0:typical | tt 27 C 1kohm | 4.682e+05 Hz | 5.014e+05 Hz | not a sign-off figure | |
| margin_3v0:typical | tt 27 C 1kohm | 109.7 deg | 108.5 deg | 108.9 deg | 0.993 |
| crossover_3v0:typical_10k | tt 27 C 10kohm | 8.68e+04 Hz | 8.172e+04 Hz | not a sign-off figure | |
| margin_3v0:typical_10k | tt 27 C 10kohm | 84.65 deg | 83.38 deg | 84.46 deg | 0.998 |
| crossover_3v0:worst | ff -25 C 10kohm | 1.08e+05 Hz | 9.894e+04 Hz | not a sign-off figure | |
| margin_3v0:worst | ff -25 C 10kohm | 77.86 deg | 75.83 deg | 76.99 deg | 0.989 |
| crossover_5v5:typical | tt 27 C 1kohm | 9.076e+05 Hz | 9.696e+05 Hz | not a sign-off figure | |
| margin_5v5:typical | tt 27 C 1kohm | 102.8 deg | 99.73 deg | 100.1 deg | 0.973 |
| crossover_5v5:typical_10k | tt 27 C 10kohm | 3.316e+05 Hz | 3.423e+05 Hz | not a sign-off figure | |
| margin_5v5:typical_10k | tt 27 C 10kohm | 92.11 deg | 93.15 deg | 93.52 deg | 1.015 |
| crossover_5v5:worst | ff -25 C 10kohm | 3.984e+05 Hz | 4.075e+05 Hz | not a sign-off figure | |
| margin_5v5:worst | ff -25 C 10kohm | 90.29 deg | 92.5 deg | 92.99 deg | 1.030 |
| overshoot:typical | tt 27 C 1kohm | 0 V | 0 V | 0 V | both zero |
| overshoot:worst | tt -25 C 1kohm | 0 V | 0 V | 0.000576 V | one is zero or negative |
| three_sigma_clamp_3v0:typical | tt 27 C 1kohm, 40 samples | 0.01498 V | 0.01783 V | 0.0148 V | 0.988 |
| three_sigma_clamp_5v5:typical | tt 27 C 1kohm, 40 samples | 0.01498 V | 0.01783 V | 0.0148 V | 0.988 |
| area:layout | layout bounding box | 2.204e+04 um2 | 2.919e+04 um2 | 2.919e+04 um2 | 1.324 |
