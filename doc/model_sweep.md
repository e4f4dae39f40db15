# Read failure rate against supply

Written by `make model-sweep` (model/sweep.py) from runs of the model bench through signoff sim on signoff/luzel.toml, one a corner and supply at the corner's temperature, each with the time it ended. The split columns are the model's split at the sense amplifier's decision for a stored 0 and a stored 1, from block runs on the schematic cell and sense amplifier and the extracted slice. The failure rate is the model's, with the noise estimate from .noise included. split_error_pct compares the model with the extracted column at the same point.

| corner | vdd | fail_rate_per_bit | margin_sigmas | split_zero_mv | split_one_mv | offset_sigma_mv | split_error_pct | ended |
|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | 1.857e-55 | 15.6 | 198.9 | 201.2 | 12.13 | 7.932 | 2026-12-26 21:46 UTC |
| ss | 1.71 | 1.858e-59 | 16.18 | 219.1 | 221.2 | 12.93 | 3.121 | 2026-12-26 21:46 UTC |
| ss | 1.80 | 1.201e-63 | 16.76 | 237.3 | 239.4 | 13.54 | 3.119 | 2026-12-26 21:50 UTC |
| ss | 1.89 | 5.762e-69 | 17.47 | 253.4 | 255.5 | 13.9 | 3.251 | 2026-12-26 21:50 UTC |
| ss | 1.98 | 1.493e-72 | 17.94 | 269.1 | 271.2 | 14.42 | 3.511 | 2026-12-26 21:54 UTC |
| fs | 1.62 | 1.02e-49 | 14.73 | 196.8 | 198.9 | 12.73 | 2.344 | 2026-12-26 21:54 UTC |
| fs | 1.71 | 2.11e-55 | 15.59 | 215.6 | 217.6 | 13.2 | 2.709 | 2026-12-26 22:01 UTC |
| fs | 1.80 | 7.557e-62 | 16.51 | 233.7 | 235.7 | 13.54 | 2.88 | 2026-12-26 22:01 UTC |
| fs | 1.89 | 1.059e-63 | 16.77 | 251 | 252.9 | 14.37 | 3.086 | 2026-12-26 22:04 UTC |
| fs | 1.98 | 8.682e-68 | 17.32 | 268 | 269.9 | 14.75 | 3.402 | 2026-12-26 22:04 UTC |
| sf | 1.62 | 2.306e-49 | 14.68 | 231.5 | 232.4 | 15.23 | 2.298 | 2026-12-26 22:07 UTC |
| sf | 1.71 | 6.022e-52 | 15.08 | 248.5 | 249.4 | 15.94 | 2.209 | 2026-12-26 22:08 UTC |
| sf | 1.80 | 9.251e-63 | 16.64 | 265.4 | 266.2 | 15.41 | 2.02 | 2026-12-26 22:10 UTC |
| sf | 1.89 | 1.975e-62 | 16.59 | 282.1 | 282.9 | 16.47 | 2.066 | 2026-12-26 22:11 UTC |
| sf | 1.98 | 2.969e-66 | 17.12 | 298.9 | 299.6 | 16.95 | 2.024 | 2026-12-26 22:14 UTC |
