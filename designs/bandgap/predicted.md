# Bandgap predictions against simulation

Written by `minshunt report bandgap` on the tree of commit 07074ec with uncommitted changes, from `designs/bandgap/sizing.json`,
whose sha256 digest begins `da6bdecc34e8955e`. `minshunt report bandgap --check` compares that digest with the
current file. Each simulation is a `signoff sim --schematic` run of a bench of `signoff/bandgap.toml` on the
schematic netlist, except the crossover and margin. Those come from an ngspice run of the same netlist with
the loop broken at the gate of MN5, at the process corner with typical resistors and capacitors. A case is
within when the simulation lies within a factor of 1.5 of the prediction, or within 10 mV for VREF.

ngspice drops the temperature coefficients of the `res_xhigh_po` card, so every run is without them. A
supply current predicted with the coefficients is held against the same run as the one without them, and its
ratio shows how far the coefficients move the prediction from what ngspice gives.

1 of 34 cases lie outside, and you find them marked no in the table. They are `psrr_least:worst`.

| case | where | predicted | simulated | simulated / predicted | within |
|---|---|---|---|---|---|
| vref_27:tt | tt 27 C | 1.243 V | 1.243 V | +0.1 mV | yes |
| vref_least:tt | tt -25 C to 125 C | 1.239 V | 1.239 V | +0.7 mV | yes |
| vref_greatest:tt | tt -25 C to 125 C | 1.243 V | 1.243 V | +0.1 mV | yes |
| drift:tt | tt -25 C to 125 C | 0.004358 V | 0.003757 V | 0.862 | yes |
| vref_27:ss | ss 27 C | 1.245 V | 1.245 V | -0.3 mV | yes |
| vref_least:ss | ss -25 C to 125 C | 1.241 V | 1.241 V | +0.3 mV | yes |
| vref_greatest:ss | ss -25 C to 125 C | 1.245 V | 1.245 V | -0.2 mV | yes |
| drift:ss | ss -25 C to 125 C | 0.004188 V | 0.003673 V | 0.877 | yes |
| vref_27:ff | ff 27 C | 1.24 V | 1.241 V | +0.4 mV | yes |
| vref_least:ff | ff -25 C to 125 C | 1.236 V | 1.237 V | +1.2 mV | yes |
| vref_greatest:ff | ff -25 C to 125 C | 1.241 V | 1.241 V | +0.5 mV | yes |
| drift:ff | ff -25 C to 125 C | 0.004483 V | 0.003805 V | 0.849 | yes |
| three_sigma:highest | tt -25 C to 125 C, 40 samples | 0.01454 V | 0.0144 V | 0.990 | yes |
| three_sigma:lowest | tt -25 C to 125 C, 40 samples | 0.01454 V | 0.01455 V | 1.001 | yes |
| iq_2v0:typical | tt 27 C | 5.773e-07 A | 5.828e-07 A | 1.009 | yes |
| iq_2v0:worst | ff 125 C | 8.998e-07 A | 9.132e-07 A | 1.015 | yes |
| iq_2v46:typical | tt 27 C | 6.747e-07 A | 6.856e-07 A | 1.016 | yes |
| iq_2v46:worst | ff 125 C | 1.016e-06 A | 1.035e-06 A | 1.019 | yes |
| iq_2v0_coefficients:typical | tt 27 C | 5.779e-07 A | 5.828e-07 A | 1.009 | yes |
| iq_2v0_coefficients:worst | ff 125 C | 9.607e-07 A | 9.132e-07 A | 0.951 | yes |
| iq_2v46_coefficients:typical | tt 27 C | 6.757e-07 A | 6.856e-07 A | 1.015 | yes |
| iq_2v46_coefficients:worst | ff 125 C | 1.106e-06 A | 1.035e-06 A | 0.936 | yes |
| vmin:typical | tt 27 C | 1.947 V | 2.14 V | 1.099 | yes |
| vmin:worst | ss -25 C | 2.067 V | 2.17 V | 1.050 | yes |
| line:typical | tt 27 C | 0.002277 V | 0.001851 V | 0.813 | yes |
| line:worst | ss -25 C | 0.002446 V | 0.001901 V | 0.777 | yes |
| psrr_13m56:typical | tt 27 C | 47.85 dB | 39.95 dB | 0.835 | yes |
| psrr_13m56:worst | ff 125 C | 45.54 dB | 36.38 dB | 0.799 | yes |
| psrr_least:typical | tt 27 C | 24.03 dB | 16.96 dB | 0.706 | yes |
| psrr_least:worst | ff 125 C | 20.22 dB | 11.69 dB | 0.578 | no |
| crossover:typical | tt 27 C | 5.66e+04 Hz | 5.533e+04 Hz | 0.978 | yes |
| margin:typical | tt 27 C | 62.7 deg | 46.42 deg | 0.740 | yes |
| crossover:worst | ff 125 C | 8.481e+04 Hz | 6.472e+04 Hz | 0.763 | yes |
| margin:worst | ff 125 C | 51.16 deg | 36.35 deg | 0.710 | yes |

## Predictions with no simulation

The runs give no figure for these predictions of `designs/bandgap/sizing.json`.

| prediction | where | predicted | reason |
|---|---|---|---|
| tail_current:typical | tt 27 C | 2.05e-07 A | No bench prints the tail current. |
| tail_current_coefficients:-25 | tt -25 C | 1.411e-07 A | No bench prints the tail current, with the card's coefficients. |
| tail_current_coefficients:27 | tt 27 C | 2.06e-07 A | No bench prints the tail current, with the card's coefficients. |
| tail_current_coefficients:125 | tt 125 C | 3.735e-07 A | No bench prints the tail current, with the card's coefficients. |
| tail_current_no_coefficients:-25 | tt -25 C | 1.584e-07 A | No bench prints the tail current, without the card's coefficients. |
| tail_current_no_coefficients:27 | tt 27 C | 2.05e-07 A | No bench prints the tail current, without the card's coefficients. |
| tail_current_no_coefficients:125 | tt 125 C | 2.948e-07 A | No bench prints the tail current, without the card's coefficients. |
| three_sigma_R1:typical | tt 27 C | 0.003266 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_R2A:typical | tt 27 C | 0.0004309 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_R2B:typical | tt 27 C | 0.001597 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_Q1:typical | tt 27 C | 0.001731 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_Q2:typical | tt 27 C | 0.000312 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_pair:typical | tt 27 C | 0.008023 V | signoff sim draws the mismatch of every device at once. |
| three_sigma_mirror:typical | tt 27 C | 0.01142 V | signoff sim draws the mismatch of every device at once. |
| area:estimate | whole bandgap | 3.55e+04 um2 | No bench simulates an area; tests/test_bandgap_layout.py holds the estimate within 20% of the layout's bounding box. |

There is no sign-off section, since no whole sign-off run of the current build has passed.
